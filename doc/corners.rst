..
   ------------------------------------------------------------------------------------------
   corners.rst   block benches at the crossed corners
   ------------------------------------------------------------------------------------------

LifelineRx crossed corners
==========================

The receiver is signed off at three locked corners. The slow one pairs slow transistors with
the low supply, the high temperature and high resistors and capacitors, and the fast one pairs
fast transistors with the opposite. The specification allows a supply of 0.7 V +-5 %, a
temperature of 0 to 105 C and a spread of +-10 % on the resistors and capacitors, each
independently of the process, so four crossings that no locked corner covers were run on the
block benches, once each and outside the sign-off. The locked corners and every limit stay as
they are. The lane and the model bench have not been run at a crossing.

1. Corners
----------

The table below gives the locked corners and the crossings. Every crossing takes its process
from one locked corner and its supply, temperature or passives from the other.

==========  =======  ========  ===========  =========  =========
Corner      Process  vdd (V)   Temp (C)     res_scale  cap_scale
==========  =======  ========  ===========  =========  =========
tt          tt       0.700     25           1.0        1.0
ss          ss       0.665     105          1.1        1.1
ff          ff       0.735     0            0.9        0.9
ss-cold     ss       0.665     0            1.1        1.1
ff-hot-low  ff       0.665     105          0.9        0.9
ss-rc-low   ss       0.665     105          0.9        0.9
ff-rc-high  ff       0.735     0            1.1        1.1
==========  =======  ========  ===========  =========  =========

Each crossing was chosen for the circuits that it can hurt.

- ss-cold: at 0.665 V the threshold rise of a cold FinFET can outweigh its mobility gain, so
  devices that work near their threshold (the starved delay stages and the gate-off ESD clamps)
  can be weakest at 0 C rather than at 105 C.
- ff-hot-low: fast transistors with the least overdrive and the most leakage. The fast corner
  holds the smallest delays (tap range, slice gain, hold slack), and the low supply takes
  headroom from them.
- ss-rc-low and ff-rc-high: the resistors and capacitors do not track the transistors. The
  CTLE zero, the termination, the TIA feedback and the wire loads move against the device
  currents, so peaking, return loss and every delay set by a bank capacitor can move outside
  the span of the locked corners.

2. Runs
-------

Every figure comes from schematic simulation in ngspice 45 on the ASAP7 models, one run a
bench and corner with one thread. The runs were made on commit 98584d0, whose cells, bench
decks and bench scripts are those of commit 7e4e2b8. The slice, loop and aperture figures
hold for lrx_eoff and lrx_half as on that commit, and a later change to either block needs
those three benches run again.

A crossing that signoff can set was run with `signoff sim`, with one ``--at`` for each
parameter. The commands are listed below, with BENCH one of term, ctle, tap, pd, servo,
slice, loop, aperture and frontend.

.. code-block:: text

   signoff sim signoff/lifelinerx.toml BENCH --corner ss --at temp=0 -j 1 --out build/corners/BENCH-ss-cold
   signoff sim signoff/lifelinerx.toml BENCH --corner ff --at temp=105 --at vdd=0.665 -j 1 --out build/corners/BENCH-ff-hot-low
   signoff sim signoff/lifelinerx.toml BENCH --corner ss --at res_scale=0.9 --at cap_scale=0.9 -j 1 --out build/corners/BENCH-ss-rc-low
   signoff sim signoff/lifelinerx.toml BENCH --corner ff --at res_scale=1.1 --at cap_scale=1.1 -j 1 --out build/corners/BENCH-ff-rc-high

A comma in ``--at`` makes a sweep of one parameter, so ``--at res_scale=0.9,cap_scale=0.9``
does not set two. It gave a two-point sweep of res_scale, whose second point wrote
``.param res_scale=cap_scale=0.9`` into the deck without an error (servo bench, stopped
before its end). signoff cannot set res_scale on the four deck benches (term, ctle, tap and pd).
Their decks use res_scale only through the cells, and signoff stops with "the deck of bench
term never uses {res_scale}, which this row or its corners set". These benches were run at
ss-rc-low and ff-rc-high through the project's own deck runner, which builds the deck as
signoff does (the corner header of lifelinerx/corner.py, every cell, then the deck body) and
prints its figures.

