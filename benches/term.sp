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
vg0     gain0  0 0
vg1     gain1  0 0
vg2     gain2  0 0

* ---- 100 ohm differential port ----
vsp     src_p 0 dc {vdd/2} ac  0.5
vsn     src_n 0 dc {vdd/2} ac -0.5
rsp     src_p pad_p 50
rsn     src_n pad_n 50

* ---- receiver front end at CTLE code 15 ----
xterm   pad_p pad_n in_p in_n cal_lo gain0 gain1 gain2 vdd 0 lrx_term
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

* ---- clamp current: both pads of a second termination forced past a rail ----
* Both pads move together, so the 50 ohm strings carry no current and each source carries
* the two clamps of its rail.
vehi    esd_hi 0 {vdd + 0.4}
velo    esd_lo 0 -0.4
xesdhi  esd_hi esd_hi eh_p eh_n cal_lo 0 0 0 vdd 0 lrx_term
xesdlo  esd_lo esd_lo el_p el_n cal_lo 0 0 0 vdd 0 lrx_term

.control
set num_threads=1

* ---- clamp current, 0.4 V beyond each rail ----
op
let esd_vdd_ma = -1000 * i(vehi) / 2
let esd_vss_ma = 1000 * i(velo) / 2
echo "esd_vdd_ma = $&esd_vdd_ma"
echo "esd_vss_ma = $&esd_vss_ma"
let vhigh = v(vdd)
set opplot = $curplot

* ---- S11dd from 100 MHz to 6 GHz at every gain code ----
* With a matched 1 V differential source, S11 = 2 (v(pad_p) - v(pad_n)) - 1. The pad load
* is read as the capacitance a side at 100 MHz.
let rl_min_db = 1e3
let pad_load_ff = 0
let code = 0
while code < 8
  let b0 = vhigh * (code - 2 * floor(code / 2))
  let b1 = vhigh * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = vhigh * floor(code / 4)
  alter vg0 dc = $&b0
  alter vg1 dc = $&b1
  alter vg2 dc = $&b2
  ac lin 60 100e6 6e9
  set acplot = $curplot
  setplot $opplot
  let s11 = 2 * ({$acplot}.v(pad_p) - {$acplot}.v(pad_n)) - 1
  let rl  = -20 * log10(abs(s11))
  let rl_code = vecmin(rl)
  let ydiff = (1 - s11) / (100 * (1 + s11))
  let load = 2e15 * imag(ydiff[0]) / (2 * pi * real({$acplot}.frequency[0]))
  echo "rl_min_db_code$&code = $&rl_code"
  if rl_code lt rl_min_db
    let rl_min_db = rl_code
    let rl_6g_db = rl[length(rl) - 1]
  end
  if load gt pad_load_ff
    let pad_load_ff = load
  end
  destroy $acplot
  let code = code + 1
end
echo "rl_min_db = $&rl_min_db"
echo "rl_6g_db = $&rl_6g_db"
echo "pad_load_ff = $&pad_load_ff"
.endc
.end
