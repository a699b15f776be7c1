LifelineRx CTLE bench: term, CTLE and TIA into the VC-stage load, AC at codes 0 and 15
* ------------------------------------------------------------------------------------------
* ctle.sp   CTLE peaking, gain and vrx common mode
* ------------------------------------------------------------------------------------------
.include ../spice/lrx_term.sp
.include ../spice/lrx_ctle.sp
.include ../spice/lrx_tia.sp
.include ../spice/lrx_vcdl.sp
.param wire_scale=1

* ---- supplies and codes ----
vterm   vdd_term 0 {vdd}
vctle   vdd_ctle 0 {vdd}
vtia    vdd_tia  0 {vdd}
vvc     vdd_vc   0 {vdd}
vhigh   code_hi  0 {vdd}
vcal    cal_lo   0 0

* ---- drivers, 50 ohm a side ----
vsp0    src_p0 0 dc {vdd/2} ac  0.5
vsn0    src_n0 0 dc {vdd/2} ac -0.5
rsp0    src_p0 pad_p0 50
rsn0    src_n0 pad_n0 50
vsp15   src_p15 0 dc {vdd/2} ac  0.5
vsn15   src_n15 0 dc {vdd/2} ac -0.5
rsp15   src_p15 pad_p15 50
rsn15   src_n15 pad_n15 50

* ---- code 0 chain ----
xterm0  pad_p0 pad_n0 in_p0 in_n0 cal_lo vdd_term 0 lrx_term
xctle0  in_p0 in_n0 ctle_p0 ctle_n0 0 0 0 0 vdd_ctle 0 lrx_ctle
xtia0   ctle_p0 ctle_n0 vrx_p0 vrx_n0 vdd_tia 0 lrx_tia

* ---- code 15 chain ----
xterm15 pad_p15 pad_n15 in_p15 in_n15 cal_lo vdd_term 0 lrx_term
xctle15 in_p15 in_n15 ctle_p15 ctle_n15 code_hi code_hi code_hi code_hi vdd_ctle 0 lrx_ctle
xtia15  ctle_p15 ctle_n15 vrx_p15 vrx_n15 vdd_tia 0 lrx_tia

* ---- inter-block wires, as in lrx_rx ----
cwi0p   in_p0    0 {0.6f*wire_scale*cap_scale}
cwi0n   in_n0    0 {0.6f*wire_scale*cap_scale}
cwc0p   ctle_p0  0 {0.6f*wire_scale*cap_scale}
cwc0n   ctle_n0  0 {0.6f*wire_scale*cap_scale}
cwv0p   vrx_p0   0 {4f*wire_scale*cap_scale}
cwv0n   vrx_n0   0 {4f*wire_scale*cap_scale}
cwi15p  in_p15   0 {0.6f*wire_scale*cap_scale}
cwi15n  in_n15   0 {0.6f*wire_scale*cap_scale}
cwc15p  ctle_p15 0 {0.6f*wire_scale*cap_scale}
cwc15n  ctle_n15 0 {0.6f*wire_scale*cap_scale}
cwv15p  vrx_p15  0 {4f*wire_scale*cap_scale}
cwv15n  vrx_n15  0 {4f*wire_scale*cap_scale}

* ---- VC-stage load: both halves' lrx_vcdl, clocks held low behind 100 ohm ----
vclk    clk_src 0 0
rclk    clk_src clk_low 100
cwclk   clk_low 0 {0.15f*wire_scale*cap_scale}
xvc0a   clk_low vrx_p0 vrx_n0 dfe0a ref0a vdd_vc 0 lrx_vcdl
xvc0b   clk_low vrx_p0 vrx_n0 dfe0b ref0b vdd_vc 0 lrx_vcdl
xvc15a   clk_low vrx_p15 vrx_n15 dfe15a ref15a vdd_vc 0 lrx_vcdl
xvc15b   clk_low vrx_p15 vrx_n15 dfe15b ref15b vdd_vc 0 lrx_vcdl
cwdfe0a   dfe0a 0 {0.15f*wire_scale*cap_scale}
cwref0a   ref0a 0 {0.15f*wire_scale*cap_scale}
cwdfe0b   dfe0b 0 {0.15f*wire_scale*cap_scale}
cwref0b   ref0b 0 {0.15f*wire_scale*cap_scale}
cwdfe15a   dfe15a 0 {0.15f*wire_scale*cap_scale}
cwref15a   ref15a 0 {0.15f*wire_scale*cap_scale}
cwdfe15b   dfe15b 0 {0.15f*wire_scale*cap_scale}
cwref15b   ref15b 0 {0.15f*wire_scale*cap_scale}