.. code-block:: text

   python3 -m lifelinerx.crossed benches/BENCH.sp --corner ss-rc-low --workdir build/corners/BENCH-ss-rc-low
   python3 -m lifelinerx.crossed benches/BENCH.sp --corner ff-rc-high --workdir build/corners/BENCH-ff-rc-high

Run at ss, this route gives exactly the figures of `signoff sim` at ss for term and ctle
(return loss 13.859 dB, pad load 206.23 fF, peaking 7.396 and -0.503 dB). Its figures are
held against the limits in this document, not by signoff. The locked corners' figures come from `signoff sim` of the
same bench at tt, ss and ff on the same commit (build/corners/BENCH-tt and so on), except the
front end's, which are the results of the project's overview (LifelineRx, section 1) on the
same cells.

3. Results
----------

The table below gives every row of the nine benches at the locked corners and the crossings,
with the specification's limit or the project's own. A figure that misses its limit is marked
with an asterisk. Rows that the sign-off holds at one corner alone (pad_load at tt,
servo_pair_margin and frontend_headroom at ss) are held here at every crossing, as
`signoff sim` does when it is given a corner.

========  ============================  ======  =====  ======  ======  =======  ==========  =========  ==========
Bench     Row                           Limit   tt     ss      ff      ss-cold  ff-hot-low  ss-rc-low  ff-rc-high
========  ============================  ======  =====  ======  ======  =======  ==========  =========  ==========
term      return_loss (dB)              >= 10   14.99  13.86   15.58   13.85    15.58       15.79      13.64
term      pad_load (fF)                 <= 245  192.6  206.2   178.9   206.2    178.9       174.5      210.6
term      esd_clamp_vdd (mA)            >= 10   11.72  10.32   14.38   8.69 *   17.21       10.32      14.38
term      esd_clamp_vss (mA)            >= 10   12.67  10.21   16.38   9.30 *   17.37       10.21      16.38
ctle      ctle_peak_max (dB)            >= 5    8.54   7.40    8.90    8.36     7.65        6.84       9.75
ctle      ctle_peak_min (dB)            <= 1.5  -0.43  -0.50   -0.33   -0.55    -0.17       -0.26      -0.59
ctle      ctle_tia_current (uA)         <= 20   0.14   0.21    0.14    0.12     0.20        0.31       0.11
servo     servo_cm_error (mV)           <= 30   19.82  19.64   19.85   19.85    19.58       19.58      19.88
servo     servo_tia_current (uA)        <= 20   10.99  10.21   12.13   9.97     12.33       12.64      9.87
servo     servo_pair_margin (mV)        >= 40   151.4  121.1   160.9   160.5    107.4       119.1      161.9
frontend  frontend_linearity (%)        <= 5    3.36   2.33    3.32    1.89     2.73        2.74       2.63
frontend  frontend_headroom (mV)        >= 40   102    74.7    117     107.4    78.6        68.9       121.0
tap       tap_range (ps)                >= 3    5.50   7.49    4.38    6.80     4.97        6.60       4.90
tap       tap_codes (codes)             >= 64   64     64      64      64       64          64         64
tap       tap_monotonic (steps)         <= 0    0      0       0       0        0           0          0
pd        pd_skew_lock (cases)          <= 0    0      0       0       0        0           0          0
pd        pd_decisions (cases)          <= 0    0      0       0       0        0           0          0
slice     slice_gain (ps/V)             >= 50   77.0   128.5   49.4 *  147.8    59.2        109.3      53.5
slice     slice_linear_range (mV)       >= 100  280    300     160     220      160         300        160
slice     slice_edge_faults (launches)  <= 0    0      1 *     0       2 *      0           1 *        0
slice     slice_hold_faults (launches)  <= 0    0      1 *     0       2 *      0           1 *        0
loop      loop_weight (%)               >= 95   99.2   89.3 *  98.9    96.4     97.1        90.7 *     99.5
loop      loop_decisions (launches)     <= 0    0      0       0       0        0           0          0
loop      capture_setup (ps)            >= 14   75.9   37.7    90.7    57.1     82.2        47.2       85.6
loop      capture_hold (ps)             >= 0    30.1   52.5    8.19    54.7     19.5        44.9       15.5
========  ============================  ======  =====  ======  ======  =======  ==========  =========  ==========

