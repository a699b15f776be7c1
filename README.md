# LifelineRx

LifelineRx is the receive half of a 12 Gb/s NRZ lane for accelerator-to-accelerator links, on
the ASAP7 predictive FinFET kit at 0.7 V. It contains an AC-coupled 50 ohm termination behind a
150 fF pad, a switched-degeneration CTLE with a common-mode servo, an inverter TIA with
common-mode loads and a 2-tap half-rate time-based DFE, in which the received voltage modulates
the delay of a clock edge and a zero-offset phase detector takes the decision, followed by a 1:8
deserialiser. Every block is a hand-written transistor netlist (pre-layout). A 3-bit gain step
ahead of the CTLE pair keeps the chain from the pad to the slice linear. At each corner the lane
bench characterises the blocks, builds a statistical model from them, trains the SystemVerilog
logic on that model in Icarus, and then runs the whole transistor receiver on both channels with
the codes that the logic found and the clock phase of the model's eye centre.

The datasheet, doc/datasheet.md, holds the pins, registers, operating conditions and every row at
every corner from the last sign-off run (`make datasheet`).

```
 pad_p/n --> lrx_term --> lrx_ctle --> lrx_tia --> vrx_p/n --+--> half A (ck0)   --+
  150 fF     50 ohm      16 codes     inverter               |                    +--> lrx_deser --> dq[7:0], eq[7:0], clk_1g5 --> rtl/ 1:4, training
  ESD        tapped, 8   R tails      shunt R                +--> half B (ck180) --+     1:4 per half
             gain codes               CM loads, servo
                                                                   ^
 ck0_in, ck180_in (6 GHz) --> lrx_clkbuf --> ck0, ck180 -----------+

 one half:  ck --> lrx_vcdl --dfe--> lrx_trim (fixed) --> lrx_tap (w1, other half's d) --+--> lrx_pd data a
                            \                                                           +--> lrx_eoff (err) --> lrx_pd error a
                             --ref--> lrx_tap (w2, own d_b) --> lrx_trim (trim) --------+--> lrx_pd data b
                                                                                        +--> lrx_eoff (255 - err) --> lrx_pd error b
```

On a fresh machine with ngspice 45, the ASAP7 kit under `$PDK_ROOT` and the `signoff` command,
`make setup lane` runs the lane on the default channel and `make setup test` runs the tests and
the sign-off (section 2).

## 1. Results

The table below holds the figures of the runs named under it, on the design of 2026-12-22; the loop rows of the project table come from the clean-clone run on commit e336409.
Transistor figures come from schematic simulation of the netlists in ngspice 45 with the ASAP7
BSIM-CMG models. Model figures come from the statistical model that the lane builds from block
simulations at the same corner, with the noise, jitter and baseline wander that doc/model.rst
states. The lane figures are for 254 counted PRBS7 bits on each channel, which prove no low
error rate.

