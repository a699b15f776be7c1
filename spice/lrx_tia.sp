* ------------------------------------------------------------------------------------------
* lrx_tia.sp   inverter TIA with shunt feedback
* ------------------------------------------------------------------------------------------
.subckt lrx_tia in_p in_n out_p out_n vdd vss

* ---- p side ----
Nnp   out_p in_p vss vss nmos_slvt nfin=64      $ 64 fins: 0.6 mA at the trip point, Rin near 200 ohm
Npp   out_p in_p vdd vdd pmos_slvt nfin=64      $ 64 fins: matches the NMOS, trip near VDD/2
rfp   in_p  out_p {2k*res_scale}                $ 2 kohm: 1.5 kohm transimpedance at ff after the loop gain
cfp   in_p  out_p {3f*cap_scale}                $ 3 fF: 26 GHz feedback pole keeps code 0 from peaking

* ---- n side ----
Nnn   out_n in_n vss vss nmos_slvt nfin=64      $ as p side
Npn   out_n in_n vdd vdd pmos_slvt nfin=64      $ as p side
rfn   in_n  out_n {2k*res_scale}                $ as p side
cfn   in_n  out_n {3f*cap_scale}                $ as p side

* ---- wire loads ----
cwip  in_p  vss {0.15f*wire_scale*cap_scale}
cwin  in_n  vss {0.15f*wire_scale*cap_scale}
cwop  out_p vss {0.15f*wire_scale*cap_scale}
cwon  out_n vss {0.15f*wire_scale*cap_scale}

.ends lrx_tia
