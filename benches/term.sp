LifelineRx termination bench: differential return loss at the pads with the CTLE and TIA as load
* ------------------------------------------------------------------------------------------
* term.sp   differential return loss of the pads
* ------------------------------------------------------------------------------------------
.include ../spice/lrx_term.sp
.include ../spice/lrx_ctle.sp
.include ../spice/lrx_tia.sp
.include ../spice/lrx_vcdl.sp
.param wire_scale=1

* ---- supplies ----
vdd     vdd 0 {vdd}
vcal    cal_lo 0 0

* ---- 100 ohm differential port ----
vsp     src_p 0 dc {vdd/2} ac  0.5
vsn     src_n 0 dc {vdd/2} ac -0.5
rsp     src_p pad_p 50
rsn     src_n pad_n 50

* ---- receiver front end at code 15 ----
xterm   pad_p pad_n in_p in_n cal_lo vdd 0 lrx_term
xctle   in_p in_n ctle_p ctle_n vdd vdd vdd vdd vdd 0 lrx_ctle
xtia    ctle_p ctle_n vrx_p vrx_n vdd 0 lrx_tia

* ---- inter-block wires, as in lrx_rx ----
cwip    in_p   0 {0.6f*wire_scale*cap_scale}
cwin    in_n   0 {0.6f*wire_scale*cap_scale}
cwcp    ctle_p 0 {0.6f*wire_scale*cap_scale}
cwcn    ctle_n 0 {0.6f*wire_scale*cap_scale}
cwvp    vrx_p  0 {4f*wire_scale*cap_scale}
cwvn    vrx_n  0 {4f*wire_scale*cap_scale}

* ---- VC-stage load: both halves' lrx_vcdl, clocks held low behind 100 ohm ----
vclk    clk_src 0 0
rclk    clk_src clk_low 100
cwclk   clk_low 0 {0.15f*wire_scale*cap_scale}
xvca   clk_low vrx_p vrx_n dfea refa vdd 0 lrx_vcdl
xvcb   clk_low vrx_p vrx_n dfeb refb vdd 0 lrx_vcdl
cwdfea   dfea 0 {0.15f*wire_scale*cap_scale}
cwrefa   refa 0 {0.15f*wire_scale*cap_scale}
cwdfeb   dfeb 0 {0.15f*wire_scale*cap_scale}
cwrefb   refb 0 {0.15f*wire_scale*cap_scale}

.control
set num_threads=1

* ---- S11dd from 100 MHz to 6 GHz ----
* With a matched 1 V differential source, S11 = 2 (v(pad_p) - v(pad_n)) - 1. The pad load
* is read as the capacitance a side at 100 MHz.
ac lin 60 100e6 6e9
let s11 = 2 * (v(pad_p) - v(pad_n)) - 1
let rl  = -20 * log10(abs(s11))
let rl_min_db = vecmin(rl)
let rl_6g_db  = rl[length(rl) - 1]
let ydiff = (1 - s11) / (100 * (1 + s11))
let pad_load_ff = 2e15 * imag(ydiff[0]) / (2 * pi * frequency[0])
echo "rl_min_db = $&rl_min_db"
echo "rl_6g_db = $&rl_6g_db"
echo "pad_load_ff = $&pad_load_ff"
.endc
.end
