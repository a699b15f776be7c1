* ------------------------------------------------------------------------------------------
* lrx_term.sp   pad, ESD, tapped 50 ohm termination and AC coupling
* ------------------------------------------------------------------------------------------
.subckt lrx_term pad_p pad_n in_p in_n cal_en gain0 gain1 gain2 vdd vss

* ---- pads and ESD clamps ----
* Clamp target, the project's own: 10 mA a clamp with the pad 0.4 V beyond its rail at ss,
* carried by the channel of the gate-off device. Junction and snapback conduction are not in
* the models, so nothing more is claimed. The clamps are sized at ss and 0 C, where their
* threshold is highest.
cpadp pad_p vss {150f*cap_scale}                $ 150 fF bond pad
cpadn pad_n vss {150f*cap_scale}                $ 150 fF bond pad
Nedp  pad_p vdd vdd vdd pmos_lvt nfin=1950    $ gate-tied clamp to vdd, 5.4 uA a fin at ss and 0 C; LVT for current at low capacitance
Nesp  pad_p vss vss vss nmos_lvt nfin=1420    $ gate-grounded clamp to vss, 7.4 uA a fin at ss and 0 C
Nedn  pad_n vdd vdd vdd pmos_lvt nfin=1950    $ as Nedp
Nesn  pad_n vss vss vss nmos_lvt nfin=1420    $ as Nesp

* ---- tapped termination ----
* Each side is one 50 ohm string from the pad to the decoupled centre tap, so the pad sees
* 50 ohm at every gain code. Tap c sits at 2^(c/4)/16 of the string, counted from the centre
* tap. The 1.5 dB steps let the largest sample sit within one step below the linear limit at
* vrx, and the top tap keeps the pair inside its linear range at the largest pad swing. The
* taps all rest at the pad common mode, so a code change moves no charge on the coupling
* capacitors.
rsp0  ctap  pt0  {3.125*res_scale}           $ tap 0 at 0.0625
rsp1  pt0   pt1  {0.591*res_scale}           $ tap 1 at 0.074
rsp2  pt1   pt2  {0.703*res_scale}           $ tap 2 at 0.088
rsp3  pt2   pt3  {0.836*res_scale}           $ tap 3 at 0.105
rsp4  pt3   pt4  {0.994*res_scale}           $ tap 4 at 0.125
rsp5  pt4   pt5  {1.183*res_scale}           $ tap 5 at 0.149
rsp6  pt5   pt6  {1.406*res_scale}           $ tap 6 at 0.177
rsp7  pt6   pt7  {1.672*res_scale}           $ tap 7 at 0.210
rsp8  pt7   pad_p {39.489*res_scale}          $ rest of the 50 ohm
rsn0  ctap  nt0  {3.125*res_scale}           $ as rsp0
rsn1  nt0   nt1  {0.591*res_scale}             $ as rsp1
rsn2  nt1   nt2  {0.703*res_scale}             $ as rsp2
rsn3  nt2   nt3  {0.836*res_scale}             $ as rsp3
rsn4  nt3   nt4  {0.994*res_scale}             $ as rsp4
rsn5  nt4   nt5  {1.183*res_scale}             $ as rsp5
rsn6  nt5   nt6  {1.406*res_scale}             $ as rsp6
rsn7  nt6   nt7  {1.672*res_scale}             $ as rsp7
rsn8  nt7   pad_n {39.489*res_scale}           $ as rsp8
cct   ctap  vss  {2p*cap_scale}                 $ 2 pF: common-mode decoupling of the centre tap

