LifelineRx CTLE bench: term, CTLE and TIA into both halves' VC stages, AC at every code
* ------------------------------------------------------------------------------------------
* ctle.sp   CTLE peaking, pad-to-vrx gain and vrx common mode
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
vcal    cal_lo   0 0
vc0     code0    0 0
vc1     code1    0 0
vc2     code2    0 0
vc3     code3    0 0
vg0     gain0    0 0
vg1     gain1    0 0
vg2     gain2    0 0

* ---- driver, 50 ohm a side ----
vsp     src_p 0 dc 0.35 ac  0.5
vsn     src_n 0 dc 0.35 ac -0.5
rsp     src_p pad_p 50
rsn     src_n pad_n 50

* ---- front end ----
xterm   pad_p pad_n in_p in_n cal_lo gain0 gain1 gain2 vdd_term 0 lrx_term
xctle   in_p in_n ctle_p ctle_n code0 code1 code2 code3 vdd_ctle 0 lrx_ctle
xtia    ctle_p ctle_n vrx_p vrx_n vdd_tia 0 lrx_tia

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
xvca    clk_low vrx_p vrx_n dfea refa vdd_vc 0 lrx_vcdl
xvcb    clk_low vrx_p vrx_n dfeb refb vdd_vc 0 lrx_vcdl
cwdfea  dfea 0 {0.15f*wire_scale*cap_scale}
cwrefa  refa 0 {0.15f*wire_scale*cap_scale}
cwdfeb  dfeb 0 {0.15f*wire_scale*cap_scale}
cwrefb  refb 0 {0.15f*wire_scale*cap_scale}

.control
set num_threads=1

* ---- operating point ----
op
let vhigh     = v(vdd_vc)
let vtrip     = v(xtia.vtrip)
let vrxcm     = (v(vrx_p) + v(vrx_n)) / 2
let vrx_cm_err_mv = 1000 * abs(vrxcm - vtrip)
let rf        = @r.xtia.rfp[resistance]
let itia_p_ua = 1e6 * (v(ctle_p) - v(vrx_p)) / rf
let itia_n_ua = 1e6 * (v(ctle_n) - v(vrx_n)) / rf
let itia_ua   = abs(itia_p_ua) gt abs(itia_n_ua) ? abs(itia_p_ua) : abs(itia_n_ua)
let p_term_mw = -1000 * i(vterm) * v(vdd_term)
let p_ctle_mw = -1000 * i(vctle) * v(vdd_ctle)
let p_tia_mw  = -1000 * i(vtia) * v(vdd_tia)
let vtrip_mv  = 1000 * vtrip
let vrx_cm_mv = 1000 * vrxcm
let vcm_in_mv = 1000 * (v(in_p) + v(in_n)) / 2
let i_pair_ma = 1000 * (v(xctle.sp) / @r.xctle.rtp[resistance])
let pair_vds_margin_mv = 1000 * (v(ctle_p) - v(xctle.sp) - @n.xctle.nip[vdssat])
echo "vrx_cm_err_mv = $&vrx_cm_err_mv"
echo "vtrip_mv = $&vtrip_mv"
echo "vrx_cm_mv = $&vrx_cm_mv"
echo "vcm_in_mv = $&vcm_in_mv"
echo "itia_ua = $&itia_ua"
echo "i_pair_ma = $&i_pair_ma"
echo "pair_vds_margin_mv = $&pair_vds_margin_mv"
echo "p_term_mw = $&p_term_mw"
echo "p_ctle_mw = $&p_ctle_mw"
echo "p_tia_mw = $&p_tia_mw"
set opplot = $curplot

* ---- peaking at every CTLE code, CTLE input to vrx ----
* three points, because ngspice returns one point for a linear sweep of two
* The gain code stays at 0 here; the peaking is taken behind the termination.
let code = 0
while code < 16
  let b0 = vhigh * (code - 2 * floor(code / 2))
  let b1 = vhigh * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = vhigh * (floor(code / 4) - 2 * floor(code / 8))
  let b3 = vhigh * floor(code / 8)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  ac lin 3 10e6 6e9
  set acplot = $curplot
  setplot $opplot
  let h = ({$acplot}.v(vrx_p) - {$acplot}.v(vrx_n)) / ({$acplot}.v(in_p) - {$acplot}.v(in_n))
  let peak = 20 * log10(abs(h[2]) / abs(h[0]))
  let dcg = abs(h[0])
  echo "peak_db_code$&code = $&peak"
  echo "dc_gain_code$&code = $&dcg"
  if code eq 0
    let peak_min_db = peak
    let dc_gain_c0 = dcg
  end
  if code eq 15
    let peak_max_db = peak
    let dc_gain_c15 = dcg
  end
  destroy $acplot
  let code = code + 1
end

* ---- DC gain from the pad to vrx at every gain code, CTLE code 0 ----
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
let code = 0
while code < 8
  let b0 = vhigh * (code - 2 * floor(code / 2))
  let b1 = vhigh * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = vhigh * floor(code / 4)
  alter vg0 dc = $&b0
  alter vg1 dc = $&b1
  alter vg2 dc = $&b2
  ac lin 3 10e6 6e9
  set acplot = $curplot
  setplot $opplot
  let g = abs(({$acplot}.v(vrx_p) - {$acplot}.v(vrx_n))[0] / ({$acplot}.v(pad_p) - {$acplot}.v(pad_n))[0])
  echo "pad_gain_code$&code = $&g"
  destroy $acplot
  let code = code + 1
end

* ---- figures ----
echo "peak_max_db = $&peak_max_db"
echo "peak_min_db = $&peak_min_db"
echo "dc_gain_c0 = $&dc_gain_c0"
echo "dc_gain_c15 = $&dc_gain_c15"
.endc
.end