| Row | Limit | tt | ss | ff | Source | 2x wire, tt / ss / ff |
|---|---|---|---|---|---| --- |
| prbs7_long_tt, prbs7_long: PRBS7 errors, long channel with aggressors | 0 | 0 of 254 | 0 of 254 | 0 of 254 | transistors, RTL codes | 0 / none / 0 |
| prbs7_bits: bits compared after settling | at least 127 | 254 | 254 | 254 | transistors | 254 / none / 254 |
| pd_margin_ss: minimum PD time difference, long channel (ps) | at least 2 at ss | 8.98 | 12.98 | 8.03 | transistors | 9.13 / none / 7.88 |
| energy (pJ/bit) | at most 1.0 at tt | 0.248 | 0.204 | 0.336 | transistors | 0.276 / none / 0.365 |
| model_agreement: model against transistors on the minimum PD margin (%) | at most 20 | 4.48 | 1.62 | 8.41 | lane against model | 3.56 / none / 4.01 |
| ctle_peak_max, ctle_peak_min: peaking at 6 GHz over DC, from the CTLE input to vrx, TIA included (dB) | at least 5, at most 1.5 | 8.45, -0.49 | 7.24, -0.64 | 8.83, -0.37 | transistors | 8.44, -0.34 / 7.15, -0.50 / 8.85, -0.26 |
| return_loss (dB) | at least 10 | 14.74 | 13.65 | 15.32 | transistors | 14.56 / 13.48 / 15.16 |
| tap_range (ps), 64 monotonic codes | at least 3 | 5.50 | 7.49 | 4.38 | transistors | 7.93 / 11.03 / 6.09; at 0.5x 4.30 / 5.71 / 3.52 |
| eye_long, eye_short (UI at 1e-12) | at least 0.25, 0.40 | 0.678, 0.824 | 0.714, 0.844 | 0.661, 0.805 | model | 0.687, 0.824 / none / 0.671, 0.812 |
| eye_long_4aggr (UI, stretch) | at least 0.20 | 0.661 | 0.694 | 0.647 | model | 0.671 / none / 0.655 |
| prbs7_16g: PRBS7 errors at 16 Gb/s, long channel with aggressors (stretch) | 0 at tt | 0 of 254 (minimum PD time difference 5.99 ps) | not run | not run | transistors, RTL codes trained at 16 Gb/s | not run |
| area_estimate (um2, reported) | | 5471 | | | model | 5471 |
| offset_residual: input-referred offset after trim, worst of 24 halves, lowest gain code (mV) | at most 12 | 7.92 | 5.33 | 11.20 | transistors, offset bench, 12 fixed seeds | 9.01 / 845.7 / 12.91 |
| the same at the highest gain code (mV, reported) | | 2.36 | 1.59 | 3.33 | transistors, offset bench | 2.68 / 251.5 / 3.84 |
| offset_untrimmed: input-referred offset before trim, worst seed (mV, reported) | | 219.9 | 287.3 | 252.2 | transistors, offset bench | 216.0 / 392.1 / 245.6 |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | RTL on the typical model | not rerun (no corner) |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast: worst slack of the routed logic, 5 % derate (ns) | at least 0 | 0.048, 0.057, 0.134, 0.018 | | | routed logic, slow and fast Liberty | not rerun (no corner) |
| flow_route: detailed-route violations | 0 | 0 | | | routed logic | not rerun (no corner) |
| logic cells, area (um2), flip-flops (reported) | | 10974, 1518, 1282 | | | routed logic | |

The project rows of the lane are listed below for both channels (long, short).

| Project row | Limit | tt | ss | ff | 2x wire, tt / ss / ff |
|---|---|---|---|---| --- |
| RTL training reaches DONE with every check passed | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 / none / 1, 1 |
| trained codes CTLE / gain / tap 1 / tap 2, long channel | | 15 / 3 / 52 / 20 | 15 / 5 / 63 / 21 | 15 / 4 / 45 / 23 | 15 / 3 / 49 / 23; none; 15 / 4 / 43 / 26 |
| trained codes CTLE / gain / tap 1 / tap 2, short channel | | 12 / 0 / 0 / 18 | 15 / 1 / 10 / 9 | 15 / 0 / 0 / 21 | 11 / 0 / 5 / 23; none; 15 / 0 / 1 / 23 |
| prbs7_short: PRBS7 errors, short channel | 0 | 0 of 254 | 0 of 254 | 0 of 254 | 0 / none / 0 |
| minimum PD time difference, short channel (ps) | at least 2 at ss | 11.52 | 15.02 | 7.90 | 11.56 / none / 8.45 |
| model_agreement_short (%) | at most 20 | 0.24 | 3.03 | 1.35 | 0.48 / none / 1.44 |
| lane_residual: per-bit rms of model less transistors (ps) | at most 0.6 | 0.32, 0.23 | 0.91, 0.64, open | 0.49, 0.47 | 0.38, 0.27 / none / 0.29, 0.25 |
| lane_cm: vrx common mode at the sampling instants, rms (mV) | at most 3 | 2.09, 2.40 | 1.83, 2.01 | 1.70, 1.94 | 2.14, 2.37 / none / 1.76, 1.95 |
| vrx common mode at the sampling instants, peak (mV, reported) | | 4.99, 6.00 | 4.40, 5.07 | 3.96, 4.65 | 5.07, 5.75 / none / 4.08, 4.72 |
| offset, cursor, h-1, h1 and h2 fitted on model and transistors (% of cursor) | at most 10 | 1.9, 0.9 | 3.3, 2.5 | 5.3, 3.3 | 2.4, 1.1 / none / 2.4, 1.9 |
| largest sampled vrx over the slice's linear limit | at most 1 | 0.84, 0.87 | 0.89, 0.80 | 0.91, 0.85 | 0.84, 0.88 / none / 0.78, 0.86 |
| captured error bits against their error PD (bits) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 / none / 0, 0 |
| dq and eq replayed into the RTL gearbox and PRBS7 checker (failed checks) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 / none / 0, 0 |

