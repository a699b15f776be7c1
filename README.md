# LifelineRx

LifelineRx is the receive half of a 12 Gb/s NRZ lane for accelerator-to-accelerator links, on
the ASAP7 predictive FinFET kit at 0.7 V. It contains an AC-coupled 50 ohm termination behind a
150 fF pad, a switched-degeneration CTLE with a common-mode servo, an inverter TIA and a 2-tap
half-rate time-based DFE, in which the received voltage modulates the delay of a clock edge and
a zero-offset phase detector takes the decision, followed by a 1:8 deserialiser. Every block
is a hand-written transistor netlist (pre-layout). A 3-bit gain step ahead of the CTLE pair keeps
the chain from the pad to the slice linear. The training logic (SystemVerilog) and a statistical
model built from block simulations at each corner are in place; the lane does not yet train
itself through them (section 1).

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
                                                                                        +--> lrx_eoff (fixed) --> lrx_pd error b
```

On a fresh machine with ngspice 45, the ASAP7 kit under `$PDK_ROOT` and the `signoff` command,
`make setup lane` runs the lane on the default channel and `make setup test` runs the tests and
the sign-off (section 2).

## 1. Results

The table below holds the figures of the runs named under it, on the merged design of
2026-12-21. A clean-clone run of `bash .ci/run` on commit 2777e89 gave the same lane, block and
logic figures (SIGNOFF OPEN, every failure listed in signoff/pending) and took 33 minutes of
wall time on an eight-core machine, of which the sign-off took 21; its wall time on two cores
has not been measured. Transistor figures come from schematic simulation of the netlists in ngspice 45
with the ASAP7 BSIM-CMG models; model figures come from the statistical model built from block
simulations at the same corner. The lane figures are for 254 counted PRBS7 bits, which prove no
low error rate, and the lane still runs on codes searched on transistors at tt
(benches/lane_codes.toml), not on codes that the logic trained on the model.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| prbs7_long_tt, prbs7_long: PRBS7 errors, long channel with aggressors | 0 | 0 of 254 | 0 of 254 | 0 of 254 | transistors |
| prbs7_bits: bits compared after settling | at least 127 | 254 | 254 | 254 | transistors |
| pd_margin_ss: minimum PD time difference (ps) | at least 2 at ss | 9.97 | 10.22 | 5.56 | transistors |
| energy (pJ/bit) | at most 1.0 at tt | 0.210 | 0.164 | 0.279 | transistors |
| ctle_peak_max, ctle_peak_min (dB) | at least 5, at most 1.5 | 8.54, -0.43 | 7.40, -0.50 | 8.90, -0.33 | transistors |
| return_loss (dB) | at least 10 | 14.99 | 13.86 | 15.58 | transistors |
| tap_range (ps), 64 monotonic codes | at least 3 | 5.50 | 7.49 | 4.38 | transistors |
| eye_long, eye_short (UI at 1e-12) | at least 0.25, 0.40 | 0.711, 0.848 | not measured | 0.698, 0.827 | model |
| eye_long_4aggr (UI, stretch) | at least 0.20 | 0.707 | not measured | 0.695 | model |
| area_estimate (um2, reported) | | 5421 | not measured | 5421 | model |
| model_agreement | at most 20 % | not built | | | lane against model |
| offset_residual | at most 12 mV | not built | | | transistors |
| logic_bench, logic_reset | 0, 0 | 4 failures, 0 | | | RTL on the typical model |
| flow rows | | not built | | | |

The project rows of the front end and the slice are listed below at the same corners.

| Project row | Limit | tt | ss | ff |
|---|---|---|---|---|
| frontend_linearity: h0..h2 at full swing against 5 % swing scaled (%) | at most 5 | 3.36 | 2.33 | 3.32 |
| frontend_headroom: smallest Vds - Vdsat of a pair or tail (mV) | at least 40 at ss | 102 | 74.7 | 117 |
| servo_cm_error: vrx CM under +-20 mV on any servo device (mV) | at most 30 | 19.8 | 19.6 | 19.9 |
| slice_gain (ps/V) | at least 50 | 77.0 | 128.5 | 49.4 |
| slice_linear_range (mV a side) | at least 100 | 280 | 300 | 160 |
| loop_weight: tap 1 applied against static (%) | at least 95 | 99.2 | 89.3 | 98.9 |
| slice_edge_faults (launches) | 0 | 0 | 1 | 0 |
| model_peak_long, model_peak_short: largest sample over linear range | at most 1 | 0.94, 0.99 | not measured | 0.99, 0.87 |
| model_dlev_long, model_dlev_short: error offset above the data level (ps) | at least 0 | -3.2, -6.9 | not measured | 2.8, 3.6 |

The lane figures come from `python3 -m lifelinerx.lane` at each corner with the codes of
benches/lane_codes.toml; the model figures from `signoff sim signoff/lifelinerx.toml model` at
each corner; the logic figures from `python3 -m lifelinerx.logic_bench --model
benches/model_tt.json`; the block and project rows from `signoff sim` of their benches. The
missed rows (slice_gain at ff, loop_weight and slice_edge_faults at ss, model_dlev and the logic
bench, which wait for the error offset's range above its zero, and the model rows at ss, where
the model's characterisation loses the error edges) are listed in signoff/pending with their
reasons, as is every part not built yet. At tt the searched tap 1 sits at code 63, because the
post-cursor h1 of the linear long channel (3.8 ps) exceeds the tap's half range.

The lanes took 997, 983 and 1041 CPU seconds at tt, ss and ff, run side by side with other
simulations on an eight-core machine, so they do not compare with clean runs; the lane's CPU
time stays listed as open. The PD time difference of every counted bit of the lane at tt is
plotted in doc/lane_pd_dt.png (spread over 10 to 18 ps, as a linear front end gives), and the
loss and crosstalk of both channels in doc/channel_loss.png.

## 2. Getting started

A fresh machine needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and
the `signoff` command. The two commands below install the Python packages and then run the lane
on the default (long) channel at the typical corner, or the tests and the sign-off.

| Command | What it does |
|---|---|
| `make setup lane` | the whole transistor receiver with the long channel and both aggressors at tt, about 17 CPU minutes, figures and `build/lane_tt/pd_dt.png` |
| `make setup test` | pytest, then `signoff run signoff/lifelinerx.toml` at every corner |

`signoff` is a tool that the project needs. It runs every bench at the corners of the
specification and judges each figure. Its last line is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending.

Other targets are listed below.

| Target | What it does |
|---|---|
| `make codes` | searches the CTLE and gain codes, taps, trims, error offsets and clock phase on short transistor lanes at tt and writes benches/lane_codes.toml |
| `make model-params` | characterises the blocks at tt and writes the typical model, benches/model_tt.json, that the logic bench trains on |
| `make logic` | the logic bench: the RTL in Icarus with cocotb trained on the typical model, both channels, and its reset test |
| `make channels` | computes both channels with scikit-rf, writes spice/channels/ and doc/channel_loss.png |
| `make plots` | doc/lane_pd_dt.png from the last `make lane` |
| `make lane CORNER=ss` | the lane at another corner |

## 3. Source tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, lrx_half and lrx_rx above them, and the generated channels |
| benches/ | ngspice decks of the block benches, the lane codes and the typical model |
| rtl/, tb/ | the training logic in SystemVerilog, and its cocotb benches |
| lifelinerx/ | corners, channels, PRBS and measurements, the ngspice runner, block benches, the model, the lane and the code search |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| doc/ | review table, design notes, the logic's interface rules and plots |
