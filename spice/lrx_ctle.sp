* ------------------------------------------------------------------------------------------
* lrx_ctle.sp   switched-degeneration CTLE, resistive split tails
* ------------------------------------------------------------------------------------------
.subckt lrx_ctle in_p in_n out_p out_n code0 code1 code2 code3 vdd vss

* ---- input pair and split tails ----
* The drains sit at the TIA trip point (0.318 V at ss), so a current-source tail under the pair
* would leave neither device 40 mV above saturation. Each source is tied to vss by a resistor,
* which is also the DC degeneration, and the bank between the sources sets the peaking. The gate
* bias comes from a 1/16 replica of one device and tail in lrx_term.
Nip   out_p in_p sp   vss nmos_slvt nfin=384    $ 384 fins: 0.5 mA at Vgs 0.2 V at ss, gm/Id near 19, vdssat 0.10 V
Nin   out_n in_n sn   vss nmos_slvt nfin=384    $ as Nip
rtp   sp    vss  {200*res_scale}                $ 200 ohm: 0.11 V at ss, gm*Rt near 2 for the code-15 peak
rtn   sn    vss  {200*res_scale}                $ as rtp

* ---- loads ----
* The TIA's servo bleeds the rest of the pair current into these nodes.
rlp   vdd   out_p {1k*res_scale}                $ 1 kohm: 0.32 mA at ss, below the lowest pair current at every corner
rln   vdd   out_n {1k*res_scale}                $ as rlp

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

.ends lrx_ctle