The project rows of the blocks are listed below at the same corners.

| Project row | Limit | tt | ss | ff | 2x wire, tt / ss / ff |
|---|---|---|---|---| --- |
| frontend_linearity: h0..h2 at full swing against 5 % swing scaled (%) | at most 5 | 2.23 | 2.25 | 3.25 | 2.36 / 2.33 / 2.81 |
| frontend_headroom: smallest Vds - Vdsat of a pair or tail (mV) | at least 40 at ss | 114 | 78.4 | 124 | 114 / 77.3 / 124 |
| common-mode gain from the pad to vrx at 1 GHz, CTLE 15 and gain 3 (reported; differential 0.709 at tt) | | 0.967 | 0.888 | 0.753 | 0.976 / 0.898 / 0.759 |
| servo_cm_error: vrx CM under +-20 mV on any servo device (mV) | at most 30 | 18.9 | 18.0 | 18.4 | 18.9 / 18.0 / 18.4 |
| servo_tia_current: DC into a TIA input under the same offsets (uA) | at most 20 | 17.75 | 17.51 | 19.46 | 17.75 / 17.51 / 19.46 |
| tia_cm_loop_margin, servo_loop_margin: phase margin (degrees) | at least 45 | 123.9, 97.3 | 130.1, 102.0 | 118.1, 98.6 | 123.9, 97.3 / 130.1, 102.0 / 118.1, 98.6 |
| slice_gain: worst of the vrx common mode at -30, 0 and +30 mV about the trip point (ps/V) | at least 50 | 50.3 | 65.5 | 29.6, open | 50.1 / 78.1 / 31.2 |
| slice_linear_range: worst of the same three (mV a side) | at least 100 | 120 | 100 | 20, open | 100 / 20 / 60 |
| slice_edge_faults, slice_hold_faults, trims and error codes at 0, 128 and 255 (launches) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 / 13, 13 / 0, 0 |
| trim_range_tt, _ss, _ff: data trim's reach from mid code, referred to vrx (mV) | at least 182, 186, 199 | 220 | 196 | 240 | 303 / 246 / 340; at 0.5x 164 / 150 / 188 |
| trim_step: largest step, referred to vrx (mV) | at most 1.9 | 1.83 | 1.67 | 2.23, open | 3.01 / 8.57 / 2.96; at 0.5x 1.52 / 1.37 / 1.98 |
| trim_monotonic (non-monotonic steps) | 0 | 0 | 0 | 0 | 0 / 1 / 0 |
| loop_weight: tap 1 applied against static, previous decision strong at trims 0, 128 and 255 or 2 ps from the decision point at trim 128 (%) | at least 95 | 99.5 | 75.9, open | 99.9 | 98.0 / none / 100.9 |
| tap2_weight: tap 2 at its rail codes with its decision live (%) | at least 95 | 100.8 | 99.7 | 98.2 | 101.8 / none / 101.2 |
| loop_decisions: decisions lost with trims and error codes at 0, 128 and 255 (launches) | 0 | 0 | 8, open | 0 | 8 / none / 0 |
| capture_setup, capture_hold: deserialiser's slack after the flip-flop's own setup and hold (ps) | at least 0 | 63.3, 21.0 | 32.1, 48.9 | 81.5, -0.73, open | 48.0, 51.7 / none / 71.0, 20.9 |
| flop_setup, flop_hold: the flip-flop's own times under its load (ps) | at most 14, at most 3 | 9.2, 2.2 | 11.8, 2.5 | 6.8, 1.7 | 14.9, 2.7 / 20.0, 4.3 / 10.1, 2.1 |
| PD time to decide a 0.2 ps lead under lrx_half's load (ps, reported; plan 30) | | 34.2 | 48.5 | 27.2 | 43.1 / 393.4 / 33.1 |
| ramp_spare_low, ramp_spare_high: bank codes to spare about the lock of the ramp replica lrx_ramp, whose code is 24, 5 and 60 (codes) | at least 1 | 23, 39 | 4, 58 | 59, 3 | not run / -1, 63 / not run; at 0.5x ff 61, 1 |
| model_peak_long, model_peak_short: largest sample over linear range | at most 1 | 0.97, 0.90 | 0.96, 0.98 | 0.99, 0.92 | 0.97, 0.90 / none / 0.995, 0.92 |
| model_dlev_long, model_dlev_short: error offset above the data level (ps) | at least 0 | 26.0, 24.6 | 29.4, 23.0 | 20.6, 20.2 | 38.1, 36.2 / none / 29.6, 28.9 |

