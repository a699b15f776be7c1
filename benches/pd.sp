LifelineRx PD bench: decisions under the decision-net load of lrx_half, resolution and skew lock
* ------------------------------------------------------------------------------------------
* pd.sp   PD decisions, resolution and skew lock, loaded as in lrx_half
* ------------------------------------------------------------------------------------------
.include ../spice/lrx_pd.sp
.include ../spice/lrx_tap.sp
.include ../spice/lrx_deser.sp
.include ../spice/lrx_clkbuf.sp
.param wire_scale=1
.options rshunt=1e9

* ------------------------------------------------------------------------------------------
* PD input edges
* ------------------------------------------------------------------------------------------
* 25 ps ramps behind 100 ohm and two inverters, as out of a bank stage. Cycles 0 to 4 decide
* (leads of 10 and 0.2 ps). Cycles 5 to 8 decide by 1 ps and then one input falls 40 ps before
* the other, as behind an error offset of 40 ps at ss. The earlier input of cycle k starts to
* rise at 20 ps + k * 166.7 ps.
vdd     vdd 0 {vdd}
vsa     sa 0 pwl(
+ 0 0  30.0p 0  55.0p {vdd}  103.0p {vdd}  128.0p 0  186.7p 0
+ 211.7p {vdd}  269.7p {vdd}  294.7p 0  363.4p 0  388.4p {vdd}  436.4p {vdd}
+ 461.4p 0  520.1p 0  545.1p {vdd}  603.1p {vdd}  628.1p 0  687.0p 0
+ 712.0p {vdd}  769.8p {vdd}  794.8p 0  853.5p 0  878.5p {vdd}  936.5p {vdd}
+ 961.5p 0  1020.2p 0  1045.2p {vdd}  1063.2p {vdd}  1088.2p 0  1187.9p 0
+ 1212.9p {vdd}  1229.9p {vdd}  1254.9p 0  1354.6p 0  1379.6p {vdd}  1436.6p {vdd}
+ 1461.6p 0
+ )
vsb     sb 0 pwl(
+ 0 0  20.0p 0  45.0p {vdd}  103.0p {vdd}  128.0p 0  196.7p 0
+ 221.7p {vdd}  269.7p {vdd}  294.7p 0  353.4p 0  378.4p {vdd}  436.4p {vdd}
+ 461.4p 0  520.3p 0  545.3p {vdd}  603.1p {vdd}  628.1p 0  686.8p 0
+ 711.8p {vdd}  769.8p {vdd}  794.8p 0  854.5p 0  879.5p {vdd}  896.5p {vdd}
+ 921.5p 0  1021.2p 0  1046.2p {vdd}  1103.2p {vdd}  1128.2p 0  1186.9p 0
+ 1211.9p {vdd}  1269.9p {vdd}  1294.9p 0  1353.6p 0  1378.6p {vdd}  1396.6p {vdd}
+ 1421.6p 0
+ )
ra      sa a0 100
rb      sb b0 100
Na1     a1 a0 0   0   nmos_slvt nfin=2    $ input inverter, as a bank stage
Na2     a1 a0 vdd vdd pmos_slvt nfin=2    $ as the nmos
Na3     a  a1 0   0   nmos_slvt nfin=3    $ output inverter, as a bank stage
Na4     a  a1 vdd vdd pmos_slvt nfin=3    $ as the nmos
Nb1     b1 b0 0   0   nmos_slvt nfin=2    $ as the a side
Nb2     b1 b0 vdd vdd pmos_slvt nfin=2    $ as the a side
Nb3     b  b1 0   0   nmos_slvt nfin=3    $ as the a side
Nb4     b  b1 vdd vdd pmos_slvt nfin=3    $ as the a side
cwa1    a1 0 {0.15f*wire_scale*cap_scale}
cwb1    b1 0 {0.15f*wire_scale*cap_scale}
cwa     a  0 {0.6f*wire_scale*cap_scale}
cwb     b  0 {0.6f*wire_scale*cap_scale}

* ------------------------------------------------------------------------------------------
* tap stage edges
* ------------------------------------------------------------------------------------------
* The other half's edge reaches its tap-1 stage about half a period after this half's, less
* its tap stage delay. This half's next edge passes tap 2 125 ps after the PD inputs of a
* 0.2 ps lead at ss, as in lrx_half at ss, where tap 2's inner node falls 42 ps before data_b
* (trim 255). Both edges come through 100 ohm and the inverter pair that ends a trim stage,
* so that the banks' gates see a stage switching as in the lane.
vother  other_src 0 pulse(0 {vdd} 88.35p 25p 25p 58.35p 166.7p)
rother  other_src other0 100
No1     other1 other0 0   0   nmos_slvt nfin=2    $ as the end of a trim stage
No2     other1 other0 vdd vdd pmos_slvt nfin=2    $ as the nmos
No3     other  other1 0   0   nmos_slvt nfin=4    $ as the end of a trim stage
No4     other  other1 vdd vdd pmos_slvt nfin=4    $ as the nmos
vown    own_src 0 pulse(0 {vdd} 133.6p 25p 25p 58.35p 166.7p)
rown    own_src own0 100
Nr1     own1 own0 0   0   nmos_slvt nfin=2    $ as the other half's
Nr2     own1 own0 vdd vdd pmos_slvt nfin=2    $ as the other half's
Nr3     own  own1 0   0   nmos_slvt nfin=4    $ as the other half's
Nr4     own  own1 vdd vdd pmos_slvt nfin=4    $ as the other half's
cwo1    other1 0 {0.15f*wire_scale*cap_scale}
cwr1    own1   0 {0.15f*wire_scale*cap_scale}
cwo     other  0 {0.4f*wire_scale*cap_scale}
cwr     own    0 {0.4f*wire_scale*cap_scale}

