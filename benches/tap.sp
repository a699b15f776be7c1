LifelineRx tap stage: delay over all 64 weights with the decision high
* ------------------------------------------------------------------------------------------
* tap.sp   tap-weight range and monotonicity bench
* ------------------------------------------------------------------------------------------
.include ../spice/lrx_tap.sp
.include ../spice/lrx_eoff.sp
.include ../spice/lrx_pd.sp

.param wire_scale=1
.options rshunt=1e12

* supplies and static levels
vdd     vdd   0  {vdd}
vhigh   high  0  {vdd}
vlow    low   0  0

* clock edge through 100 ohm and the inverter pair that ends a trim stage
vclock  clock_src  0  pulse(0 {vdd} 5p 15p 15p 150p 400p)
rclock  clock_src  clock_in  {100}
Nin_n   edge   clock_in  0    0    nmos_slvt  nfin=2
Nin_p   edge   clock_in  vdd  vdd  pmos_slvt  nfin=2
Ndrv_n  tap_in edge      0    0    nmos_slvt  nfin=4
Ndrv_p  tap_in edge      vdd  vdd  pmos_slvt  nfin=4
Cwire_edge   edge    0  {0.15f*wire_scale*cap_scale}
Cwire_tap_in tap_in  0  {0.4f*wire_scale*cap_scale}

* stage under test, x high
xtap    tap_in tap_out high low w0 w1 w2 w3 w4 w5  vdd 0  lrx_tap
vw0     w0  0  dc 0
vw1     w1  0  dc 0
vw2     w2  0  dc 0
vw3     w3  0  dc 0
vw4     w4  0  dc 0
vw5     w5  0  dc 0

* next stages of the DFE path: data PD and error offset at mid code
xeoff   tap_out eoff_out  0 0 0 0 0 0 0 high  vdd 0  lrx_eoff
xpd     tap_out eoff_out  d d_b  vdd 0  lrx_pd
Cwire_tap_out   tap_out    0  {0.6f*wire_scale*cap_scale}
Cwire_eoff_out  eoff_out   0  {0.4f*wire_scale*cap_scale}
Cload_d         d          0  {3f*cap_scale}
Cload_d_b       d_b        0  {3f*cap_scale}

.control
set num_threads=1
op
let supply_op = v(vdd)
setplot const
let supply = op1.supply_op
let half = supply / 2
let code = 0
let measured = 0
let nonmonotonic = 0
let first = 0
let last = 0
let previous = 0

* one transient a weight
while code < 64
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit5 = floor(code/32)
  alter vw0 dc = $&bit0*$&supply
  alter vw1 dc = $&bit1*$&supply
  alter vw2 dc = $&bit2*$&supply
  alter vw3 dc = $&bit3*$&supply
  alter vw4 dc = $&bit4*$&supply
  alter vw5 dc = $&bit5*$&supply
  tran 1p 110p
  let delay = -1
  meas tran delay trig v(tap_in) val=$&half rise=1 targ v(tap_out) val=$&half rise=1

* A failed meas keeps the sentinel, so that weight is not counted.
  if delay > 0
    if const.measured > 0
      if delay <= const.previous
        let const.nonmonotonic = const.nonmonotonic + 1
      end
    end
    if const.code = 0
      let const.first = delay
    end
    if const.code = 63
      let const.last = delay
    end
    let const.previous = delay
    let const.measured = const.measured + 1
  end
  destroy all
  let const.code = const.code + 1
end

* figures, printed only when every weight was measured
echo "codes = $&measured"
if measured = 64
  let range = (last - first) * 1e12
  echo "range_ps = $&range"
  echo "nonmonotonic_steps = $&nonmonotonic"
end
.endc

.end