The ramp rows come from `signoff sim signoff/lifelinerx.toml ramp --corner X` on the present cells
(at ss with 2x wire and at ff with 0.5x wire as well). The replica is not yet connected to the
slice: lrx_vcdl carries no bank, so slice_gain is read at its fixed capacitor (design notes
2.27 and 2.29).

The lane rows (errors, bits, PD time differences, energy, model agreement, codes and residuals)
and the model's eyes, peaks and data levels come from the sign-off of a clean-clone `bash .ci/run`
on commit 91b34b3, with the channel-dependent training start. The other lane project rows (vrx
common mode, fitted terms, peak ratio, captured error bits, replay) are those of the lanes
before it, whose training began at the fixed start. The offset figures come from
`python3 -m lifelinerx.offset` (the sign-off's offset bench), and the slice, loop, trim, model
and pd figures from `signoff sim` of their benches, all on the cells of commit 6155436 (the
19-fin trim; later commits change comments and documents only), and the logic figures from
`python3 -m lifelinerx.logic_bench --model benches/model_tt.json` on the model regenerated from
those cells. The front-end, term, CTLE, servo and tap rows come from `signoff sim` of their
benches on cells that have not changed since (design notes 1.18 and 2.14). The flip-flop and PD
figures come from the flop and pd benches, whose cells are those of commit 6155436 too.

The flow rows come from the flow bench (`make flow-figures`, python3 -m lifelinerx.flow) on
the logic of commit dfc7948, with the channel-dependent start and the eye-scan counters (27.1
minutes of wall time and 50 CPU minutes on two threads beside other runs), timed in OpenROAD
with one Liberty corner loaded at a time (slow: SS at 0.63 V and 100 C, fast: FF at 0.77 V and
25 C), the extracted parasitics and flow/lrx_logic.sdc. The tt column holds them because the
flow reads no transistor corner. The cell count and area leave out fillers, decaps and tap
cells, and the constraints are listed in design notes, section 10. All five flow rows are met;
the logic before these additions gave 8983 cells, 1255 um2 and 1090 flip-flops on commit
de656c1.

The 2x column gives each row with every estimated wire load doubled, from `make wireload2x`
(doc/wireload2x.rst, runs of `python3 -m lifelinerx.wireload` on commit 26e656c, 225 CPU minutes),
with the lanes trained again at 2x. The lanes at tt and ff hold every row at 2x. At ss the slice
loses edges at its extreme codes, so the lane, the model bench and the loop bench stop there
and their rows read none; the flip-flop, the PD, the trim step and the offset residual also miss
at 2x, and the trim's reach misses at 0.5x. Each finding is in design notes, section 9, and
in signoff/pending. The sign-off's wireload2x bench runs the long-channel lane at ss at 2x.

The prbs7_16g row comes from the lane16 bench, `signoff sim signoff/lifelinerx.toml lane16
--corner tt` on the merge of the rate setting with the channel-dependent start (commit c122288):
the blocks characterised on 8 GHz clocks, the model and the RTL's training at 16 Gb/s from the
table start (estimate 137, entry 3), and the long channel's deck with the trained codes (CTLE
15, gain 3, tap 1 at its rail 63, tap 2 26). model_agreement is 2.09 % and the per-bit
residual 0.43 ps, and the bench took 827 CPU seconds and 12.7 minutes of wall time (design
notes 4.11). It runs at tt only, as the row asks.