* ------------------------------------------------------------------------------------------
* capture clock
* ------------------------------------------------------------------------------------------
* The capture edge is placed 88.7 ps after the PD inputs of a 0.2 ps lead at ss: one period
* less the 78.0 ps from ck0 to the later data PD input of lrx_half at ss (vrx at its trip
* point, trim 255). At tt and ff that path is shorter and the lane's capture edge comes later, so the
* bench is stricter there.
vck     ck_src 0 pulse(0 {vdd} 100.1p 25p 25p 58.35p 166.7p)
rck     ck_src ck_in 100
xclk    ck_in 0 ck ck_unused vdd 0 lrx_clkbuf
cwck    ck 0 {6f*wire_scale*cap_scale}   $ 30 um spine

* ------------------------------------------------------------------------------------------
* PD and the decision net of lrx_half
* ------------------------------------------------------------------------------------------
xpd     a b d d_b vdd 0 lrx_pd

* other half's tap 1
xtap1   other other_out d d_b w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 vdd 0 lrx_tap
Nt1n    other_pd other_out 0   0   nmos_slvt nfin=4   $ the other half's PD and error-stage inputs
Nt1p    other_pd other_out vdd vdd pmos_slvt nfin=2   $ as the nmos
cwt1    other_out 0 {0.6f*wire_scale*cap_scale}

* own tap 2 behind its copies of the decision
xtap2   own own_out tap2_x tap2_x_b w2_0 w2_1 w2_2 w2_3 w2_4 w2_5 vdd 0 lrx_tap
Ntap2_x_n    tap2_x    d    0    0    nmos_slvt  nfin=4   $ as in lrx_half
Ntap2_x_p    tap2_x    d    vdd  vdd  pmos_slvt  nfin=4   $ as in lrx_half
Ntap2_x_b_n  tap2_x_b  d_b  0    0    nmos_slvt  nfin=4   $ as in lrx_half
Ntap2_x_b_p  tap2_x_b  d_b  vdd  vdd  pmos_slvt  nfin=4   $ as in lrx_half
Nt2n    own_trim own_out 0   0   nmos_slvt nfin=8   $ the trim stage input
Nt2p    own_trim own_out vdd vdd pmos_slvt nfin=8   $ as the nmos
cwt2    own_out 0 {0.4f*wire_scale*cap_scale}

* deserialiser flip-flop and its next shift stage
xflop   d ck q vdd 0 lrx_deser_flop
xnext   q ck q_next vdd 0 lrx_deser_flop
cwq     q 0 {0.15f*wire_scale*cap_scale}

* wires of lrx_half
Cwire_d         d         0 {2f*wire_scale*cap_scale}
Cwire_d_b       d_b       0 {2f*wire_scale*cap_scale}
Cwire_tap2_x    tap2_x    0 {0.4f*wire_scale*cap_scale}
Cwire_tap2_x_b  tap2_x_b  0 {0.4f*wire_scale*cap_scale}

* tap codes, set per run
vw1_0   w1_0 0 0
vw1_1   w1_1 0 0
vw1_2   w1_2 0 0
vw1_3   w1_3 0 0
vw1_4   w1_4 0 0
vw1_5   w1_5 0 0
vw2_0   w2_0 0 0
vw2_1   w2_1 0 0
vw2_2   w2_2 0 0
vw2_3   w2_3 0 0
vw2_4   w2_4 0 0
vw2_5   w2_5 0 0

* ------------------------------------------------------------------------------------------
* runs and readings
* ------------------------------------------------------------------------------------------
* Each decision is read where the lane uses it: at the other half's next edge as it passes
* its tap-1 stage, at the deserialiser's capture edge (d, d_b and the flip-flop's output),
* and at this half's next edge as it passes tap 2, which takes the held decision from its
* own copies. The tap-1 instant is half a period after the mean of the PD inputs, less the
* delay of the tap's output inverter measured on the same edge. Run 0 puts the other half's
* bank on d (tap 1 at code 0, tap 2 at 63) and run 1 on d_b (tap 1 at 63, tap 2 at 0), and
* every figure is the worst of the two. A reading that finds no edge counts as a wrong
* decision.
.control
set num_threads=1
op
let supply = v(vdd)
setplot const
let vsupply = op1.supply
let half = op1.supply / 2
compose expect values 0 1 0 1 0 1 1 0 0
let ui = 83.35p
let worst_errors = 0
let worst_flips = 0
let worst_resolve = 0
let tap1_min = 1
let capture_min = 1
let tap2_min = 1
let pass = 0