The aperture bench has no row. Its figures (half A, p and n paths) are given below for
comparison with the locked corners.

==========  =============  ============  =============  =============  ============  =============
Corner      Centre p (ps)  Width p (ps)  Gain p (ps/V)  Centre n (ps)  Width n (ps)  Gain n (ps/V)
==========  =============  ============  =============  =============  ============  =============
tt          35.98          11.46         49.1           37.56          14.72         109.6
ss          41.33          16.27         82.8           44.76          20.85         176.5
ff          36.36          7.93          29.3           34.52          10.78         70.1
ss-cold     41.94          16.50         101.9          43.78          21.96         213.4
ff-hot-low  36.17          9.84          35.5           36.54          13.02         86.1
ss-rc-low   42.35          14.84         69.1           44.32          18.75         151.3
ff-rc-high  35.97          8.97          32.9           34.86          11.97         77.1
==========  =============  ============  =============  =============  ============  =============

4. Failures
-----------

Every failure at a crossing is listed as an open item of the project, and the design notes
(LifelineRx design notes, section 8) give each one in full.

The failures are listed below with their likely cause.

- term at ss-cold: esd_clamp_vdd and esd_clamp_vss gave 8.69 and 9.30 mA against the
  project's own 10 mA. The gate-off clamps conduct close to their threshold with the pad 0.4 V
  beyond the rail, the threshold rises at 0 C, and the clamps were sized at ss and 105 C.
  The clamps are now sized at ss and 0 C (1950 PMOS and 1420 NMOS fins a pad, from 1600 and
  1250). `signoff sim signoff/lifelinerx.toml term --corner ss --at temp=0` then gives 10.59
  and 10.57 mA with return loss 13.64 dB and a pad load of 211.7 fF, and the locked corners
  give 14.74, 13.65 and 15.32 dB of return loss and 198.4, 211.7 and 185.2 fF (tt, ss, ff).
  The table above holds the figures before the change.
- slice at ss-cold: slice_edge_faults and slice_hold_faults were 2 launches of 162, both at
  vrx = -700 mV with error code 255, where ss lost one of them. The starved stages work nearer
  their threshold at 0 C (147.8 against 128.5 ps/V at ss), so the slowest error edge arrived
  later still. With the error stage of LifelineRx design notes, note 2.14, `signoff sim
  signoff/lifelinerx.toml slice --corner ss --at temp=0` loses no edge in 222 launches
  (146.7 ps/V, 220 mV of linear range).
- slice at ss-rc-low: 1 launch, the one that ss lost. With the same error stage, `signoff sim
  signoff/lifelinerx.toml slice --corner ss --at res_scale=0.9 --at cap_scale=0.9` loses no
  edge in 222 launches (108.5 ps/V, 300 mV).
- loop at ss-rc-low: loop_weight is 90.7 % for a current bit of 1, against 89.3 % at ss. This
  is the listed late tap-1 loop of the slow corner, and lower passives gain 1.4 points of it
  (crossed-ss-rc-low-loop_weight).

No row fails at ff-hot-low or ff-rc-high. The slice gain, which misses its limit at ff
(49.4 ps/V), meets it at both fast crossings (59.2 and 53.5 ps/V), so the fast corner stays
its worst case. The smallest hold slack at capture is also at ff (8.19 ps).

The rows below meet their limit at every crossing, but their worst figure lies at a crossing
rather than at a locked corner.

