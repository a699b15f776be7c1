# LifelineRx

LifelineRx is the receive half of a 12 Gb/s NRZ lane for accelerator-to-accelerator links, on
the ASAP7 predictive FinFET kit at 0.7 V. It contains an AC-coupled 50 ohm termination behind a
150 fF pad, a switched-degeneration CTLE with a common-mode servo, an inverter TIA and a 2-tap
half-rate time-based DFE, in which the received voltage modulates the delay of a clock edge and
a zero-offset phase detector takes the decision, followed by a 1:8 deserialiser. Every block
is a hand-written transistor netlist (pre-layout). A 3-bit gain step ahead of the CTLE pair keeps
the chain from the pad to the slice linear. At each corner the lane bench characterises the
blocks, builds a statistical model from them, trains the SystemVerilog logic on that model in
Icarus, and then runs the whole transistor receiver on both channels with the codes that the
logic found and the clock phase of the model's eye centre.

```
 pad_p/n --> lrx_term --> lrx_ctle --> lrx_tia --> vrx_p/n --+--> half A (ck0)   --+
  150 fF     50 ohm      16 codes     inverter               |                    +--> lrx_deser --> dq[7:0], eq[7:0], clk_1g5 --> rtl/ 1:4, training
  ESD        tapped, 8   R tails      shunt R                +--> half B (ck180) --+     1:4 per half
             gain codes               CM servo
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

The table below holds the figures of the runs named under it, on the design of 2026-12-21.
Transistor figures come from schematic simulation of the netlists in ngspice 45 with the ASAP7
BSIM-CMG models. Model figures come from the statistical model that the lane builds from block
simulations at the same corner, with the noise, jitter and baseline wander that doc/model.rst
states. The lane figures are for 254 counted PRBS7 bits on each channel, which prove no low
error rate.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| prbs7_long_tt, prbs7_long: PRBS7 errors, long channel with aggressors | 0 | 0 of 254 | 0 of 254 | 0 of 254 | transistors, RTL codes |
| prbs7_bits: bits compared after settling | at least 127 | 254 | 254 | 254 | transistors |
| pd_margin_ss: minimum PD time difference, long channel (ps) | at least 2 at ss | 8.80 | 11.12 | 7.23 | transistors |
| energy (pJ/bit) | at most 1.0 at tt | 0.215 | 0.173 | 0.285 | transistors |
| model_agreement: model against transistors on the minimum PD margin (%) | at most 20 | 40.4 | 18.7 | 38.8 | lane against model, open |
| ctle_peak_max, ctle_peak_min (dB) | at least 5, at most 1.5 | 8.54, -0.43 | 7.40, -0.50 | 8.90, -0.33 | transistors |
| return_loss (dB) | at least 10 | 14.74 | 13.65 | 15.32 | transistors |
| tap_range (ps), 64 monotonic codes | at least 3 | 5.50 | 7.49 | 4.38 | transistors |
| eye_long, eye_short (UI at 1e-12) | at least 0.25, 0.40 | 0.706, 0.847 | 0.721, 0.836 | 0.697, 0.821 | model |
| eye_long_4aggr (UI, stretch) | at least 0.20 | 0.701 | 0.716 | 0.694 | model |
| area_estimate (um2, reported) | | 5447 | | | model |
| offset_residual (mV), 12 fixed seeds | at most 12 | 30.9, open | 173.9, open | 11.7 | transistors, offset bench outside the sign-off |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | RTL on the typical model |
| flow rows | | not built | | | |

The project rows of the lane are listed below for both channels (long, short).

| Project row | Limit | tt | ss | ff |
|---|---|---|---|---|
| RTL training reaches DONE with every check passed | 1 | 1, 1 | 1, 1 | 1, 1 |
| trained codes CTLE / gain / tap 1 / tap 2, long channel | | 15 / 3 / 61 / 19 | 15 / 3 / 63 / 20 | 15 / 4 / 51 / 21 |
| trained codes CTLE / gain / tap 1 / tap 2, short channel | | 0 / 1 / 54 / 35 | 15 / 0 / 11 / 6 | 0 / 2 / 54 / 36 |
| prbs7_short: PRBS7 errors, short channel | 0 | 0 of 254 | 0 of 254 | 0 of 254 |
| minimum PD time difference, short channel (ps) | at least 2 at ss | 6.25 | 14.71 | 4.80 |
| model_agreement_short (%) | at most 20 | 34.1 | 24.4 | 29.9 |
| offset, cursor, h-1, h1, h2 fitted on model and transistors (% of cursor) | at most 10 | 6.1, 3.2 | 4.1, 5.3 | 5.8, 2.5 |
| largest sampled vrx over the slice's linear limit | at most 1 | 0.89, 0.56 | 0.81, 0.86 | 0.84, 0.58 |
| captured error bits against their error PD (bits) | 0 | 0, 0 | 0, 0 | 0, 0 |
| dq and eq replayed into the RTL gearbox and PRBS7 checker (failed checks) | 0 | 0, 0 | 0, 0 | 0, 0 |

The project rows of the blocks are listed below at the same corners.

| Project row | Limit | tt | ss | ff |
|---|---|---|---|---|
| frontend_linearity: h0..h2 at full swing against 5 % swing scaled (%) | at most 5 | 3.36 | 2.33 | 3.32 |
| frontend_headroom: smallest Vds - Vdsat of a pair or tail (mV) | at least 40 at ss | 102 | 74.7 | 117 |
| servo_cm_error: vrx CM under +-20 mV on any servo device (mV) | at most 30 | 19.8 | 19.6 | 19.9 |
| slice_gain (ps/V) | at least 50 | 77.1 | 128.0 | 49.8 |
| slice_linear_range (mV a side) | at least 100 | 280 | 300 | 160 |
| loop_weight: tap 1 applied against static (%) | at least 95 | 99.1 | 88.4 | 98.9 |
| slice_edge_faults (launches) | 0 | 0 | 0 | 0 |
| model_peak_long, model_peak_short: largest sample over linear range | at most 1 | 0.97, 0.99 | 0.98, 0.85 | 0.99, 0.89 |
| model_dlev_long, model_dlev_short: error offset above the data level (ps) | at least 0 | 24.1, 20.9 | 25.5, 22.3 | 18.9, 18.8 |

The offset figures come from `python3 -m lifelinerx.offset` at each corner, outside the
sign-off (design notes 7.13). The lane figures and the model figures come from `python3 -m lifelinerx.lane` at each corner
(three run side by side on an eight-core machine; the model figures from the model that each
lane built, read by lifelinerx.model.bench_figures, the same code as the model bench). The
logic figures come from `python3 -m lifelinerx.logic_bench --model benches/model_tt.json`, the
return loss from `signoff sim` of the term bench after the clamps were sized at ss and 0 C, the
slice and loop rows from `signoff sim` of their benches on the error stage of design notes
2.14, and the front-end and servo rows from `signoff sim` runs before the clamp change. The
missed rows are listed in signoff/pending with their reasons: model_agreement on both channels
at tt and ff, slice_gain at ff, loop_weight at ss, offset_residual (the offset bench, run
outside the sign-off: 30.9 mV at tt, where the trim's upper codes are far from monotonic under
mismatch, 173.9 mV at ss, where the trim's range falls short, and 11.7 mV at ff; design notes
7.13) and the OpenROAD flow, which is not built. Tap 1 trains to its rail at ss on the long channel.

Each lane bench took about 3000 CPU seconds (both channels' decks, the block runs and two RTL
trainings) and about 30 minutes of wall time. A clean-clone run of `bash .ci/run` on commit
2e65662 passed (SIGNOFF OPEN, every failure listed in signoff/pending, the three planted
faults caught) in 55 minutes of wall time on an eight-core machine: pytest 9 minutes, the
benches 33 and the faults 14. It used 279 CPU minutes, so a two-core machine would need well
over two hours; that figure was not measured, and the item stays open in signoff/pending. A
clean-clone run on commit befe015 passed the same way in 55 minutes and 266 CPU minutes (spec
36 minutes, faults 12), beside one offset bench run on two processes. The PD time difference of every counted bit is
plotted in doc/lane_pd_dt.png and doc/lane_pd_dt_short.png, the codes over the training in
doc/lane_training.png, and the loss and crosstalk of both channels in doc/channel_loss.png.


## 2. Getting started

A fresh machine needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11, Icarus
Verilog and the `signoff` command. The two commands below install the Python packages and then
run the lane at the typical corner, or the tests and the sign-off.

| Command | What it does |
|---|---|
| `make setup lane` | the lane at tt: blocks, model, RTL training and both channels' transistor decks, about 50 CPU minutes on two processes, figures and plots in `build/lane_tt/` |
| `make setup test` | pytest, then `signoff run signoff/lifelinerx.toml` at every corner |

`signoff` is a tool that the project needs. It runs every bench at the corners of the
specification and judges each figure. Its last line is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending.

Other targets are listed below.

| Target | What it does |
|---|---|
| `make lane CORNER=ss` | the lane at another corner |
| `make model-params` | characterises the blocks at tt and writes the typical model, benches/model_tt.json, that the logic bench trains on |
| `make logic` | the logic bench: the RTL in Icarus with cocotb trained on the typical model, both channels, and its reset test |
| `make offset` | the offset bench: 12 fixed mismatch seeds, one receiver a deck, trims searched at CTLE codes 0 and 15 (about 65 CPU minutes and 35 minutes of wall time a corner on two processes at tt and ff, 105 CPU minutes at ss) |
| `make channels` | computes both channels with scikit-rf, writes spice/channels/ and doc/channel_loss.png |
| `make plots` | doc/lane_pd_dt.png, doc/lane_pd_dt_short.png and doc/lane_training.png from the last `make lane` at tt |

## 3. Source tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, lrx_half and lrx_rx above them, and the generated channels |
| benches/ | ngspice decks of the block benches and the typical model |
| rtl/, tb/ | the training logic in SystemVerilog, and its cocotb benches |
| lifelinerx/ | corners, channels, PRBS and measurements, the ngspice runner, block benches, the model and the lane |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| faults/ | the planted faults that the sign-off applies to a copy |
| doc/ | review table, design notes, the logic's interface rules and plots |
