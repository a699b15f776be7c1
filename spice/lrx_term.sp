* ------------------------------------------------------------------------------------------
* lrx_term.sp   pad, ESD, 50 ohm termination and AC coupling
* ------------------------------------------------------------------------------------------
.subckt lrx_term pad_p pad_n in_p in_n cal_en vdd vss

* ---- pads and ESD clamps ----
cpadp pad_p vss {150f*cap_scale}                $ 150 fF bond pad
cpadn pad_n vss {150f*cap_scale}                $ 150 fF bond pad
Nedp  pad_p vdd vdd vdd pmos_rvt nfin=16        $ 16 fins: gate-tied clamp to vdd, RVT for low leakage
Nesp  pad_p vss vss vss nmos_rvt nfin=16        $ 16 fins: gate-grounded clamp to vss
Nedn  pad_n vdd vdd vdd pmos_rvt nfin=16        $ as Nedp
Nesn  pad_n vss vss vss nmos_rvt nfin=16        $ as Nesp

* ---- termination ----
rtp   pad_p ctap {50*res_scale}                 $ 50 ohm a side
rtn   pad_n ctap {50*res_scale}                 $ 50 ohm a side
cct   ctap  vss  {2p*cap_scale}                 $ 2 pF: common-mode decoupling of the centre tap

* ---- AC coupling ----
ccp   pad_p in_p {2p*cap_scale}                 $ 2 pF: 2 us with the 1 Mohm bias
ccn   pad_n in_n {2p*cap_scale}                 $ as ccp
cbpp  pad_p vss  {100f*cap_scale}               $ 5 % bottom plate, pad side
cbpn  pad_n vss  {100f*cap_scale}               $ as cbpp

* ---- input bias ----
rbp   in_p  vcm_in {1meg*res_scale}             $ 1 Mohm: 2 us with the coupling capacitor
rbn   in_n  vcm_in {1meg*res_scale}             $ as rbp
rdv1  vdd   vcm_in {36k*res_scale}              $ 36/64 divider: 0.64 VDD
rdv2  vcm_in vss   {64k*res_scale}              $ as rdv1
cdv   vcm_in vss   {1p*cap_scale}               $ 1 pF: quiets the bias

* ---- calibration short ----
Ncsn  in_p cal_en in_n vss nmos_rvt nfin=4      $ 4 fins: a DC short against 2 Mohm, RVT to keep the off leakage low
Ncsp  in_p cal_b  in_n vdd pmos_rvt nfin=4      $ as Ncsn
Nivn  cal_b cal_en vss vss nmos_rvt nfin=1      $ minimum inverter
Nivp  cal_b cal_en vdd vdd pmos_rvt nfin=1      $ minimum inverter

* ---- wire loads ----
cwpp  pad_p  vss {4f*wire_scale*cap_scale}      $ 20 um from the pad
cwpn  pad_n  vss {4f*wire_scale*cap_scale}      $ 20 um from the pad
cwct  ctap   vss {2f*wire_scale*cap_scale}      $ 10 um between the resistors
cwip  in_p   vss {0.15f*wire_scale*cap_scale}
cwin  in_n   vss {0.15f*wire_scale*cap_scale}
cwcm  vcm_in vss {1f*wire_scale*cap_scale}      $ 5 um to both bias resistors
cwce  cal_en vss {0.15f*wire_scale*cap_scale}
cwcb  cal_b  vss {0.15f*wire_scale*cap_scale}

.ends lrx_term