======================  ======  ==============  ==================
Row                     Limit   Worst locked    Worst crossing
======================  ======  ==============  ==================
return_loss (dB)        >= 10   13.86 (ss)      13.64 (ff-rc-high)
ctle_peak_max (dB)      >= 5    7.40 (ss)       6.84 (ss-rc-low)
ctle_peak_min (dB)      <= 1.5  -0.33 (ff)      -0.17 (ff-hot-low)
ctle_tia_current (uA)   <= 20   0.21 (ss)       0.31 (ss-rc-low)
servo_tia_current (uA)  <= 20   12.13 (ff)      12.64 (ss-rc-low)
servo_pair_margin (mV)  >= 40   121.1 (ss)      107.4 (ff-hot-low)
frontend_headroom (mV)  >= 40   74.7 (ss)       68.9 (ss-rc-low)
======================  ======  ==============  ==================

5. CPU time
-----------

The runs took 4752 CPU seconds at the crossings and 2112 CPU seconds at the locked corners,
including the two runs that compare the deck runner with signoff at ss. The table below gives
the CPU time of each bench, summed over its runs. At most two of these runs went at once,
beside other simulations on the machine, so the times compare benches only.

=========  ===================  ===================
Bench      Crossings (CPU s)    Locked (CPU s)
=========  ===================  ===================
term       71                   92
ctle       64                   80
servo      110                  96
frontend   1964                 not run
tap        246                  180
pd         14                   12
slice      1005                 701
loop       778                  596
aperture   500                  357
=========  ===================  ===================

A single front-end run took 481 to 506 CPU seconds, the longest of any bench.

6. Runs on the 19-fin trim
--------------------------

The trim (lrx_trim recharged from vdd through a local buffer, a 19-fin delay stage and a balance
stage at the complement code), the PD's load in lrx_half (tap 2 on its own inverter copies of
the decision) and the deserialiser's drivers changed after the runs above, and the pd, slice and
loop benches now judge the slice as the lane loads and drives it. The pd, trim, flop, slice, loop
and aperture benches were therefore run once more at the four crossings on 2026-12-22, on the
cells of commit 6155436 (the pd and flop benches on the same lrx_pd, lrx_tap and lrx_deser cells
in their own branch), with one thread a run. The command benches took the crossing from the
environment, as signoff sets it:

.. code-block:: text

   SIGNOFF_CORNER=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=0 SIGNOFF_RES_SCALE=1.1 SIGNOFF_CAP_SCALE=1.1 \
       python3 -m lifelinerx.BENCH --workdir build/x19_BENCH_ss-cold

and the pd deck ran through `python3 -m lifelinerx.crossed benches/pd.sp --corner NAME`. The
term, CTLE, servo, front-end and tap cells did not change, so sections 3 and 4 stand for them.
The lane and the model bench have still not been run at a crossing.

The table below gives the rows of these benches at the locked corners (the sign-off's benches on
the same cells) and at the crossings. A figure that misses its limit is marked with an asterisk.
The trim's reach is held against the row of the process's locked corner (182, 186 and 199 mV at
tt, ss and ff, 5 sigma of the offset at vrx that the offset bench measured with the former trim
stage).

========  ===============================  ======  =====  ======  ======  =======  ==========  =========  ==========
Bench     Row                              Limit   tt     ss      ff      ss-cold  ff-hot-low  ss-rc-low  ff-rc-high
========  ===============================  ======  =====  ======  ======  =======  ==========  =========  ==========
pd        pd_skew_lock, pd_decisions       <= 0    0, 0   0, 0    0, 0    0, 0     0, 0        0, 0        0, 0
pd        time to decide 0.2 ps (ps)       (30)    34.2   48.5    27.2    41.5     33.7        45.7       28.4
trim      trim_range (mV)                  >= row  220    196     240     143.8 *  241.3       204.6      277.3
trim      trim_step (mV)                   <= 1.9  1.83   1.67    2.23 *  1.26     2.16 *      1.76       2.44 *
trim      trim_monotonic (steps)           <= 0    0      0       0       0        0           0          0
flop      flop_setup (ps)                  <= 14   9.2    11.8    6.8     13.91    7.15        10.52      7.85
flop      flop_hold (ps)                   <= 3    2.2    2.5     1.7     2.37     1.30        2.39       1.75
slice     slice_gain (ps/V)                >= 50   50.3   65.5    29.6 *  89.5     40.6 *      58.9       36.1 *
slice     slice_linear_range (mV)          >= 100  120    100     20 *    120      120         100        100
slice     slice_edge_faults, hold_faults   <= 0    0, 0   0, 0    0, 0    0, 0     0, 0        0, 0        0, 0
loop      loop_weight (%)                  >= 95   100.5  88.8 *  100.2   97.4     98.1        91.3 *     100.8
loop      tap2_weight (%)                  >= 95   100.8  99.7    98.2    102.6    97.9        99.7       99.5
loop      loop_decisions (launches)        <= 0    0      8 *     0       2 *      0           8 *        0
loop      capture_setup (ps)               >= 0    64.9   34.3    86.7    44.1     68.9        42.8       82.6
loop      capture_hold (ps)                >= 0    22.9   48.9    0.97    35.9     15.1        39.1       7.04
========  ===============================  ======  =====  ======  ======  =======  ==========  =========  ==========