* ---- tap selection ----
* Transmission gates, because the taps sit at the pad common mode (0.35 V), where either
* device alone is weak at ss.
Nsnp0 pt0  sel0  mux_p vss nmos_slvt nfin=96   $ 90 ohm with its PMOS at ss, a 12 GHz corner with the mux node
Nspp0 pt0  selb0 mux_p vdd pmos_slvt nfin=96   $ as Nsnp0
Nsnp1 pt1  sel1  mux_p vss nmos_slvt nfin=96   $ as Nsnp0
Nspp1 pt1  selb1 mux_p vdd pmos_slvt nfin=96   $ as Nspp0
Nsnp2 pt2  sel2  mux_p vss nmos_slvt nfin=96   $ as Nsnp0
Nspp2 pt2  selb2 mux_p vdd pmos_slvt nfin=96   $ as Nspp0
Nsnp3 pt3  sel3  mux_p vss nmos_slvt nfin=96   $ as Nsnp0
Nspp3 pt3  selb3 mux_p vdd pmos_slvt nfin=96   $ as Nspp0
Nsnp4 pt4  sel4  mux_p vss nmos_slvt nfin=96   $ as Nsnp0
Nspp4 pt4  selb4 mux_p vdd pmos_slvt nfin=96   $ as Nspp0
Nsnp5 pt5  sel5  mux_p vss nmos_slvt nfin=96   $ as Nsnp0
Nspp5 pt5  selb5 mux_p vdd pmos_slvt nfin=96   $ as Nspp0
Nsnp6 pt6  sel6  mux_p vss nmos_slvt nfin=96   $ as Nsnp0
Nspp6 pt6  selb6 mux_p vdd pmos_slvt nfin=96   $ as Nspp0
Nsnp7 pt7  sel7  mux_p vss nmos_slvt nfin=96   $ as Nsnp0
Nspp7 pt7  selb7 mux_p vdd pmos_slvt nfin=96   $ as Nspp0
Nsnn0 nt0  sel0  mux_n vss nmos_slvt nfin=96   $ as Nsnp0
Nspn0 nt0  selb0 mux_n vdd pmos_slvt nfin=96   $ as Nspp0
Nsnn1 nt1  sel1  mux_n vss nmos_slvt nfin=96   $ as Nsnp0
Nspn1 nt1  selb1 mux_n vdd pmos_slvt nfin=96   $ as Nspp0
Nsnn2 nt2  sel2  mux_n vss nmos_slvt nfin=96   $ as Nsnp0
Nspn2 nt2  selb2 mux_n vdd pmos_slvt nfin=96   $ as Nspp0
Nsnn3 nt3  sel3  mux_n vss nmos_slvt nfin=96   $ as Nsnp0
Nspn3 nt3  selb3 mux_n vdd pmos_slvt nfin=96   $ as Nspp0
Nsnn4 nt4  sel4  mux_n vss nmos_slvt nfin=96   $ as Nsnp0
Nspn4 nt4  selb4 mux_n vdd pmos_slvt nfin=96   $ as Nspp0
Nsnn5 nt5  sel5  mux_n vss nmos_slvt nfin=96   $ as Nsnp0
Nspn5 nt5  selb5 mux_n vdd pmos_slvt nfin=96   $ as Nspp0
Nsnn6 nt6  sel6  mux_n vss nmos_slvt nfin=96   $ as Nsnp0
Nspn6 nt6  selb6 mux_n vdd pmos_slvt nfin=96   $ as Nspp0
Nsnn7 nt7  sel7  mux_n vss nmos_slvt nfin=96   $ as Nsnp0
Nspn7 nt7  selb7 mux_n vdd pmos_slvt nfin=96   $ as Nspp0