The offset bench runs 12 fixed mismatch seeds (24 halves), finds each half's trim by its own
search from the front end's DC offset, and reads every code after holding it three launches.
The offset at vrx moves by less than 0.1 mV between CTLE codes 0 and 15 and between gain codes
0 and 7 at every corner, so the logic calibrates each half once, at the start setting. Sigma of
the untrimmed offset at vrx is 29.3, 28.7 and 33.1 mV (tt, ss, ff), and the 19-fin trim reaches
more than 5 sigma of it on both sides of mid code. Each offset bench took 1389, 1351 and 1748 CPU
seconds at tt, ss and ff in the sign-off of the clean-clone run on commit 91b34b3.

The missed rows are listed in signoff/pending with their reasons: slice_gain, slice_linear_range
and trim_step at ff, loop_weight and loop_decisions at ss, capture_hold at ff (the loop bench
now runs tap 1 at trims 0 and 255 as well), lane_residual at ss, and the two rows of the
wireload2x bench (the 2x lane at ss stops while characterising, on the tap-1 loop weight). Tap 1 trains to
its rail at ss on the long channel, and the short channel trains to the CTLE code that the
linear limit allows, with tap 1 at its lower rail at tt and ff (design notes 5.4).

Each lane bench of that run took 1289 to 1383 CPU seconds (both channels' decks, the block runs
and two RTL trainings). The clean-clone run of `bash .ci/run` on commit e336409, with the offset,
wireload2x, flow and lane16 benches in the sign-off, passed (SIGNOFF OPEN, 65 of 75
specification items met and every failure listed in signoff/pending, the four planted faults
caught) in 55.4 minutes of wall time and 310 CPU minutes on an eight-core machine: pytest 5.7
minutes (811 passed, 1 listed miss), the benches 43 and the faults 6. The PD time
difference of every counted bit, with the model's for the same bits, is plotted in
doc/lane_pd_dt.png and doc/lane_pd_dt_short.png, the codes over the training in
doc/lane_training.png, and the loss and crosstalk of both channels in doc/channel_loss.png. The
block benches were also run once outside the sign-off at four crossed corners (LifelineRx
crossed corners).


## 2. Getting started

A fresh machine needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, Icarus
Verilog and the `signoff` command. The two commands below install the Python packages and then
run the lane at the typical corner, or the tests and the sign-off.

| Command | What it does |
|---|---|
| `make setup lane` | the lane at tt: blocks, model, RTL training and both channels' transistor decks, 1326 CPU seconds at tt in the sign-off of the clean-clone run on commit 91b34b3, figures and plots in `build/lane_tt/` |
| `make setup test` | pytest, then `signoff run signoff/lifelinerx.toml` at every corner |

`signoff` is a tool that the project needs. It runs every bench at the corners of the
specification and judges each figure. Its last line is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending.

Other targets are listed below.