while pass < 2
  let code1 = const.pass * const.vsupply
  let code2 = (1 - const.pass) * const.vsupply
  alter vw1_0 dc = $&code1
  alter vw1_1 dc = $&code1
  alter vw1_2 dc = $&code1
  alter vw1_3 dc = $&code1
  alter vw1_4 dc = $&code1
  alter vw1_5 dc = $&code1
  alter vw2_0 dc = $&code2
  alter vw2_1 dc = $&code2
  alter vw2_2 dc = $&code2
  alter vw2_3 dc = $&code2
  alter vw2_4 dc = $&code2
  alter vw2_5 dc = $&code2
  tran 0.5p 1700p 0 1p

  let errors = 0
  let flips = 0
  let cycle = 0
  while cycle < 9
    let start = 20p + cycle * 166.7p
    let want = const.expect[cycle]
    let bad = 0

* PD inputs, the tap-1 instant, the capture edge and the next edge at tap 2
    let t_a = -1
    let t_b = -1
    let t_mid = -1
    let t_out = -1
    let t_cap = -1
    let t_own = -1
    meas tran t_a when v(a)=$&const.half rise=1 td=$&start
    meas tran t_b when v(b)=$&const.half rise=1 td=$&start
    meas tran t_mid when v(xtap1.mid)=$&const.half fall=1 td=$&start
    meas tran t_out when v(other_out)=$&const.half rise=1 td=$&start
    meas tran t_cap when v(ck)=$&const.half rise=1 td=$&start
    let next = start + 83.35p
    meas tran t_own when v(xtap2.mid)=$&const.half fall=1 td=$&next
    if t_a < 0 | t_b < 0 | t_mid < 0 | t_out < 0 | t_cap < 0 | t_own < 0
      let bad = 1
    else
      let t_in = (t_a + t_b) / 2
      let t_tap1 = t_in + const.ui - (t_out - t_mid)
      let t_q = t_cap + 150p
      let to_tap1 = t_tap1 - t_in
      let to_cap = t_cap - t_in
      if to_tap1 < const.tap1_min
        let const.tap1_min = to_tap1
      end
      if to_cap < const.capture_min
        let const.capture_min = to_cap
      end
      let to_tap2 = t_own - t_in
      if to_tap2 < const.tap2_min
        let const.tap2_min = to_tap2
      end

* readings at the three instants
      meas tran d_tap1 find v(d) at=$&t_tap1
      meas tran db_tap1 find v(d_b) at=$&t_tap1
      meas tran d_cap find v(d) at=$&t_cap
      meas tran db_cap find v(d_b) at=$&t_cap
      meas tran q_cap find v(q) at=$&t_q
      meas tran d_own find v(tap2_x_b) at=$&t_own
      meas tran db_own find v(tap2_x) at=$&t_own
      let high = want gt 0.5
      let low = want lt 0.5
      let wrong_high = (d_tap1 lt const.half) | (db_tap1 gt const.half) | (d_cap lt const.half) | (db_cap gt const.half) | (q_cap lt const.half) | (d_own lt const.half) | (db_own gt const.half)
      let wrong_low = (d_tap1 gt const.half) | (db_tap1 lt const.half) | (d_cap gt const.half) | (db_cap lt const.half) | (q_cap gt const.half) | (d_own gt const.half) | (db_own lt const.half)
      let bad = (high & wrong_high) | (low & wrong_low)
      echo cycle $&cycle in $&t_in tap1 $&to_tap1 capture $&to_cap tap2 $&to_tap2 d $&d_tap1 $&d_cap $&d_own q $&q_cap bad $&bad
    end
    if cycle < 5
      let errors = errors + bad
    else
      let flips = flips + bad
    end

* resolution of the 0.2 ps leads, later input to the later output
    if cycle > 2 & cycle < 5
      let later = t_a
      if t_b > t_a
        let later = t_b
      end
      let t_d = 1
      let t_db = 1
      meas tran t_d when v(d)=$&const.half cross=1 td=$&later
      meas tran t_db when v(d_b)=$&const.half cross=1 td=$&later
      let resolve = t_d - later
      if t_db > t_d
        let resolve = t_db - later
      end
      if resolve > const.worst_resolve
        let const.worst_resolve = resolve
      end
    end
    let cycle = cycle + 1
  end

  echo pass $&const.pass: decision errors $&errors, lock flips $&flips
  if errors > const.worst_errors
    let const.worst_errors = errors
  end
  if flips > const.worst_flips
    let const.worst_flips = flips
  end
  let const.pass = const.pass + 1
end

let resolve_ps = const.worst_resolve * 1e12
let tap1_instant_ps = const.tap1_min * 1e12
let capture_instant_ps = const.capture_min * 1e12
let tap2_instant_ps = const.tap2_min * 1e12
echo lock_flips = $&const.worst_flips
echo decision_errors = $&const.worst_errors
echo resolve_ps = $&resolve_ps
echo tap1_instant_ps = $&tap1_instant_ps
echo capture_instant_ps = $&capture_instant_ps
echo tap2_instant_ps = $&tap2_instant_ps
.endc
.end
