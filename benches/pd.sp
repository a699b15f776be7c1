LifelineRx PD bench: resolution and decision lock under skewed falling edges
* ------------------------------------------------------------------------------------------
* pd.sp   PD decisions, 0.2 ps resolution and falling-skew lock
* ------------------------------------------------------------------------------------------
.include ../spice/lrx_pd.sp
.param wire_scale=1

* ---- edges: 25 ps ramps behind 100 ohm and two inverters, as out of a bank stage ----
* Cycles 0 to 4 decide (leads of 10 and 0.2 ps). Cycles 5 to 8 decide by 1 ps and then one
* input falls 40 ps before the other, as behind an error offset of 40 ps at ss.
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

* ---- PD with its decision loads: two tap muxes, a flip-flop and 10 um ----
xpd     a b d d_b vdd 0 lrx_pd
cd      d   0 {3.5f*cap_scale}
cdb     d_b 0 {3.5f*cap_scale}

.control
set num_threads=1
tran 0.5p 1540.3p 0 1p
let half = v(vdd)[0] / 2
let lock_flips = 0
let decision_errors = 0

* cycle 0: d = 0
meas tran high0 max v(d) from=100.0p to=201.7p
let wrong = high0 gt half
let decision_errors = decision_errors + wrong
* cycle 1: d = 1
meas tran low1 min v(d) from=266.7p to=368.4p
let wrong = low1 lt half
let decision_errors = decision_errors + wrong
* cycle 2: d = 0
meas tran high2 max v(d) from=433.4p to=535.1p
let wrong = high2 gt half
let decision_errors = decision_errors + wrong
* cycle 3: d = 1
meas tran low3 min v(d) from=600.1p to=701.8p
let wrong = low3 lt half
let decision_errors = decision_errors + wrong
* cycle 4: d = 0
meas tran high4 max v(d) from=766.8p to=868.5p
let wrong = high4 gt half
let decision_errors = decision_errors + wrong
* cycle 5: d = 1
meas tran low5 min v(d) from=933.5p to=1035.2p
let wrong = low5 lt half
let lock_flips = lock_flips + wrong
* cycle 6: d = 1
meas tran low6 min v(d) from=1100.2p to=1201.9p
let wrong = low6 lt half
let lock_flips = lock_flips + wrong
* cycle 7: d = 0
meas tran high7 max v(d) from=1266.9p to=1368.6p
let wrong = high7 gt half
let lock_flips = lock_flips + wrong
* cycle 8: d = 0
meas tran high8 max v(d) from=1433.6p to=1535.3p
let wrong = high8 gt half
let lock_flips = lock_flips + wrong

* later input of cycle 3 (a leads by 0.2 ps) to d
meas tran resolve trig v(b) val=$&half td=515.1p rise=1 targ v(d) val=$&half td=515.1p rise=1
let resolve_ps = resolve * 1e12
echo lock_flips = $&lock_flips
echo decision_errors = $&decision_errors
echo resolve_ps = $&resolve_ps
.endc
.end
