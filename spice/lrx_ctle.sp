* ------------------------------------------------------------------------------------------
* lrx_ctle.sp   switched-degeneration CTLE with common-mode servo
* ------------------------------------------------------------------------------------------
.subckt lrx_ctle in_p in_n out_p out_n code0 code1 code2 code3 vdd vss

* ---- input pair and split tails ----
Nip   out_p in_p sp   vss nmos_slvt nfin=192    $ 192 fins: 1.0 mA, keeps 0.17 V across it at ss
Nin   out_n in_n sn   vss nmos_slvt nfin=192    $ as Nip
Ntp   sp    vbias vss vss nmos_slvt nfin=192    $ 192 fins: 0.8 mA with 0.145 V across it at ss
Ntn   sn    vbias vss vss nmos_slvt nfin=192    $ as Ntp
rdeg  sp    sn   {700*res_scale}                $ 700 ohm: gm*Rs/2 near 4, sets the DC gain and the code-15 peak

* ---- loads and bleeds ----
rlp   vdd   out_p {500*res_scale}               $ 500 ohm: VDD - vtrip at 0.73 mA, bleed takes the rest
rln   vdd   out_n {500*res_scale}               $ as rlp
Nbp   out_p vbleed vdd vdd pmos_slvt nfin=32    $ 32 fins: 0.19 mA at ss to 0.40 mA at ff, room to 0.7 mA
Nbn   out_n vbleed vdd vdd pmos_slvt nfin=32    $ as Nbp

* ---- degeneration bank ----
* Each bit is a pair of side capacitors with one switch between them, so the switch sits at
* the virtual ground of the differential half circuit and needs a quarter of the fins that
* two grounded switches would. The unit cell (56 fF a side, 16 fins) is far larger than a
* delay-bank cell because 5 kohm a fin would otherwise swamp the capacitor at 6 GHz. The
* bottom plates are biased through 500 kohm so that their corner stays below 10 MHz.
cb0p  sp    b0p  {56f*cap_scale}                $ 1 unit
cb0n  sn    b0n  {56f*cap_scale}                $ 1 unit
Nsw0  b0p   code0 b0n vss nmos_slvt nfin=16     $ 16 fins: 9 ps with the unit cell, 18 GHz
rb0p  b0p   vss  {500k*res_scale}               $ 500 kohm: holds the floating plates at vss
rb0n  b0n   vss  {500k*res_scale}               $ as rb0p
cb1p  sp    b1p  {112f*cap_scale}               $ 2 units
cb1n  sn    b1n  {112f*cap_scale}               $ 2 units
Nsw1  b1p   code1 b1n vss nmos_slvt nfin=32     $ 2 unit switches
rb1p  b1p   vss  {500k*res_scale}               $ as rb0p
rb1n  b1n   vss  {500k*res_scale}               $ as rb0p
cb2p  sp    b2p  {224f*cap_scale}               $ 4 units
cb2n  sn    b2n  {224f*cap_scale}               $ 4 units
Nsw2  b2p   code2 b2n vss nmos_slvt nfin=64     $ 4 unit switches
rb2p  b2p   vss  {500k*res_scale}               $ as rb0p
rb2n  b2n   vss  {500k*res_scale}               $ as rb0p
cb3p  sp    b3p  {448f*cap_scale}               $ 8 units
cb3n  sn    b3n  {448f*cap_scale}               $ 8 units
Nsw3  b3p   code3 b3n vss nmos_slvt nfin=128    $ 8 unit switches
rb3p  b3p   vss  {500k*res_scale}               $ as rb0p
rb3n  b3n   vss  {500k*res_scale}               $ as rb0p

* ---- tail bias ----
rref  vdd   vbias {6k*res_scale}                $ 6 kohm: 63 uA reference at tt
Nref  vbias vbias vss vss nmos_slvt nfin=12     $ 12 fins: 1/16 of a tail

* ---- trip-point reference ----
Ntrn  vtrip vtrip vss vss nmos_slvt nfin=4      $ 4 fins: the TIA inverter ratio at 1/16 size
Ntrp  vtrip vtrip vdd vdd pmos_slvt nfin=4      $ as Ntrn

