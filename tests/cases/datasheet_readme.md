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

No results in this excerpt.