.control
set num_threads=1

* ---- operating point ----
op
let vtrip0    = v(xctle0.vtrip)
let vtrip15   = v(xctle15.vtrip)
let vrxcm0    = (v(vrx_p0) + v(vrx_n0)) / 2
let vrxcm15   = (v(vrx_p15) + v(vrx_n15)) / 2
let err0      = abs(vrxcm0 - vtrip0)
let err15     = abs(vrxcm15 - vtrip15)
let vrx_cm_err_mv = 1000 * (err0 gt err15 ? err0 : err15)
let rf        = @r.xtia0.rfp[resistance]
let itia_p0   = 1e6 * (v(ctle_p0) - v(vrx_p0)) / rf
let itia_n0   = 1e6 * (v(ctle_n0) - v(vrx_n0)) / rf
let itia_p15  = 1e6 * (v(ctle_p15) - v(vrx_p15)) / rf
let itia_n15  = 1e6 * (v(ctle_n15) - v(vrx_n15)) / rf
let p_term_mw = -500 * i(vterm) * v(vdd_term)
let p_ctle_mw = -500 * i(vctle) * v(vdd_ctle)
let p_tia_mw  = -500 * i(vtia) * v(vdd_tia)
let vtrip_mv  = 1000 * vtrip0
let vrx_cm0_mv  = 1000 * vrxcm0
let vrx_cm15_mv = 1000 * vrxcm15
let vcm_in_mv = 1000 * (v(in_p0) + v(in_n0)) / 2
echo "vrx_cm_err_mv = $&vrx_cm_err_mv"
echo "vtrip_mv = $&vtrip_mv"
echo "vrx_cm0_mv = $&vrx_cm0_mv"
echo "vrx_cm15_mv = $&vrx_cm15_mv"
echo "vcm_in_mv = $&vcm_in_mv"
echo "itia_p0_ua = $&itia_p0"
echo "itia_n0_ua = $&itia_n0"
echo "itia_p15_ua = $&itia_p15"
echo "itia_n15_ua = $&itia_n15"
echo "p_term_mw = $&p_term_mw"
echo "p_ctle_mw = $&p_ctle_mw"
echo "p_tia_mw = $&p_tia_mw"

* ---- small signal, 10 MHz and 6 GHz ----
* three points, because ngspice returns one point for a linear sweep of two
ac lin 3 10e6 6e9
let h0  = (v(vrx_p0) - v(vrx_n0)) / (v(in_p0) - v(in_n0))
let h15 = (v(vrx_p15) - v(vrx_n15)) / (v(in_p15) - v(in_n15))
let dc_gain_c0   = abs(h0[0])
let gain6g_c0    = abs(h0[2])
let dc_gain_c15  = abs(h15[0])
let gain6g_c15   = abs(h15[2])
let peak_min_db  = 20 * log10(gain6g_c0 / dc_gain_c0)
let peak_max_db  = 20 * log10(gain6g_c15 / dc_gain_c15)

* ---- figures ----
echo "peak_max_db = $&peak_max_db"
echo "peak_min_db = $&peak_min_db"
echo "dc_gain_c0 = $&dc_gain_c0"
echo "gain6g_c0 = $&gain6g_c0"
echo "dc_gain_c15 = $&dc_gain_c15"
echo "gain6g_c15 = $&gain6g_c15"
.endc
.end