* ---- replica half circuit ----
* The replica is one side of the CTLE at 1/16 size with no TIA behind it. The servo holds its
* output at vtrip through a high-impedance node, and the shared bleed gate then balances the
* main outputs, because their own node sits behind the low TIA input impedance. The replica
* gate is filtered like the AC-coupled inputs (1 Mohm into 2 pF), because the real gates lag
* the divider by 2 us and a supply step would otherwise leave a common-mode error.
rcm1  vdd   vcmdiv {36k*res_scale}              $ 36/64 divider: 0.64 VDD as lrx_term
rcm2  vcmdiv vss   {64k*res_scale}              $ as rcm1
ccm   vcmdiv vss   {1p*cap_scale}               $ 1 pF: as the lrx_term divider
rcmf  vcmdiv vcmref {1meg*res_scale}            $ 1 Mohm: as the input bias resistor
ccmf  vcmref vss   {2p*cap_scale}               $ 2 pF: as the coupling capacitor
Nrp   vrep  vcmref srep vss nmos_slvt nfin=12   $ 1/16 of Nip
Nrt   srep  vbias  vss  vss nmos_slvt nfin=12   $ 1/16 of Ntp
rrl   vdd   vrep  {8k*res_scale}                $ 16 times rlp
Nrb   vrep  vbleed vdd vdd pmos_slvt nfin=2     $ 1/16 of Nbp

* ---- servo amplifier ----
Nsa   ma    vrep  stl  vss nmos_slvt nfin=8     $ 8 fins: low density keeps its tail above 0.1 V
Nsb   vbleed vtrip stl vss nmos_slvt nfin=8     $ as Nsa
Nst   stl   vbias vss  vss nmos_slvt nfin=4     $ 4 fins: about 20 uA of tail
Nma   ma    ma    vdd  vdd pmos_slvt nfin=1     $ 1 fin: sits near the bleed gate level, 3 mV of systematic offset
Nmb   vbleed ma   vdd  vdd pmos_slvt nfin=1     $ as Nma
ccomp vbleed vdd  {1p*cap_scale}                $ 1 pF: dominant pole of the servo loop

* ---- wire loads ----
cwip  in_p   vss {0.15f*wire_scale*cap_scale}
cwin  in_n   vss {0.15f*wire_scale*cap_scale}
cwop  out_p  vss {0.15f*wire_scale*cap_scale}
cwon  out_n  vss {0.15f*wire_scale*cap_scale}
cwsp  sp     vss {6f*wire_scale*cap_scale}      $ 30 um along the bank
cwsn  sn     vss {6f*wire_scale*cap_scale}      $ 30 um along the bank
cwb0p b0p    vss {0.8f*wire_scale*cap_scale}    $ 1 cell pitch, 4 um
cwb0n b0n    vss {0.8f*wire_scale*cap_scale}    $ 1 cell pitch, 4 um
cwb1p b1p    vss {1.6f*wire_scale*cap_scale}    $ 2 cell pitches, 8 um
cwb1n b1n    vss {1.6f*wire_scale*cap_scale}    $ 2 cell pitches, 8 um
cwb2p b2p    vss {3.2f*wire_scale*cap_scale}    $ 4 cell pitches, 16 um
cwb2n b2n    vss {3.2f*wire_scale*cap_scale}    $ 4 cell pitches, 16 um
cwb3p b3p    vss {6.4f*wire_scale*cap_scale}    $ 8 cell pitches, 32 um
cwb3n b3n    vss {6.4f*wire_scale*cap_scale}    $ 8 cell pitches, 32 um
cwc0  code0  vss {0.15f*wire_scale*cap_scale}
cwc1  code1  vss {0.15f*wire_scale*cap_scale}
cwc2  code2  vss {0.15f*wire_scale*cap_scale}
cwc3  code3  vss {0.15f*wire_scale*cap_scale}
cwvb  vbias  vss {2f*wire_scale*cap_scale}      $ 10 um to the tails and replica
cwbl  vbleed vss {2f*wire_scale*cap_scale}      $ 10 um to both bleeds
cwtr  vtrip  vss {0.15f*wire_scale*cap_scale}
cwcm  vcmref vss {0.15f*wire_scale*cap_scale}
cwcd  vcmdiv vss {0.15f*wire_scale*cap_scale}
cwrp  vrep   vss {0.15f*wire_scale*cap_scale}
cwsr  srep   vss {0.15f*wire_scale*cap_scale}
cwma  ma     vss {0.15f*wire_scale*cap_scale}
cwst  stl    vss {0.15f*wire_scale*cap_scale}

.ends lrx_ctle