* ---- gain decoder ----
* One NAND3 and inverter a tap, all of minimum size, because the code is static.
Ngn0  gainb0 gain0 vss vss nmos_slvt nfin=1    $ minimum: the code is static
Ngp0  gainb0 gain0 vdd vdd pmos_slvt nfin=1    $ minimum: the code is static
Ngn1  gainb1 gain1 vss vss nmos_slvt nfin=1    $ minimum: the code is static
Ngp1  gainb1 gain1 vdd vdd pmos_slvt nfin=1    $ minimum: the code is static
Ngn2  gainb2 gain2 vss vss nmos_slvt nfin=1    $ minimum: the code is static
Ngp2  gainb2 gain2 vdd vdd pmos_slvt nfin=1    $ minimum: the code is static
* code 0
Ndn0a selb0 gainb2 d0a   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndn0b d0a   gainb1 d0b   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndn0c d0b   gainb0 vss   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndp00 selb0 gainb0 vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Ndp01 selb0 gainb1 vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Ndp02 selb0 gainb2 vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Nin0  sel0  selb0  vss   vss nmos_slvt nfin=1  $ minimum: the code is static
Nip0  sel0  selb0  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
* code 1
Ndn1a selb1 gainb2 d1a   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndn1b d1a   gainb1 d1b   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndn1c d1b   gain0  vss   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndp10 selb1 gain0  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Ndp11 selb1 gainb1 vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Ndp12 selb1 gainb2 vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Nin1  sel1  selb1  vss   vss nmos_slvt nfin=1  $ minimum: the code is static
Nip1  sel1  selb1  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
* code 2
Ndn2a selb2 gainb2 d2a   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndn2b d2a   gain1  d2b   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndn2c d2b   gainb0 vss   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndp20 selb2 gainb0 vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Ndp21 selb2 gain1  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Ndp22 selb2 gainb2 vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Nin2  sel2  selb2  vss   vss nmos_slvt nfin=1  $ minimum: the code is static
Nip2  sel2  selb2  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
* code 3
Ndn3a selb3 gainb2 d3a   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndn3b d3a   gain1  d3b   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndn3c d3b   gain0  vss   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndp30 selb3 gain0  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Ndp31 selb3 gain1  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Ndp32 selb3 gainb2 vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Nin3  sel3  selb3  vss   vss nmos_slvt nfin=1  $ minimum: the code is static
Nip3  sel3  selb3  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
* code 4
Ndn4a selb4 gain2  d4a   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndn4b d4a   gainb1 d4b   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndn4c d4b   gainb0 vss   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndp40 selb4 gainb0 vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Ndp41 selb4 gainb1 vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Ndp42 selb4 gain2  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Nin4  sel4  selb4  vss   vss nmos_slvt nfin=1  $ minimum: the code is static
Nip4  sel4  selb4  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
* code 5
Ndn5a selb5 gain2  d5a   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndn5b d5a   gainb1 d5b   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndn5c d5b   gain0  vss   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndp50 selb5 gain0  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Ndp51 selb5 gainb1 vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Ndp52 selb5 gain2  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Nin5  sel5  selb5  vss   vss nmos_slvt nfin=1  $ minimum: the code is static
Nip5  sel5  selb5  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
* code 6
Ndn6a selb6 gain2  d6a   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndn6b d6a   gain1  d6b   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndn6c d6b   gainb0 vss   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndp60 selb6 gainb0 vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Ndp61 selb6 gain1  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Ndp62 selb6 gain2  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Nin6  sel6  selb6  vss   vss nmos_slvt nfin=1  $ minimum: the code is static
Nip6  sel6  selb6  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
* code 7
Ndn7a selb7 gain2  d7a   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndn7b d7a   gain1  d7b   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndn7c d7b   gain0  vss   vss nmos_slvt nfin=1  $ minimum: the code is static
Ndp70 selb7 gain0  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Ndp71 selb7 gain1  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Ndp72 selb7 gain2  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static
Nin7  sel7  selb7  vss   vss nmos_slvt nfin=1  $ minimum: the code is static
Nip7  sel7  selb7  vdd   vdd pmos_slvt nfin=1  $ minimum: the code is static

* ---- AC coupling ----
* The bottom plate sits on the mux node, behind the string, where it loads the pad far less
* than on the pad node itself.
ccp   mux_p in_p {2p*cap_scale}                 $ 2 pF: 2 us with the 1 Mohm bias
ccn   mux_n in_n {2p*cap_scale}                 $ as ccp
cbpp  mux_p vss  {100f*cap_scale}               $ 5 % bottom plate
cbpn  mux_n vss  {100f*cap_scale}               $ as cbpp

* ---- input bias ----
* vcm_in is the gate voltage of a 1/16 replica of one CTLE pair device and its tail, so the
* pair current follows the reference current over corners.
rbp   in_p  vcm_in {1meg*res_scale}             $ 1 Mohm: 2 us with the coupling capacitor
rbn   in_n  vcm_in {1meg*res_scale}             $ as rbp
rref  vdd   vcm_in {11.7k*res_scale}             $ reference current, 1/16 of one pair device's
Nrep  vcm_in vcm_in srep vss nmos_slvt nfin=24  $ 1/16 of Nip in lrx_ctle
rrep  srep  vss    {3.2k*res_scale}             $ 16 times the CTLE tail resistor
cdv   vcm_in vss   {1p*cap_scale}               $ 1 pF: quiets the bias

* ---- calibration short ----
Ncsn  in_p cal_en in_n vss nmos_rvt nfin=4      $ 4 fins: a DC short against 2 Mohm, RVT to keep the off leakage low
Ncsp  in_p cal_b  in_n vdd pmos_rvt nfin=4      $ as Ncsn
Nivn  cal_b cal_en vss vss nmos_rvt nfin=1      $ minimum inverter
Nivp  cal_b cal_en vdd vdd pmos_rvt nfin=1      $ minimum inverter