The slice gain and linear range are the worst of the vrx common mode at -30, 0 and +30 mV about
the trip point, and the loop's weight takes the previous decision both strong and 2 ps from the
data PD's decision point, with the trims and error codes at 0, 128 and 255.

The aperture bench (half A, p and n paths) gave the figures below, at the locked corners
(`python3 -m lifelinerx.characterise` at tt, ss and ff on the same cells) and at the crossings.
It has no row.

==========  =============  ============  =============  =============  ============  =============
Corner      Centre p (ps)  Width p (ps)  Gain p (ps/V)  Centre n (ps)  Width n (ps)  Gain n (ps/V)
==========  =============  ============  =============  =============  ============  =============
tt          37.12          13.35         37.56          37.80          14.04         100.62
ss          40.24          15.96         64.94          44.13          21.29         146.42
ff          40.93          26.41         34.10          37.30          12.46         64.48
ss-cold     42.37          16.54         79.97          45.43          21.77         192.66
ff-hot-low  42.77          14.81         38.50          40.82          14.02         82.24
ss-rc-low   43.58          14.62         54.19          44.05          19.55         131.15
ff-rc-high  41.22          14.26         33.51          38.15          13.84         76.81
==========  =============  ============  =============  =============  ============  =============

The failures at the crossings on these cells are listed below.

- trim at ss-cold: the reach is 143.8 mV, against the 186 mV of the slow corner's row (196 mV
  at ss). The cold slow stage is slower (slice gain 127.9 ps/V in the trim bench against
  100.5 ps/V at ss), so each trim code's delay, referred to vrx through that gain, is smaller,
  and 143.8 mV is 5.0 sigma of the offset at vrx that the offset bench measures at ss with this
  trim (28.7 mV), but not 5 sigma of the former stage's 37.1 mV. The offset bench has not run
  at ss-cold, so the residual there is not known (crossed-ss-cold-trim_range).
- trim_step at ff-hot-low and ff-rc-high: 2.16 and 2.44 mV, beside the 2.23 mV at ff that
  stands in signoff/pending as trim_step; the fast corners' larger step comes from their lower
  slice gain, as at ff.
- slice_gain at ff-hot-low and ff-rc-high: 40.6 and 36.1 ps/V, above the 29.6 ps/V at ff that
  stands in signoff/pending as slice_gain, so ff stays the worst case; the linear range meets
  its limit at every crossing (100 mV or more), where ff gives 20 mV.
- loop at ss-cold and ss-rc-low: 2 and 8 error decisions lost with the trim and error codes at
  opposite extremes, as the 8 at ss (loop_decisions), and loop_weight 91.3 % at ss-rc-low
  against 88.8 % at ss (crossed-ss-rc-low-loop_weight). At ss-cold the cold stages weigh tap 1
  at 97.4 %, inside the limit.

The earlier failures of section 4 stand as follows: the ESD clamps at ss-cold are mended
(resized at ss and 0 C); the slice's lost error edges at ss-cold and ss-rc-low are mended by the
error stage of design notes 2.14 and stay at 0 on these cells at every crossing; loop_weight at
ss-rc-low stays listed.