| Target | What it does |
|---|---|
| `make lane CORNER=ss` | the lane at another corner |
| `python3 -m lifelinerx.lane --rate 16 --channel long` | the lane16 bench by hand: the long-channel lane at 16 Gb/s on 8 GHz clocks, characterised, modelled and trained at that rate (about 14 CPU minutes at tt) |
| `make model-params` | characterises the blocks at tt and writes the typical model, benches/model_tt.json, that the logic bench trains on |
| `make logic` | the logic bench: the RTL in Icarus with cocotb trained on the typical model, both channels from the table and the fixed start, and its reset test |
| `make adapt` | characterises the blocks at tt, ss and ff and trains the RTL on each corner's model, both channels, from the fixed start (CTLE 7, gain 7) and from the channel-dependent start; writes doc/training.rst (words to lock) and doc/training.png (codes and dLev against words); 14 minutes of wall time and 25 CPU minutes on the logic of commit dfc7948 (`--reuse-models` takes each corner's model from an earlier run whose inputs hash matches, 2 minutes) |
| `make offset` | the offset bench of the sign-off: 12 fixed mismatch seeds, the front ends' offsets at DC, each half's trim searched from its DC offset with every code held three launches (1389, 1351 and 1748 CPU seconds at tt, ss and ff in the sign-off of the clean-clone run on commit 91b34b3) |
| `make offset-errors` | the offset bench with the error windows and the check of error against data decisions at dLev 0 (not in the sign-off; about 30 CPU minutes more a corner) |
| `make eyescan` | characterises the blocks at tt, trains the RTL on that model, and sweeps the error offset of both halves through the logic's override registers, counting error against data disagreements with its eye-scan counters: on the model at eight codes a side, and on four transistor decks of the long channel with their captured decisions replayed into the logic; writes doc/eyescan.rst and doc/bathtub.png with the model's statistical bathtub to 1e-12 (opening 11.27 ps at tt); 23 minutes of wall time and 49 CPU minutes on commit 94de110 |
| `make datasheet` | writes doc/datasheet.md from the last sign-off report (build/signoff/lifelinerx/report.json, or DATASHEET_REPORT) with the pins and register map read from the sources, the corners, every row at every corner, power and area, the wire-load study, the plots and every open item |
| `make channels` | computes both channels with scikit-rf, writes spice/channels/ and doc/channel_loss.png |
| `make plots` | doc/lane_pd_dt.png, doc/lane_pd_dt_short.png and doc/lane_training.png from the last `make lane` at tt |
| `make wireload2x` | every bench of the sign-off at every corner of its rows with wire_scale = 2, and the tap and trim benches at 0.5, 45 runs of `signoff sim` on up to 6 cores (225 CPU minutes on commit 26e656c); writes doc/wireload2x.rst and doc/wireload2x.png against the 1x figures of a sign-off run (WIRELOAD_BASELINE, by default the last `make signoff`) |
| `make flow` | the logic's OpenROAD flow on ASAP7 from flow/config.mk, run out of tree in build/flow by the stock flow of `$FLOW_HOME` on two threads (`make flow-figures` runs the sign-off's flow bench, which repeats the flow in build/flow_bench and reads slack at the slow and fast corners) |
| `make budget` | the lane on the long channel at tt and ss with every block on its own supply meter, and the slice, trim and loop benches at ss; writes doc/budget.rst, the energy of each block and the slow corner's margin chain against the plan's budgets (43 CPU minutes and 25 minutes of wall time on commit 6a02b83, at most three processes at once) |

## 3. Source tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, lrx_half and lrx_rx above them, and the generated channels |
| benches/ | ngspice decks of the block benches and the typical model |
| rtl/, tb/ | the training logic in SystemVerilog, and its cocotb benches |
| flow/ | the logic's OpenROAD flow settings, timing constraints and flow hooks |
| lifelinerx/ | corners, channels, PRBS and measurements, the ngspice runner, block benches, the model and the lane |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| faults/ | the planted faults that the sign-off applies to a copy |
| doc/ | review table, design notes, the budget report, the logic's interface rules and plots |