* ---- wire loads ----
cwpp  pad_p  vss {4f*wire_scale*cap_scale}      $ 20 um from the pad
cwpn  pad_n  vss {4f*wire_scale*cap_scale}      $ 20 um from the pad
cwct  ctap   vss {2f*wire_scale*cap_scale}      $ 10 um between the strings
cwmp  mux_p  vss {2f*wire_scale*cap_scale}      $ 10 um along the taps
cwmn  mux_n  vss {2f*wire_scale*cap_scale}      $ 10 um along the taps
cwip  in_p   vss {0.15f*wire_scale*cap_scale}
cwin  in_n   vss {0.15f*wire_scale*cap_scale}
cwcm  vcm_in vss {1f*wire_scale*cap_scale}      $ 5 um to both bias resistors
cwsr  srep   vss {0.15f*wire_scale*cap_scale}
cwce  cal_en vss {0.15f*wire_scale*cap_scale}
cwcb  cal_b  vss {0.15f*wire_scale*cap_scale}
cwtp0 pt0    vss {0.4f*wire_scale*cap_scale}     $ 2 um to the tap's gate
cwtp1 pt1    vss {0.4f*wire_scale*cap_scale}
cwtp2 pt2    vss {0.4f*wire_scale*cap_scale}
cwtp3 pt3    vss {0.4f*wire_scale*cap_scale}
cwtp4 pt4    vss {0.4f*wire_scale*cap_scale}
cwtp5 pt5    vss {0.4f*wire_scale*cap_scale}
cwtp6 pt6    vss {0.4f*wire_scale*cap_scale}
cwtp7 pt7    vss {0.4f*wire_scale*cap_scale}
cwtn0 nt0    vss {0.4f*wire_scale*cap_scale}
cwtn1 nt1    vss {0.4f*wire_scale*cap_scale}
cwtn2 nt2    vss {0.4f*wire_scale*cap_scale}
cwtn3 nt3    vss {0.4f*wire_scale*cap_scale}
cwtn4 nt4    vss {0.4f*wire_scale*cap_scale}
cwtn5 nt5    vss {0.4f*wire_scale*cap_scale}
cwtn6 nt6    vss {0.4f*wire_scale*cap_scale}
cwtn7 nt7    vss {0.4f*wire_scale*cap_scale}
cwg0  gain0  vss {0.15f*wire_scale*cap_scale}
cwgb0 gainb0 vss {0.15f*wire_scale*cap_scale}
cwg1  gain1  vss {0.15f*wire_scale*cap_scale}
cwgb1 gainb1 vss {0.15f*wire_scale*cap_scale}
cwg2  gain2  vss {0.15f*wire_scale*cap_scale}
cwgb2 gainb2 vss {0.15f*wire_scale*cap_scale}
cws0  sel0   vss {0.8f*wire_scale*cap_scale}     $ 4 um to both sides
cwsb0 selb0  vss {0.8f*wire_scale*cap_scale}
cwd0a d0a    vss {0.15f*wire_scale*cap_scale}
cwd0b d0b    vss {0.15f*wire_scale*cap_scale}
cws1  sel1   vss {0.8f*wire_scale*cap_scale}
cwsb1 selb1  vss {0.8f*wire_scale*cap_scale}
cwd1a d1a    vss {0.15f*wire_scale*cap_scale}
cwd1b d1b    vss {0.15f*wire_scale*cap_scale}
cws2  sel2   vss {0.8f*wire_scale*cap_scale}
cwsb2 selb2  vss {0.8f*wire_scale*cap_scale}
cwd2a d2a    vss {0.15f*wire_scale*cap_scale}
cwd2b d2b    vss {0.15f*wire_scale*cap_scale}
cws3  sel3   vss {0.8f*wire_scale*cap_scale}
cwsb3 selb3  vss {0.8f*wire_scale*cap_scale}
cwd3a d3a    vss {0.15f*wire_scale*cap_scale}
cwd3b d3b    vss {0.15f*wire_scale*cap_scale}
cws4  sel4   vss {0.8f*wire_scale*cap_scale}
cwsb4 selb4  vss {0.8f*wire_scale*cap_scale}
cwd4a d4a    vss {0.15f*wire_scale*cap_scale}
cwd4b d4b    vss {0.15f*wire_scale*cap_scale}
cws5  sel5   vss {0.8f*wire_scale*cap_scale}
cwsb5 selb5  vss {0.8f*wire_scale*cap_scale}
cwd5a d5a    vss {0.15f*wire_scale*cap_scale}
cwd5b d5b    vss {0.15f*wire_scale*cap_scale}
cws6  sel6   vss {0.8f*wire_scale*cap_scale}
cwsb6 selb6  vss {0.8f*wire_scale*cap_scale}
cwd6a d6a    vss {0.15f*wire_scale*cap_scale}
cwd6b d6b    vss {0.15f*wire_scale*cap_scale}
cws7  sel7   vss {0.8f*wire_scale*cap_scale}
cwsb7 selb7  vss {0.8f*wire_scale*cap_scale}
cwd7a d7a    vss {0.15f*wire_scale*cap_scale}
cwd7b d7b    vss {0.15f*wire_scale*cap_scale}

.ends lrx_term
