LifelineRx ramp-lock bench: the replica's decision at one bank code, vrx at the trip point
* ------------------------------------------------------------------------------------------
* ramp.sp   replica race against ck180 at one code
* ------------------------------------------------------------------------------------------
.include ../spice/lrx_ramp.sp
.include ../spice/lrx_pd.sp
.include ../spice/lrx_clkbuf.sp
.param wire_scale=1
.options rshunt=1e9

* bank code and vrx common mode about the trip point (V), set per run
.param r0=0 r1=0 r2=0 r3=0 r4=0 r5=0
.param vcm_offset=0

* ------------------------------------------------------------------------------------------
* sources
* ------------------------------------------------------------------------------------------
vdd     vdd 0 {vdd}

* clocks as in the lane: 6 GHz, 25 ps edges behind 100 ohm, through the clock buffer
vck0    ck0_src   0 pulse(0 {vdd} 40p 25p 25p 58.333333333333336p 166.66666666666669p)
vck180  ck180_src 0 pulse(0 {vdd} 123.33333333333334p 25p 25p 58.333333333333336p 166.66666666666669p)
rck0    ck0_src   ck0_in   100
rck180  ck180_src ck180_in 100
xclk    ck0_in ck180_in ck0 ck180 vdd 0 lrx_clkbuf
cw_ck0   ck0   0 {6f*wire_scale*cap_scale}    $ 30 um spine
cw_ck180 ck180 0 {6f*wire_scale*cap_scale}    $ 30 um spine

* vrx at the trip point that the servo leaves, behind the TIA's output resistance
Ntrip_n  trip trip 0   0   nmos_slvt nfin=4   $ TIA inverter at 1/16 scale, sets the trip point
Ntrip_p  trip trip vdd vdd pmos_slvt nfin=4   $ as the nmos
bvrx_p   vrx_p_src 0 v = v(trip) + vcm_offset
bvrx_n   vrx_n_src 0 v = v(trip) + vcm_offset
rvrx_p   vrx_p_src vrx_p 100
rvrx_n   vrx_n_src vrx_n 100
cw_vrx_p vrx_p 0 {4f*wire_scale*cap_scale}    $ 20 um to both halves
cw_vrx_n vrx_n 0 {4f*wire_scale*cap_scale}    $ 20 um to both halves

* bank code
vr0     r0 0 {r0*vdd}
vr1     r1 0 {r1*vdd}
vr2     r2 0 {r2*vdd}
vr3     r3 0 {r3*vdd}
vr4     r4 0 {r4*vdd}
vr5     r5 0 {r5*vdd}

* ------------------------------------------------------------------------------------------
* replica and the logic's synchroniser inputs
* ------------------------------------------------------------------------------------------
xramp   ck0 ck180 vrx_p vrx_n r0 r1 r2 r3 r4 r5 slow slow_b vdd 0 lrx_ramp
Nsync_n   sync   slow   0   0   nmos_slvt nfin=2
Nsync_p   sync   slow   vdd vdd pmos_slvt nfin=2
Nsync_bn  sync_b slow_b 0   0   nmos_slvt nfin=2
Nsync_bp  sync_b slow_b vdd vdd pmos_slvt nfin=2
cw_sync   sync   0 {0.15f*wire_scale*cap_scale}
cw_sync_b sync_b 0 {0.15f*wire_scale*cap_scale}

* ------------------------------------------------------------------------------------------
* run and readings
* ------------------------------------------------------------------------------------------
* Eight launches. The first four settle the bank plates and the arbiter. Launches 4 to 6
* are each read 240 ps after their ck0 source edge, just before the next decision, so that
* a race at the dither point has the longest time to resolve.
.control
set num_threads=1
op
let supply = v(vdd)
setplot const
let half = op1.supply / 2
let period = 166.66666666666669p
let reads = 0
let late = 0
let fired = 0
let early = 0
let invalid = 0
tran 0.5p 1380p 0 1p

let launch = 4
while launch < 7
  let start = 40p + launch * const.period
  let before = start - 5p
  let t_ck0 = -1
  let t_ck180 = -1
  let t_out = -1
  meas tran t_ck0 when v(ck0)=$&const.half rise=1 td=$&before
  meas tran t_ck180 when v(ck180)=$&const.half rise=1 td=$&before

* A replica that never crosses would fail its meas, which ngspice reports as an error, so
* the crossing is measured only where the output rises inside the window.
  let window_end = t_ck0 + 0.75 * const.period
  meas tran out_max max v(xramp.out) from=$&t_ck0 to=$&window_end
  if out_max > const.half
    meas tran t_out when v(xramp.out)=$&const.half rise=1 td=$&t_ck0
  end
  let at = start + 240p
  meas tran d_read find v(slow) at=$&at
  meas tran db_read find v(slow_b) at=$&at
  let const.reads = const.reads + 1
  let high_count = (d_read gt const.half) + (db_read gt const.half)
  if high_count ne 1
    let const.invalid = const.invalid + 1
  else
    if d_read > const.half
      let const.late = const.late + 1
    else
      let const.early = const.early + 1
    end
  end
  let delay = -1
  if t_ck0 > 0 & t_out > t_ck0 & t_out < window_end
    let const.fired = const.fired + 1
    let delay = t_out - t_ck0
  end
  echo launch $&launch ck0 $&t_ck0 ck180 $&t_ck180 out $&t_out slow $&d_read slow_b $&db_read
  let launch = launch + 1
end

* delays of the last launch, and the ramp node's level when it starts
let half_period_ps = (t_ck180 - t_ck0) * 1e12
echo half_period_ps = $&half_period_ps
if delay > 0
  let replica_delay_ps = delay * 1e12
  let race_ps = (t_out - t_ck180) * 1e12
  echo replica_delay_ps = $&replica_delay_ps
  echo race_ps = $&race_ps
end
let before_edge = t_ck0 - 15p
meas tran ramp_start find v(xramp.ramp) at=$&before_edge
echo ramp_start_v = $&ramp_start
echo slow_reads = $&const.reads
echo slow_late = $&const.late
echo slow_early = $&const.early
echo slow_invalid = $&const.invalid
echo replica_fired = $&const.fired
echo ramp_run_complete = 1
.endc
.end
