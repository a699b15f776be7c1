# LifelineRx

LifelineRx is the receive half of a 12 Gb/s NRZ lane for accelerator-to-accelerator links, on
the ASAP7 predictive FinFET kit at 0.7 V. It contains an AC-coupled 50 ohm termination behind a
150 fF pad, a switched-degeneration CTLE with a common-mode servo, an inverter TIA and a 2-tap
half-rate time-based DFE, in which the received voltage modulates the delay of a clock edge and
a zero-offset phase detector takes the decision, followed by a 1:8 deserialiser. Every block
is a hand-written transistor netlist (pre-layout). The training logic and the statistical model
are not built yet.

```
 pad_p/n --> lrx_term --> lrx_ctle --> lrx_tia --> vrx_p/n --+--> half A (ck0)   --+
  150 fF     50 ohm      16 codes     inverter               |                    +--> lrx_deser --> dq[7:0], eq[7:0], clk_1g5
  ESD        2 pF, 2 us  CM servo     shunt R                +--> half B (ck180) --+     1:4 per half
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

The table below holds the figures of the last sign-off runs (`bash .ci/run` on clean clones of
commits 93accf3 and 5ebc861 on 2026-12-21, both SIGNOFF OPEN with the same figures, with the
codes in benches/lane_codes.toml). Every figure comes from schematic simulation of the
transistor netlists in ngspice 45 with the ASAP7 BSIM-CMG models. No figure comes from the model
yet. The lane figures are for 254 counted PRBS7 bits, which prove no low error rate.

| Row | Limit | Figure | Corner of the figure | Source |
|---|---|---|---|---|
| prbs7_long_tt, PRBS7 errors, long channel with aggressors | 0 | 0 of 254 bits | tt | transistors |
| prbs7_long, the same at every corner | 0 | 0 of 254 bits at tt, ss and ff | all | transistors, codes searched at tt |
| prbs7_bits, bits compared after settling | at least 127 | 254 | all | transistors |
| pd_margin_ss, minimum PD time difference | at least 2 ps | 35.9 ps (tt 26.2, ff 17.9) | ss | transistors |
| energy, with clock buffers | at most 1.0 pJ/bit | 0.240 pJ/bit (ss 0.184, ff 0.326) | tt | transistors |
| ctle_peak_max, code 15 at 6 GHz | at least 5 dB | 7.73 dB | ss | transistors |
| ctle_peak_min, code 0 at 6 GHz | at most 1.5 dB | -0.22 dB | ff | transistors |
| return_loss, up to 6 GHz with the pad | at least 10 dB | 11.07 dB | ss | transistors |
| tap_range | at least 3 ps | 8.87 ps | ff | transistors |
| tap_codes, tap_monotonic | 64, 0 | 64, 0 | all | transistors |
| pd_skew_lock, pd_decisions (project rows) | 0, 0 | 0, 0 | all | transistors |
| eye_long, eye_short, model_agreement | 0.25 UI, 0.40 UI, 20 % | not built | | model |
| offset_residual | at most 12 mV | not built | | transistors |
| logic and flow rows | | not built | | |

The lanes of those runs took 807 and 857 CPU seconds at tt (788 and 822 s at ss, 859 and 860 s
at ff), against 10 CPU minutes at tt, and the limit is listed as open. The lane's vrx
common-mode error was 2.4 mV at tt, 11.2 mV at ss and 0.03 mV at ff, and the coupling nodes
drifted by at most 0.3 mV over the counted bits.

The PD time difference of every counted bit of that lane at tt is plotted in
doc/lane_pd_dt.png, and the loss and crosstalk of both channels in doc/channel_loss.png. Every
row that is not met yet, and every part of the specification that is not built yet, is listed
in signoff/pending, which CI prints.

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
| `make codes` | searches the CTLE code, taps, trims, error offsets and clock phase on short transistor lanes at tt and writes benches/lane_codes.toml |
| `make channels` | computes both channels with scikit-rf, writes spice/channels/ and doc/channel_loss.png |
| `make plots` | doc/lane_pd_dt.png from the last `make lane` |
| `make lane CORNER=ss` | the lane at another corner |

## 3. Source tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, lrx_half and lrx_rx above them, and the generated channels |
| benches/ | ngspice decks of the block benches, and the lane codes |
| lifelinerx/ | corners, channels, PRBS and measurements, the ngspice runner, the lane and the code search |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| doc/ | review table, design notes, the logic's interface rules and plots |
