..
   ------------------------------------------------------------------------------------------
   design_notes.rst   design failures met, with cause and fix
   ------------------------------------------------------------------------------------------

LifelineRx design notes
=======================

Each note below is a failure met while designing, with its cause and the fix that was made.
Figures are from schematic simulation in ngspice on the ASAP7 models, at the corner named.

1. Front end
------------

1.1 CTLE bank switches
   A bank bit of 2^k single fins put about 5 kohm in series with each unit capacitor, which at
   6 GHz swamps any useful degeneration capacitor. Each bit now has one switch between the two
   side capacitors, at the virtual ground, of 16 x 2^k fins for a 56 fF unit, so the branch
   corner is about 18 GHz. Capacitors, switches and wire loads still scale as 2^k.

1.2 Servo offset
   With a 4-fin mirror load the servo amplifier's output sat about 100 mV from its diode node,
   which gave 4.5 mV of systematic offset, 13 mV of vrx error and 7 uA into the TIA. A 1-fin
   mirror keeps the two levels close and brings the error to 2.6 mV at tt.

1.3 Too little peaking at ss
   With 400 ohm of degeneration and a 32 fF unit, code 15 gave only 5.5 dB at ss because the
   peak sat at 12.6 GHz. 700 ohm and a 56 fF unit move the zero down, for 7.6 dB at ss with
   2.97 V/V left at code 0.

1.4 Peaking at code 0
   The wire loads on the plates of the switched-off bank add capacitance at the source nodes and
   lifted code 0 by about 0.12 dB at 6 GHz. A 3 fF feedback capacitor across each TIA resistor
   (a 26 GHz pole) brings code 0 to between -0.3 and -0.6 dB over the corners.

1.5 Plate bias corner
   With 50 kohm on the bottom plates the bias corner sat near 7 MHz, so the 10 MHz reference of
   the peaking measurement lay on a slope. 500 kohm moves it below 1 MHz.

1.6 Supply step through the replica
   The replica gate followed the bias divider within nanoseconds while the real gates follow it
   with the 2 us coupling constant, so a 20 mV supply step left 16 to 23 mV of vrx error. The
   replica gate is now filtered with 1 Mohm into 2 pF.

1.7 Pad-node load above its budget
   150 fF of pad and 100 fF of coupling bottom plate already exceed the 245 fF budget, and the
   clamps, 20 um of wire and the CTLE gate bring the pad node to 260 fF at tt. Return loss still
   meets the specification with 1.07 dB to spare at ss (11.07 dB), so the budget, not the
   limit, is missed. It stays open in signoff/pending.

1.8 Unequal TIA feedback capacitors
   The n side of lrx_tia carried a 4 fF feedback capacitor where the p side carried 3 fF, which
   unbalanced the two halves of the differential TIA at high frequency. Both are now 3 fF, and
   the ctle bench gives 9.78 dB at code 15 and -0.35 dB at code 0 at tt.

1.9 Block benches loaded by a replica
   The ctle and term benches were first loaded by a replica of the delay-stage inputs (two
   4-fin footer gates and 1 fF a side), written before lrx_vcdl existed. Both now load vrx with
   the two halves' lrx_vcdl instances, clocks held low behind 100 ohm. The lighter real load
   moved code-15 peaking at ss from 7.69 to 7.73 dB and left the return loss at 11.07 dB.

1.10 Front end clipped on every bit
   The CTLE and TIA gave 3.2 to 3.6 V/V from the CTLE input to vrx at every CTLE code, with
   nothing ahead of them, so the +-400 mV differential that the pad delivers on runs drove vrx
   rail to rail and every sample sat on the slice's plateau. A gain step inside the CTLE or TIA
   could not help, because the pair itself left its linear range. The termination is now a
   tapped 50 ohm string on each side, and a 3-bit code selects one of eight taps through a
   transmission gate onto the coupling capacitor. The pad sees 50 ohm at every code, and every
   tap rests at the pad common mode, so a code change moves no charge on the 2 us nodes. The
   tap ratios are 2^(c/4)/16 of the string, counted from the centre tap, and each is chosen as
   follows.

   ======  =======  ==========================================================================
   Code    Ratio    Reason
   ======  =======  ==========================================================================
   7       0.210    The top. At the largest pad swing (+-200 mV a side) the pair sees +-42 mV
                    a side. By hand from the ss operating point (note 1.11), the 117 mV of
                    idle margin shrinks by about 1.3 mV a mV of gate swing, so the pair keeps
                    40 mV up to about +-60 mV a side.
   1 to 6  x 1.19   Steps of 1.5 dB, so that the largest sample can always be placed within
                    one step (16 %) below the linear limit at vrx.
   0       0.0625   The bottom, 10.5 dB below the top. It covers the spread of the largest
                    sample at full swing over corners (DC gain 4.39 V/V at ss to 5.49 V/V at
                    ff, ctle bench), over the CTLE codes (up to 5 dB on the short channel
                    between codes 0 and 15) and over the two channels.
   ======  =======  ==========================================================================

   The gain from the pad to vrx at CTLE code 0 runs from 0.32 V/V at code 0 to 1.08 V/V at
   code 7 at tt (ctle bench). The table below gives the frontend bench at each corner, with the
   codes that its rule picks for each channel (note 1.17).

   ======  ===============  ===============  =================  ==============  ============
   Corner  Long: CTLE,      Short: CTLE,     Largest sample,    Cursor error    Smallest
           gain code        gain code        long, short        (limit 5 %)     Vds - Vdsat
   ======  ===============  ===============  =================  ==============  ============
   tt      12, 3            4, 4             225, 258 mV        3.36 %          102 mV
   ss      10, 3            3, 3             194, 193 mV        2.33 %          74.7 mV
   ff      14, 4            5, 4             265, 257 mV        3.32 %          117 mV
   ======  ===============  ===============  =================  ==============  ============

   The transistor lane, with the codes that make codes found at tt (CTLE 11, gain 4), ran 254
   counted PRBS7 bits on the long channel without error at tt, ss and ff, with minimum PD time
   differences of 9.41, 7.11 and 3.90 ps, 0.208 pJ/bit at tt, and vrx inside +-241 mV at
   every corner. The error codes of that search sit at 251 of 255.

1.11 No headroom under the CTLE pair
   The pair's drains sit at the TIA's trip point (0.318 V at ss) and its gates at 0.426 V, so
   with NMOS current-source tails at ss the tail kept 8 mV above saturation at idle and the
   pair and tail together could not take more than about +-60 mV a side. The tails are now
   200 ohm resistors from each source to vss, which are also the DC degeneration, and the
   degeneration bank stays between the sources (the 700 ohm resistor between them is gone, as
   it would sit in parallel with the tails). Resistor tails are the customary choice at this
   supply, because they need no saturation voltage and the servo takes up their common-mode
   gain. The pair is 384 fins a side at about 0.5 mA (gm/Id near 19), so gm*Rt is near 2 and
   code 15 still peaks by 7.40 dB at ss (ctle bench). The gate bias comes from a 1/16 replica
   of one pair device and tail in lrx_term (0.297 V at ss), so the pair current holds between
   0.46 mA at ss and 0.63 mA at ff. At idle the pair keeps 117 mV above its vdssat at ss (ctle
   bench), and at full swing on either channel at least 79.7 mV (frontend bench, ss).

1.12 Replica servo did not hold vrx under mismatch
   The servo held a 1/16 replica of one CTLE half at the trip point, so an offset on the replica
   moved vrx by up to 167 mV. The servo now sits in lrx_tia. It senses the common mode of the
   real outputs through two 20 kohm resistors and compares it with vtrip, a diode-connected
   1/16 copy of one TIA inverter. That trip point is the one the slice is designed around, and
   no loop acts on it. The amplifier drives a PMOS bleed beside each CTLE load. An offset on a
   loop device is divided by the loop gain, so only the amplifier pair and the reference move
   vrx, by about their own offset. The servo bench puts +-20 mV of delvtrand on each of its
   nine devices in turn and reads vrx against the trip point of the unperturbed front end.

1.13 Bleed offset into a TIA input
   A bleed's own offset is a differential current that the common-mode loop cannot see. With
   plain 32-fin bleeds a 20 mV offset on one of them put 21 uA into a TIA input at ff. Each
   bleed now has 500 ohm of source degeneration, and the amplifier's mirror has 8 kohm so that
   its diode sits at the bleed's gate level. With 64-fin bleeds the worst current under any
   single 20 mV offset is 12.1 uA at ff (servo bench), and the bleeds keep more room above
   their vdssat.

1.14 Servo tail in triode
   The servo amplifier's NMOS tail sat under a pair whose gates are at the trip point, and was
   in triode at ss. The tail is now a 6 kohm resistor. The amplifier pair keeps 121 mV above
   its vdssat at ss at idle (servo bench).

1.15 Clamps sized for capacitance
   The ESD clamps were 16-fin RVT devices sized for capacitance, with no stated current. The
   project's own target is 10 mA a clamp with the pad 0.4 V beyond its rail at ss, carried by
   the channel of the gate-off device, because junction and snapback conduction are not in the
   models. LVT clamps of 1250 fins (NMOS) and 1600 fins (PMOS) give 10.2 and 10.3 mA at ss. The
   coupling capacitor now hangs on the tap mux behind the string, so its 100 fF bottom plate is
   seen from the pad only through the string. The pad node carries 192.6 fF at tt at the worst
   gain code, inside the 245 fF budget that note 1.7 missed, and the return loss is 13.86 dB at
   ss (term bench).

1.16 Sign of delvtrand
   A one-device operating point at tt with the gate at 0.4 V and the drain at 0.35 V showed
   that delvtrand=+0.02 raises the current of an nmos_slvt fin from 16.0 to 18.0 uA and of a
   pmos_slvt fin from 4.8 to 6.0 uA. A positive value therefore strengthens either device. The
   servo bench applies both signs to every device, so its result does not depend on the sign.

1.17 Cursors moved at the slice's linear limit
   With the gain code set so that the largest sample just stayed inside the slice's linear
   range (20 % loss of incremental gain), the frontend bench found the full-swing cursors of
   the short channel 4.9 % off the scaled small-swing ones at tt (largest sample 306 mV) and
   6.8 % off at ss (323 mV), against 5 %. The TIA, not the slice, compresses first: a static
   sweep of CTLE and TIA at tt loses 10 % of its incremental gain at 260 mV at vrx and 15 % at
   295 mV. The gain rule now keeps the largest sample inside the smaller of the slice's 20 %
   point and the chain's own 10 % point, both measured in the same run. At ss that is 214 mV,
   and the cursors then agree within 2.3 % on both channels.

1.18 Aggressors' common mode at vrx
   Each aggressor couples to one line of the victim, so the pad carries as much common mode as
   differential crosstalk. The gain-step taps sit near the decoupled centre tap and pass the
   pad's common mode (0.93 of it at 1 GHz) while they attenuate the differential signal (0.104
   at gain code 3), and neither the split-tail CTLE nor the pseudo-differential TIA rejects it.
   The front end gave a common-mode gain of 4.89 against 0.76 differential at 1 GHz, and the tt
   lane saw 9.97 mV rms of common mode at the sampling instants on the long channel and 11.95 mV
   on the short one, which the starved paths turn into about -0.12 ps/mV on strong bits. Each
   TIA input now carries a diode-connected inverter and an inverter driven from the other
   input, 32 RVT fins each, and the outputs a resistor sense with one 64-fin RVT inverter a side
   that drives the sensed common mode back. The common-mode gain is 0.967 at 1 GHz at codes 15
   and 3 (0.709 differential), and the lanes see 1.9 to 2.4 mV rms at every corner. The TIA
   takes 1.40 mW at tt against 1.11 mW before, and its bandwidth with the slice's load is 15.0,
   12.3 and 17.7 GHz at tt, ss and ff. Attempts that were not kept:

   - cross-coupled loads at the outputs alone: a common-mode gain of 2.08 (16 SLVT fins), 1.32
     at 2.4 mA (32 SLVT fins) or 1.60 (64 RVT fins);
   - cross-coupled loads at inputs and outputs: 0.63 at 1.96 mW (16 SLVT fins) and 0.94 at
     1.54 mW (16 LVT fins), both over the TIA's 1.5 mW, and with 32 RVT fins every row was met
     but the outputs' pair compressed the differential signal, so the chain's 10 % point fell
     from 260 to 170 mV at tt;
   - AC-coupled input loads, which keep the loads' mismatch out of the offset: 1 pF cut the
     bandwidth to 10.0 GHz at tt and 0.5 pF to 9.4 GHz at ss, and 0.25 pF met the bandwidth but
     leaves the coupled gates floating at DC, which was not analysed for latching.

1.19 Offset at vrx after the common-mode loads
   DC operating points with seeds 1 to 8 (sigma 30 mV / sqrt(nfin) on every device of the
   termination, CTLE and TIA) give 21.6 mV rms at vrx at tt (19.0 before the loads), 16.3 mV at
   ss (15.8) and 28.5 mV at ff (20.5). The input loads' mismatch current flows through the
   transimpedance. The offset is the same at CTLE codes 0 and 15 and gain codes 0 and 7, because
   at DC the codes switch only capacitors and taps that carry no current. servo_tia_current
   rose to 19.46 uA at ff (12.13 uA before), with 20 mV on an input cross-coupled NMOS, because
   the new loads hold the common mode and the servo's error current now flows through the
   feedback resistors.

2. Time-based DFE slice
-----------------------

2.1 Footer cut off at ss
   With an lvt footer, lrx_vcdl never switched at ss with vrx 80 mV below the trip point,
   because the footer was off. slvt footers of 4 fins conduct there and still starve at ff.

2.2 Edges lost on a railed vrx
   On the long channel the TIA rails on long runs (vrx up to 300 mV either side of the trip
   point at every CTLE code, because the low-frequency loss of the channel is small). A fully
   starved footer then cut off and the edge of that path never reached the PD within its phase.
   A 1-fin nmos_sram bleeder beside each footer bounds the delay (55 ps at ss with one side at
   30 mV). The gain falls from 152 to 66 ps/V at tt, and to about 30 ps/V at ff with the common
   mode 30 mV above the trip point, which is below the plan's 50 ps/V and stays open in
   signoff/pending.

2.3 Tap MSB lost weight
   Bit 5 of the tap lost about 7 % of its weight because its switch kicked the gate net through
   Cgs against a small mux, leaving the 31 to 32 step at 0.045 ps at ff. A 12-fin mux on bit 5
   fixed it. In the 8-bit banks the gate-net load is made proportional to the bit weight.

2.4 NMOS bank switches
   NMOS switches with static gates charge the unit capacitor only to VDD - Vt, so a unit acted
   only late in the edge and a 47 % larger unit gave 6 % more range. PMOS switches, each gate
   driven by a small inverter of its own, track the inner node from VDD.

2.5 Duty cycle lost along the path
   Stages sized for a fast rising edge widened the high phase at every stage, until the error
   path inputs never went low. Stages with equal rise and fall restored the duty cycle.

2.6 Slow decision output
   A latch with a keeper and an output inverter made d fall through five gates (46 ps at ss).
   Each output is now pulled up by its own grant and down by the other one, with a weak keeper.
   A filter PMOS larger than 2 fins gave more than 0.2 ps of hysteresis.

2.7 Regrant on a skewed falling edge
   A plain NAND arbiter grants the input that is still high when the winner falls first, which
   trim and error offsets make routine. Each side's reset pull-up is a series pair gated by both
   inputs, with the device next to the output gated by the other input, so a side releases only
   when both inputs are low. The pd bench keeps the case (row pd_skew_lock), and its test shows
   that a plain arbiter fails it.

2.8 Timing at ss
   At ss the error decisions land up to 172 ps after launch, the PD needs 44 ps for a 0.2 ps
   lead, and the tap-1 loop misses its 67 ps budget by 11 ps. The typical lane is not affected.
   Notes 2.9, 2.10 and 3.3 follow these items up, and what is still open is listed in
   signoff/pending.

2.9 Error pulses lost at ss
   The reset edge of lrx_vcdl is not starved, so a vrx-slowed rising edge shortens its own
   pulse, and lrx_eoff then adds 39 ps to the rising edge at mid code (63 ps at code 255) at ss.
   The slice bench on the first cut lost an error edge in 101 of 162 launches at ss, for every
   vrx of 240 mV or more either side at code 128, with 21 ps of high time left on the slow data input
   at 700 mV. The reset of each starved node now waits for a delayed clock (ck_late, two
   inverters, 21 ps at ss and 13 ps at ff), and a second evaluate device keeps the node
   discharging until then. Four versions were run at ss on a short sweep (7 levels, error
   codes 0, 128 and 255):

   ===========================================  ===========================================
   Version                                      Result at ss
   ===========================================  ===========================================
   45 ps stretch (0.5 fF on the delay nodes)    the fast input never resets (low time gone)
   21 ps, ck_late device next to the node       gain 224 ps/V, the inner node joins the ramp
   21 ps, ck device next to the node            edge faults at the fast error input, which
                                                lrx_eoff widened by 30 ps
   as above, lrx_eoff reset PMOS of 10 fins     3 of 34 launches, all at error code 255
   ===========================================  ===========================================

   The slow node capacitor was cut from 1.0 to 0.8 fF to keep the gain at ff with the added
   drains. The table below compares the first cut with the delayed reset (slice bench, vrx
   from -700 to +700 mV at error code 128 and the extremes at codes 0 and 255, 2 ps step, one
   run a corner).

   ======  ================================  =====================================================
   Corner  First cut                         Delayed reset
   ======  ================================  =====================================================
   tt      71.2 ps/V, +-280 mV, 1 fault      77.0 ps/V, +-280 mV, +-28.9 ps, 0 faults, 26.7 ps
   ss      107 ps/V, +-300 mV, 101 faults    129 ps/V, +-300 mV, +50.1/-49.0 ps, 1 fault, 22.6 ps
   ff      46.1 ps/V, +-300 mV, 0 faults     49.4 ps/V, +-160 mV, +-19.9 ps, 0 faults, 36.4 ps
   ======  ================================  =====================================================

   Each entry gives the small-signal gain, the linear range, the saturated time difference, the
   launches with a lost or doubled PD edge and, for the new version, the smallest time from the
   later PD input's rise to the earlier one's fall. The gain at ff misses the plan's 50 ps/V by
   0.6 ps/V and expands by more than 20 % above 160 mV, so the linear range there is the
   expansion limit. The first-cut runs used a 1 ps step.

   At ss the one launch left is the error input at -700 mV with error code 255, outside the
   linear range. In the lanes of 2026-12-21 with the searched codes (error codes 255, vrx
   railed at +-600 mV) the error inputs kept a pulse in every launch at tt and ff and lost one
   in 53 and 48 of 143 launches of halves A and B at ss.

2.10 Tap-1 loop late at ss
   With the previous bit alternating, half B's decision landed 58 to 74 ps after half A's launch
   at ss, and the bank gates of A's tap 1 followed 22 to 24 ps later, while A's edge reached
   tap 1 at 91 ps for a strong 1. Three attempts were run with the loop bench at ss (vrx
   +-200 mV, bits settled 20 ps before the launch, first-cut lrx_vcdl), each on top of the one
   before. The table gives half A's four bit cases. Half B's figures of these runs are left
   out, because the tap code then stepped while B's last edge of a segment was still in the
   taps; the bench now skips that launch.

   ===============================================  ====================================
   Attempt                                          Weight applied, half A, every case
   ===============================================  ====================================
   first cut                                        7.9 to 51.4 %
   1: bank gates driven straight from d and d_b     33.6 to 65.6 %
   2: switches of half a fin a unit, PD drivers 8   72.8 to 84.4 %
   3: tap stage of 10 and 6 fins                    82.4 to 93.3 %
   ===============================================  ====================================

   The direct drive needs the other half's d_b, so lrx_half has a new port xo_b. Halving the
   switch fins halves the load on d and took the range at ff from 8.9 to 7.2 ps, and the larger
   tap stage leaves 4.4 ps at ff (7.5 ps at ss), monotonic, against the 3 ps limit and the 7 ps
   budget. With the delayed reset of 2.9 and the bench's final stimulus (vrx +-250 mV, bits
   settled 25 ps after the launch) the loop bench gave the figures below, one run a corner.
   Capture slack is taken to the buffered clock edge, before the flip-flop's own setup (14 ps at
   ss) and hold.

   ======  ===============  ==============  ==============  ==================
   Corner  Weight applied   Data decision   Error decision  Capture slack,
                            after launch    after launch    setup and hold
   ======  ===============  ==============  ==============  ==================
   tt      99.2 to 100.4 %  107 to 121 ps   143 to 153 ps   75.9 and 30.1 ps
   ss      89.3 to 102.3 %  134 to 164 ps   171 to 190 ps   37.7 and 52.5 ps
   ff      98.9 to 99.4 %   89 to 103 ps    118 to 126 ps   90.7 and 8.2 ps
   ======  ===============  ==============  ==============  ==================

   The row misses 95 % at ss for a current bit of 1 (89.3 to 91.5 %), whose early edge leaves
   the least time, so it stays open in signoff/pending. The remaining fix is to unroll tap 1
   (two data PDs a half, selected by the other half's decision). Tap 1 would then be adapted
   from h1 = (L+ - L-)/2, the data levels conditioned on the previous bit, on one error PD ahead
   of tap 1, because that adds no error stage and no device to the lane beyond the second PD.

2.11 Error offset range
   On the first cut lrx_eoff reached 20.4 ps below mid code but only 11.8 ps above it at ff
   (12.8 ps at tt, 23.7 ps at ss), short of the plan's +-20 ps. With the delayed reset of 2.9
   the error inputs have less low time, and at ss the bank of lrx_eoff no longer recharges
   fully between launches at the top codes: the first launch after a step to code 255 is 69.6
   ps behind the data input and the next ones 46.7 ps, against 40.2 ps at code 128. The steady
   range about mid code at ss is therefore +6.5 and -22.7 ps (slice bench), while tt and ff
   gained (+15.9 and -25.9 ps at tt, +16.9 and -21.3 ps at ff). A reset PMOS of 20 fins
   restores the range at ss (+26.7 ps) but adds enough capacitance at mid to lose error edges
   again (10 of 34 launches in the short check at ss). The range stays open in
   signoff/pending. The stage needs a bank that recharges without loading mid, for example a
   separate precharge of the bit plates.

2.12 Lane after the slice changes
   The changes of 2.9, 2.10 and 3.3 add 16 devices in the two lrx_vcdl and 4 in lrx_deser,
   and remove the 16 decision buffers of the four taps. With codes searched again at tt
   (`make codes`), the lanes of 2026-12-21 (long channel, 254 counted bits, three run side by
   side with other runs on the machine) gave the figures below. Their CPU times cannot be
   compared with those of the clean-clone runs.

   ======  ======  ===================  ============  ========
   Corner  Errors  Minimum PD time      Energy        CPU time
                   difference
   ======  ======  ===================  ============  ========
   tt      0       28.2 ps              0.244 pJ/bit  656 s
   ss      0       41.3 ps              0.190 pJ/bit  644 s
   ff      0       19.5 ps              0.329 pJ/bit  692 s
   ======  ======  ===================  ============  ========

2.13 Error offset reference at the complement code
   The error PD compared lrx_eoff at the error code with a second lrx_eoff at the fixed code
   128, so E, the error stage's delay less the reference stage's, spanned half a bank above
   mid code, and the training could not reach the slice's linear limit (21.4 ps at tt). The
   reference stage now runs at 255 - err, from eight minimum inverters in lrx_half, so that
   E(err) = D(err) - D(255 - err). The range doubles with no longer delay in either stage,
   the zero sits near code 128, and a curvature of D cancels to first order. On its own, on
   a short slice run at ss (9 levels about zero, the extremes and the code sweep), it gave
   -33.9 to +16.8 ps with three reversals and 4 launches that lost an error edge: probed, the
   inner node of a stage at code 255 swung only between 0.06 and 0.42 V, because the bank
   could not recharge through the 10-fin reset device in the 51 to 62 ps of low time at ss.

2.14 Bank recharge against short input pulses at ss
   At ss the slower PD input of a half is high for only 63 ps at 700 mV (the DFE input at
   -700 mV, the reference input at +700 mV), while a stage that spans 45 ps needs about
   70 ps from its input edge. A stage that recharges fully therefore swallows that edge, and
   one that does not loses range and depends on the bits before. lrx_eoff now contains a
   stretched evaluate and a precharge of the bit plates. The input and a copy delayed by two
   minimum inverters (in_late) drive a NOR, whose inverted output ev drives the evaluate
   device, the reset device and the plate precharge, so the bank keeps discharging for about
   18 ps after the input falls and resets only when both are low. Bits 3 to 7 are precharged
   from vdd through one fin for every 8 units, gated by ev, so mid recharges only itself and
   bits 0 to 2. Each version below was run on the short slice run at ss.

   ====================================================  ================  ======  ==========
   Version                                               E at codes 0,     Lost    Largest
                                                         255 (ps)          edges   step (ps)
   ====================================================  ================  ======  ==========
   complement reference alone (2.13)                     -33.9, +16.8      4       6.9
   stretch and precharge, 6-fin evaluate, 0.045 fF       -70.2, +65.4      4       1.67
   8-fin evaluate, stronger ev and reset drivers         -54.4, +50.1      0       0.94
   as above, 0.04 fF units, 0.06 fF units in bits 0-2    -53.6, +49.3      0       0.43
   ====================================================  ================  ======  ==========

   The second version lost the edges at -700 mV with code 255 and at +700 mV with code 0,
   because its stage at code 255 took 101 ps from its input edge. The 8-fin evaluate device
   brings that to 82 ps. The final stage (2.17) keeps at least 17.9 ps of high time on every
   error input at ss over the whole slice bench.

2.15 Steps at the major carries
   The precharge fin of bits 3 to 7 adds its drain and gate overlap to every unit of those
   bits, about 14 % at ss, and ev's rising edge couples charge onto the plates through it.
   With equal unit capacitors E rose by 0.94 ps from code 127 to 128 at ss, against 0.41 ps a
   code on average, because bits 0 to 2 were lighter. Their units are now 0.06 fF against
   0.04 fF in the other bits. The step from 127 to 128 is then 0.40 ps at ss, 0.10 ps at tt
   and 0.09 ps at ff (short runs), positive at every corner. With no correction it would be
   0.32 ps at ff, so the correction is sized for ss, where the largest steps are.

2.16 Error codes stepped under an edge in flight
   The slice bench steps the error code 0.6 of a period after a launch, but the error edges
   now arrive up to 230 ps after their launch at ss, so the last launch of a code evaluated
   its bank while the code changed: the first sweep read a step of 19 ps at code 127. The
   bench now holds every code of its error-offset sweep for three launches and measures the
   middle one, whose bank is static from its input edge to its error edge.

2.17 Input load of the error stage
   The data PD inputs also drive the error stages, so the input devices of the NOR and of the
   delay chain set the load on the data path. Three sizings were run with the full slice
   bench and the loop bench, against the previous stage (16 fins of input, its evaluate and
   reset devices), which gave 89.3 % of tap-1 weight at ss, 49.4 ps/V and 160 mV at ff.

   =====================  ===========  ===========  ================  ===========================
   Fins on the input      Loop weight  Linear       Gain and linear   Data PD time difference
   (NOR n and p, chain)   (ss)         range (ss)   range (ff)        at 0 V (ss)
   =====================  ===========  ===========  ================  ===========================
   3, 4 and 2: 9          90.5 %       20 mV        not run           0.32 ps
   4, 7 and 2: 13         88.8 %       300 mV       48.3 ps/V, 120    0.90 ps
   5, 9 and 2: 16         88.4 %       300 mV       49.8 ps/V, 160    1.29 ps
   =====================  ===========  ===========  ================  ===========================

   The linear range of the lightest sizing ends at 20 mV because of one point. The data PD's
   own zero lies near +2.5 ps at ss in this bench (trim at code 128), and the launch after a
   decision that resolves slowly there is about 0.4 ps late. With the lightest load that
   launch is the measured one at +20 mV, which ends a 20 mV segment, and the segment from 20
   to 40 mV reads 21 % low. With the heavier loads it falls at +10 mV, which the segments
   skip. The gain at ff is fitted within 20 mV of zero, and the 13-fin sizing reads 3 % lower
   there, which also moves the expansion limit of its negative side from 160 to 120 mV. The
   16-fin sizing was kept, because every slice row then stays at its previous figure or
   better, apart from the gain at ss (128.0 against 128.5 ps/V). It costs 0.9 points of
   tap-1 weight at ss, a row that stays open. The slow-decision shift is a property of the
   data PD and tap 2 and is not changed here.

2.18 Error path at three corners
   The table below gives the slice bench (`signoff sim`, full sweep, one run a corner) with
   the final lrx_eoff. E is read at vrx 0 against the data PD's time difference, and the limit
   time is the PD time difference at the end of the slice's linear range.

   ======  ======================================  ============  =====  ============  ======
   Corner  E at codes 0, 64, 128, 192, 255 (ps)    Limit time,   Step   Gain, linear  Edge,
                                                   +10 % (ps)    (ps)   range         hold
                                                                        (ps/V, mV)    faults
   ======  ======================================  ============  =====  ============  ======
   tt      -42.7, -22.1, -1.4, +19.6, +39.9        23.1, 25.4    0.36   77.1, 280     0, 0
   ss      -54.5, -28.3, -2.3, +24.2, +49.9        39.2, 43.2    0.44   128.0, 300    0, 0
   ff      -33.8, -17.5, -1.0, +15.7, +31.8        8.4, 9.2      0.29   49.8, 160     0, 0
   ======  ======================================  ============  =====  ============  ======

   E is monotonic over the 23 codes of the sweep at every corner (every 16th code and both
   sides of each major carry), and the step is the largest rise a code between two of them.
   The loop bench (`signoff sim`, one run a corner) gave the figures below, against 99.2, 89.3
   and 98.9 % of tap-1 weight before.

   ======  ============  ==========  ======================  ==========================
   Corner  Loop weight   Wrong       Error decision after    Capture slack, setup and
                         decisions   launch, error code 128  hold
   ======  ============  ==========  ======================  ==========================
   tt      99.1 %        0           147 to 156 ps           75.8 and 33.6 ps
   ss      88.4 %        0           185 to 197 ps           37.6 and 67.0 ps
   ff      98.9 %        0           121 to 128 ps           90.6 and 10.5 ps
   ======  ============  ==========  ======================  ==========================

   The error decisions land about 10 ps later than before at ss (171 to 190 ps), because the
   stretched evaluate adds two gates to the rising edge. The loop bench holds code 128. At
   code 255 the error stage's edge reaches the PD about 81 ps after its data edge at ss (short
   slice run), 25 ps later than at code 128, which by estimate leaves about 60 ps of setup
   slack on the error decisions, against the 14 ps setup of the flip-flop. lrx_eoff
   grows from 28 to 43 devices and lrx_half gains the 16 devices of the complement inverters,
   46 devices a half and 92 a lane. On a short slice run at tt (one half with its clock buffer
   and decision loads, the same stimulus for both) the supply current rose from 598.6 to
   683.3 uA, which adds about 0.01 pJ/bit to the lane for its two halves. The lane has not
   been run on the new error stage.

2.19 Data trim recharged from vdd
   lrx_trim recharged its plates only through mid from Nmid_p, so at ss each added unit was
   paid back by less swing. On the trim bench (every 8th code and both sides of each carry of
   bit 3 and above, each code held three launches and read on the last two) the stage reached
   -15.7 and -1.3 ps about code 128 at ss, with 22 falling steps and up to 0.54 ps between two
   reads of one code. The stage now has a two-inverter input buffer whose output ev drives both
   the delay stage and the vdd precharge of bits 3 to 7 (one fin for every 8 units), as in
   lrx_eoff (note 2.14). A first version drove Nmid from the input and only the precharge from
   the buffer. Its precharge then stayed on for the buffer's delay and fought Nmid_n harder
   toward mid code, so the carry steps at ss rose from 0.15 ps at code 8 to 0.43 ps near mid
   code, against 0.23 ps a code. With ev on both, the carries at ss lie between 0.22 and 0.26
   ps against 0.27 ps a code, and the four 64-code segments agree within 4.4 to 5.3 %.

   The balance stage of lrx_half runs at 255 - trim through static inverters, so the time
   difference moves by two units a code and the sum of the two delays stays near its value at
   mid code. The table below gives the trim bench (`signoff sim signoff/lifelinerx.toml trim`,
   one run a corner) before and after.

   ======  =====================  ===============  ============  =========  ===============
   Corner  Reach about code 128   Reach at vrx     Step at vrx   Falling    data_b at codes
           (ps)                   (mV)             (mV)          steps      0/128/255 (ps)
   ======  =====================  ===============  ============  =========  ===============
   tt      -15.5, +8.6 before     203.7, 112.2     1.76          0          43.9/59.5/68.0
           -26.0, +25.7 after     373.8, 369.7     3.16          0          49.3/62.1/74.9
   ss      -15.7, -1.3 before     119.3, -9.7      1.28          22         59.8/75.5/74.2
           -33.5, +33.4 after     341.0, 340.1     2.91          0          66.9/83.6/100.1
   ff      -13.2, +10.2 before    253.8, 197.2     2.17          0          34.1/47.3/57.5
           -21.0, +21.0 after     401.4, 401.1     3.70          0          38.6/48.9/59.5
   ======  =====================  ===============  ============  =========  ===============

   The reach is held at 315 mV at vrx at every corner, 5 sigma of the offset at ff (2.8 ps rms
   of the slice and 28.5 mV rms of the front end through 49.8 ps/V), so 8 bits give 2.9 to
   3.7 mV a code against the 1.9 mV of the budget (trim_step, open). The buffer adds about
   8 ps to both paths at ss at mid code. The slice gain fell at ss from 128.0 to 96.2 ps/V
   (slice bench) and at tt from 76.3 to 69.5 ps/V (trim bench), and did not move at ff. The
   old stage's incomplete recharge made each launch depend on the low time before it, which
   the vrx-modulated edge shortens, and that probably added to the gain; this was not run
   apart. On the loop bench at ss, tap 1 applies 84.4 % of its static weight (88.4 % before)
   and the data decisions land 140.8 to 159.6 ps after the launch (134.5 to 163.9 ps before).
   The model now reads the trim at 0, 32, 64, 96, 112, 144, 160, 192, 224 and 255 beside mid
   code, because the curve is linear.

2.20 Decision net under-loaded in the PD bench
   The PD bench loaded d and d_b with 3.5 fF, while lrx_half hangs the other half's tap-1 bank
   (4.9 fF at the rail codes), its own tap 2 (3.0 fF), a flip-flop and 10 um on them. The bench
   now carries real tap stages, a flip-flop behind lrx_clkbuf and the wires of lrx_half, runs
   tap 1 at codes 0 and 63, and reads each decision at the other half's next edge through its
   tap-1 stage, at the capture edge, and at this half's next edge through tap 2. With tap 2 on
   d, a 0.2 ps lead resolved in 55.8 ps at ss (46.0 ps under the former load). Tap 2 now takes
   the decision through a 4-fin inverter on each net, which leaves 0.37 fF where its bank put
   3.0 fF, and a 0.2 ps lead resolves in 34.2, 48.5 and 27.2 ps at tt, ss and ff (`signoff sim
   signoff/lifelinerx.toml pd`), with no wrong decision or lost hold in any version. A 2-fin
   copy gave more tap-1 weight, but its bank gates settled 83 ps after d at ss, against about
   64 ps left before the next edge passes tap 2 on the latest decision, so 4 fins were kept.

2.21 Weak previous decisions in the tap-1 loop
   The loop bench also judges tap 1 after a weak previous decision, whose PD time difference
   lies 2 ps either side of the data PD's own decision point. Both the vrx of a weak bit and
   that point are read from a static run of both halves in the same bench run (24 levels from
   -80 to +80 mV, taps 32, the other half's decision held low). The point is not at 0 ps,
   because the trims stay at mid code where a trained lane's trim would cancel it. On the
   former trim it lay at +2.1 ps at ss, and a first run with weak bits at +-2 ps about 0 ps
   decided the weak ones (+1.8 to +2.0 ps) as zeros in 30 launches. Tap 2 is judged at codes 0
   and 63 with the own half's decision of two bits before toggling, against a copy of lrx_half
   in which only tap 2's decision is held. The table below gives the worst half and bit case on
   the merged design (19-fin vdd-recharged trim and tap-2 copies, `signoff sim
   signoff/lifelinerx.toml loop`, one run a corner).

   ======  ===============  ==============  ===========  =====================
   Corner  Strong previous  Weak previous   Tap 2 live   Capture setup, hold
                                                         slack net of flop (ps)
   ======  ===============  ==============  ===========  =====================
   tt      100.7 %          100.5 %         100.8 %      64.9, 22.9
   ss      94.0 %           88.8 %          99.7 %       34.3, 48.9
   ff      100.2 %          100.2 %         98.2 %       86.7, 1.0
   ======  ===============  ==============  ===========  =====================

   At ss a weak previous decision lands later still and leaves 88.8 % of tap 1's weight, so
   loop_weight stays open until tap 1 is unrolled. The strong case at ss was 84.5 % on the
   11-fin vdd-recharged trim alone, 90.8 % with the tap-2 copies of note 2.20 and 94.0 % with
   the 19-fin trim stage of note 2.26. The hold slack at ff is 1.0 ps after the flip-flop's
   3 ps.

2.22 Slice over the vrx common mode
   The slice bench sweeps the vrx common mode to -30, 0 and +30 mV about the trip point, with
   the levels within +-400 mV away from the trip point. The stage current rises with the
   common mode, so the gain falls as it rises. Gain (ps/V) and linear range (mV) at -30, 0 and
   +30 mV are given below (`signoff sim signoff/lifelinerx.toml slice`, one run a corner on the
   merged design with the 19-fin trim stage).

   ======  =====================  ===================
   Corner  Gain                   Linear range
   ======  =====================  ===================
   tt      99.6, 68.3, 50.3       200, 120, 120
   ss      133.0, 95.2, 65.5      220, 160, 100
   ff      66.6, 50.2, 29.6       200, 20, 40
   ======  =====================  ===================

   At ff the gain misses 50 ps/V at +30 mV. The linear range at ff is set by the scatter of
   the 20 mV segments, each of which moves the time difference by only about 1 ps. At the trip
   point they read 38.3 to 59.0 ps/V between -160 and +160 mV about a small-signal gain of
   50.2 ps/V, with no trend toward compression, and the segment from -40 to -20 mV reads 23.6 %
   low, which ends the range at 20 mV (160 mV on the former trim).

2.23 Extreme trim and error codes
   The slice bench reads lost edges at vrx -700, 0 and +700 mV for every pair of trim and
   error codes 0, 128 and 255. The loop bench runs the pairs (0, 0), (0, 255), (255, 0) and
   (255, 255) with tap 1 at 63 and vrx within +-250 mV. On the 11-fin trim of note 2.19 the
   slower data input kept only about 40 ps of pulse at the rails of vrx behind a trim or
   balance stage at code 255 at ss, and the error stage behind it lost its edge in 4 launches
   of the slice bench. On the 19-fin stage of note 2.26 the slice bench loses no edge at any
   corner, but the loop bench still loses 8 error decisions at ss with the trim and error codes
   at opposite extremes (4 at trim 0 and error code 255, 4 at trim 255 and error code 0), and
   none at tt and ff. At ss the trim's reach of 196 mV at vrx is 1.4 times the 5 sigma of the
   offset there (144 mV on the 19-fin stage), so a die needs the outermost codes only beyond
   about 7 sigma.

2.24 Decision latency budget
   The loop bench runs the trims and error codes at 255 with a static vrx offset of half the
   offset's 5 sigma in each direction. Sigma at vrx is the slice's 2.8 ps rms through the gain
   measured in the same run and the front end's 21.6, 16.3 and 28.5 mV rms at tt, ss and ff,
   in quadrature (83.4 mV at ss). A decision that keeps its value leaves no edge on d, so its
   time is the rise of its PD grant plus the median grant-to-output delay of the changes. Data
   decisions land within 112.5, 153.5 and 89.7 ps at tt, ss and ff, and error decisions within
   155.8, 203.4 and 124.3 ps (19-fin trim stage). The 140 ps budget is missed at ss, where the
   capture setup slack is still 34.3 ps after the flip-flop's 14 ps.

2.25 Bench cost
   On the same machine, several runs side by side, the slice bench took 306 to 394 CPU s (2.1
   to 2.4 times its former cost) and the loop bench 435 to 623 CPU s (4.4 to 5.5 times), about
   5 to 6 and 7 to 11 minutes of wall time a corner. The loop bench grew from about 10 to 57
   simulated ns: a static run of both halves, a loop run with code and offset segments, and two
   held runs.

2.26 Trim step from the measured offset
   The trim of note 2.19 was sized for a reach of 315 mV at vrx at every corner, 5 sigma of the
   first-cut budget at ff, which left 2.9 to 3.7 mV a code. The offset bench then measured a
   sigma of 36.3, 37.1 and 39.8 mV at vrx at tt, ss and ff (note 7.19), and one trim step set
   its residual (18.9 mV at tt). The delay stage of lrx_trim now has 19 fins against 11, so
   each unit of the bank moves the edge less, and its buffer was grown to match. The trim bench
   (`python3 -m lifelinerx.trim`, one run a corner) gives a reach of 220, 196 and 240 mV
   against 5 sigma of 182, 186 and 199 mV, a step of 1.83, 1.67 and 2.23 mV against 1.9 mV, no
   falling step, and a slice gain of 68.4, 100.5 and 50.9 ps/V at tt, ss and ff. The reach at
   ss and the step at ff cannot both be met in 8 bits, so the reach is kept and trim_step stays
   open at ff. The trim's reach rows are now held to the 5 sigma of each corner.

2.27 Ramp-lock replica
   lrx_ramp is one starved stage of lrx_vcdl (late clock, reset pair, evaluate devices, footer,
   bleeder and output inverter at their own sizes) whose slow node carries five times the
   capacitance of an lrx_vcdl node, a fixed 0.17 fF and a 6-bit bank, each copied five times.
   Its footer is gated by the vrx common mode through 250 kohm from each line and 100 fF, which
   gives 12.5 ns (121 UI at ff with the passives at 0.9). ck0 launches it and an lrx_pd races
   its output against ck180, so slow is asserted when the replica is the later one. A precharge
   pair of 16 and 24 fins recharges the folded node. Its ck_late device sits next to the node,
   because the crossing at lock falls on the falling edge of ck0, and a pair in the order of
   lrx_vcdl dumps its inner node into the node on that edge. The late-clock driver has 4 fins
   against 2 for the larger gate load. At ss the node starts its ramp at 0.664 V at code 0 and
   0.648 V at code 63 (0.638 V with 2x wire), against a supply of 0.665 V.

   A chain of replica stages was tried first. At ss a chain of five lost its pulse at 1.6 fF a
   stage and a chain of four at 2.0 fF, because each stage shortens the high time by its rise
   delay less its fall delay. Trial replicas of one stage with plain capacitors locked the slow
   corner near 0.72 fF a node with folds of 6 and 7, which is under code 0, so the fold is 5.

   Each bank bit is a capacitor to a plate and an lvt nmos from the plate to vss, with 1, 2, 3,
   6, 12 and 24 fins a copy (0.37 to 0.44 ps of switch resistance times capacitance at ss).
   Off, a bit loads the node through its plate's stub and the switch's drain, 0.62 fF for the
   whole bank at 1x wire, so the fixed capacitor is 0.8 fF less that. The small bits are drawn
   larger than binary, so that the weights are binary at 0.5x wire and every carry rises at a
   larger wire load. The first sizing, binary at 1x, fell by 0.27 ps at the 31 to 32 carry at
   ff with 0.5x wire. The bank adds about 0.036 fF a code to one lrx_vcdl node. Against a
   replica with a plain capacitor and no bank, code 0 equals 0.80 fF a node at tt, 0.75 fF at
   ss and about 0.86 fF at ff, since the switches' drain capacitance does not follow cap_scale.
   An off plate at ss with 2x wire goes below -0.08 V only once the node is below 0.27 V
   (0.32 V at tt), under the output inverter's trip.

   The lock of the ramp bench (`signoff sim signoff/lifelinerx.toml ramp`, one run at each
   condition) is given below. The capacitance is that of one lrx_vcdl node which gives the same
   replica delay in the plain-capacitor replica at the same corner and wire load. ck180 reaches
   the PD 82.3 to 82.5 ps after ck0.

   =============  ===========  ===============  ================  ==========  ===========
   Condition      Codes        fF a node        Delay at the      Spare low   Spare high
                  dithered                      later code (ps)
   =============  ===========  ===============  ================  ==========  ===========
   tt             23, 24       1.61, 1.66       83.2              23          39
   ss             4, 5         0.89, 0.92       84.1              4           58
   ff             59, 60       2.92, 2.96       84.4              59          3
   ss, 2x wire    rail at 0    about 0.74       90.6 at code 0    -1          63
   ff, 0.5x wire  61, 62       2.98, 3.02       84.9              61          1
   =============  ===========  ===============  ================  ==========  ===========

   At ss with 2x wire the replica is 8.3 ps later than ck180 at code 0. The plain-capacitor
   replica locks there at about 0.74 fF a node, while code 0 is worth about 0.90 fF, since the
   off bank's load grows with its plates' stubs. The constant ramp of the hand-set trials in
   the LifelineRx architecture, section 1, sits at 1.43 fF at tt and 2.33 fF at ff, and the
   lock lands 16 % and 27 % above those. The slice's gain at the locked codes has not been run.

   Every code was read at each of the five conditions (`python3 -m lifelinerx.ramp --sweep`).
   The decision is monotonic in the code at all five. Above codes 38, 16 and 12 at tt, ss and
   ss with 2x wire the replica does not cross before its reset and the PD reads it late. Over
   the codes at which it does cross, the replica's delay rises at every step, as given below.
   The step at lock is quoted against the replica's delay, which also holds the clock edge and
   the output inverter, so as a share of the ramp itself the step is larger.

   =============  =========  ==================  ========================
   Condition      Mean step  Smallest, largest   Step at lock
                  (ps)       step (ps)
   =============  =========  ==================  ========================
   tt             1.16       0.90, 2.23          1.47 ps, 1.8 % of delay
   ss             1.96       1.41, 4.49          1.53 ps, 1.8 % of delay
   ff             0.71       0.55, 1.29          0.91 ps, 1.1 % of delay
   ss, 2x wire    1.76       1.14, 3.55          on the rail
   ff, 0.5x wire  0.74       0.40, 1.00          0.91 ps, 1.1 % of delay
   =============  =========  ==================  ========================

   The largest steps are at the 31 to 32 carry and, at ss, after the falling edge of ck0, where
   the node is discharged by the late evaluate device alone. The 0.6 % that a tracking fine bit
   may move (design review P3) is not met, and lrx_vcdl does not carry the bank yet. The
   search's tests (`python3 -m pytest tests/test_ramp.py`) and the wire-load check pass.

2.28 Time step of the slice and trim benches
   The slice bench ran with a 2 ps maximum time step, as the lane. Its linear range is read from
   20 mV segments, each of which moves the PD time difference by only 0.6 to 2 ps, so an error of
   a few tenths of a ps in an edge time ends the range. At ff with a 2.1 fF ramp capacitor (note
   2.29) the bench read 102.5, 75.1 and 55.0 ps/V of gain and 200, 180 and 40 mV of linear range
   at -30, 0 and +30 mV with a 2 ps step. With reltol at 1e-4 the figures did not move. With a
   1 ps step they were 104.5, 79.5 and 59.3 ps/V and 220, 300 and 160 mV, and with 0.5 ps 104.7,
   79.6 and 59.4 ps/V and the same ranges. On the cells before note 9.11 a 0.5 ps step gave
   64.2, 47.6 and 33.9 ps/V and 220, 180 and 120 mV at ff, against 66.6, 50.2 and 29.6 ps/V
   and 200, 20 and 40 mV at 2 ps. The 20 mV range at ff was the step's, and the gain at +30 mV
   still misses. A 1 ps step about doubles the bench's wall time (303 to 598 s for the slice at
   ff with other runs on the machine). The trim bench at
   ff on the same cells read a reach of 261.6 mV and a largest step of 2.29 mV at 1 ps, against
   240 and 2.23 mV at 2 ps, because the slice gain at code 128 that refers both to vrx is read in
   the same run. The lane, loop, offset and characterisation decks still run at 2 ps, and how much
   of lane_residual that step accounts for has not been measured.

   The sign-off's slice and trim benches still run at 2 ps. The 1 ps step ran at every corner
   only on the cells of note 9.11, which are not built, so slice_linear_range stays listed with
   the 0.5 ps figure at ff beside it. On those cells the slice bench at 1 ps read the figures
   below at -30, 0 and +30 mV, with no lost edge (`signoff sim signoff/lifelinerx.toml slice`,
   one run a corner), and slice_linear_range was met at every corner.

   ======  =====================  ===================
   Corner  Gain (ps/V)            Linear range (mV)
   ======  =====================  ===================
   tt      100.5, 73.8, 52.0      180, 280, 140
   ss      137.6, 99.7, 72.2      200, 300, 140
   ff      66.0, 49.1, 35.0       220, 300, 140
   ======  =====================  ===================

2.29 Ramp capacitance set by hand
   Before the ramp lock is built, the slow-node capacitor of lrx_vcdl (Cdfe_slow and Cref_slow,
   0.8 fF) was set by hand at one corner a run to see whether a held ramp keeps the slice's
   linear range. With plain capacitors it does. The slice bench (2 ps step, 1-fin PD reset pair)
   read the figures below at -30, 0 and +30 mV of common mode about the trip point, with no lost
   edge in any run.

   ======  ==========  =====================  ===================
   Corner  Capacitor   Gain (ps/V)            Linear range (mV)
   ======  ==========  =====================  ===================
   tt      1.3 fF      124.3, 94.7, 64.1      180, 260, 100
   ff      1.6 fF      89.4, 70.5, 48.4       200, 300, 100
   ff      2.1 fF      104.7, 79.6, 59.4      220, 300, 160 (0.5 ps step)
   ======  ==========  =====================  ===================

   A lock that lands near 0.8 fF at ss, 1.3 fF at tt and 2.1 fF at ff therefore meets slice_gain
   and slice_linear_range at every common mode. Twelve earlier bank variants, with switched
   capacitors and changed footers and bleeders, read 60 to 100 mV of linear range at tt with the
   2 ps step. They are not in the repository, and whether the step or the bank set their range
   has not been measured.

   The trim's reach in mV is its delay over the slice gain, so a gain held near 95 ps/V at the
   trip point at every corner cuts the trim's reach at tt and ff below its rows (about 155 and
   142 mV on the present trim, scaled from the trim bench's figures by hand) unless the trim is
   widened, which its 8 bits cannot do without missing trim_step at ss. The replica of note 2.27
   locks at 1.61, 0.89 and 2.92 fF a node at tt, ss and ff, above these targets at tt and ff,
   and the slice has not run at those capacitances.

3. Deserialiser and clocks
--------------------------

3.1 TSPC setup time
   With 1-fin input PMOS devices a falling D needed about 20 ps of setup at ss, leaving 5 ps.
   2-fin devices bring it to 14 ps, a 12.7 ps margin.

3.2 Operating point with dynamic nodes
   With many TSPC flip-flops the DC solution gave NaN, because the BSIM-CMG models add no gmin
   and the dynamic nodes float. Every deck that includes lrx_deser or a switched bank carries
   `.options rshunt=1e9`, which leaks under 1 mV on a held node over one 1.5 GHz phase.

3.3 Error decisions captured late
   Error decisions land after the next launch edge of their own phase at ss, so the first error
   flip-flop of each half captured the previous value. Each half's error bits are now shifted
   on the other phase: half A's on ck180, loaded with ldb, and half B's on ck0, loaded by a new
   load clock (lde, from the divider's second stage) one clock period after lda, where half B's
   error bit of the word has reached the last stage. A run of lrx_deser alone with PWL
   decisions (data at 150 ps and errors at 210 ps after launch at ss, 110 and 150 ps at tt, 80
   and 105 ps at ff) put dq and eq in the same word with 0 errors in 48 bits at each corner.
   The error hold slack at ff is the smallest margin left (8.2 ps in the loop bench, 2.10); the
   run with errors at 105 ps at ff captured correctly with 13 ps less.

3.4 Load clocks sized to their loads
   Xldb2 drove eight flip-flops with the 3 fins that Xlda2 used for four, and Xlde2 four with
   2 fins. Every load-clock and word-clock driver of lrx_deser is now sized to a fanout of about
   5. In a run of lrx_deser behind lrx_clkbuf at ss, the delay to lda, ldb and lde fell from
   35.0, 35.7 and 38.0 ps to 25.4, 23.0 and 22.3 ps, their rise times from up to 39.8 ps to
   14.5 to 14.9 ps, and the word clock's delay from 54.8 to 36.3 ps.

3.5 Flip-flop setup and hold
   The flop bench (`python3 -m lifelinerx.flop`) drives the data through a PD-like driver into
   the lane's decision load and clocks the flip-flop from lrx_clkbuf, sweeping the data against
   the clock in 1 ps steps, each after a settling edge. It gives setup 9.2, 11.8 and 6.8 ps and
   hold 2.2, 2.5 and 1.7 ps at tt, ss and ff (falling data sets the setup, rising data the
   hold). The loop bench subtracts 14 ps of setup and 3 ps of hold from its capture slack, and
   the flop bench holds the flip-flop to both in its rows flop_setup and flop_hold.

4. Lane
-------

4.1 CPU time
   The first whole lane ran at about 50 CPU seconds per simulated nanosecond, about 28 CPU
   minutes for the full 31.8 ns run, against a limit of 10 CPU minutes. Three attempts were
   measured on the same 6 ns section of the lane, six runs side by side on eight cores:

   ==========================  ==========  ======================================
   Attempt                     CPU time    PD time difference against 1 ps, KLU off
   ==========================  ==========  ======================================
   1 ps step, SPARSE           305 s       reference
   KLU                         270 s       0.008 ps
   KLU, 2 ps step              215 s       0.05 ps
   KLU, 2 ps step, bypass      220 s       not compared
   KLU, 3 ps step              136 s (*)   0.12 ps
   KLU, 4 ps step              127 s (*)   0.19 ps
   KLU, 8 ps step              stopped     the run ended at 0.2 ns
   ==========================  ==========  ======================================

   (*) four runs side by side, so not comparable with the six-run figures.

   Two more attempts looked at the source breakpoints on the same section with KLU and a 2 ps
   step. Holding the transmitters still removed 5 % of the time points and no CPU time, and
   clock edges that coincide with the transmitter's bit edges saved 8 %, so the transmitters'
   breakpoints are not the cost (the clocks' are; see the fourth attempt below).

   KLU with a 2 ps step was kept, because the longer steps move the PD time differences by more
   than a tenth of the 2 ps margin of the specification. The full lane then took 1198 to 1322
   CPU seconds at tt in three sign-off runs of .ci/run, and 1462 s in a fourth, in which the ff
   lane reached 31.5 of its 31.8 ns when the bench's 25-minute time-out stopped it.

   The fourth attempt read the time steps of an 11 ns section at tt. 40 % of its 12182 time
   points were steps under 0.05 fs, in runs of about 16 after every corner of the two clock
   sources. The pulse times were written to seven digits, so each corner of ck0 lay about
   0.03 fs from the coincident corner of ck180: too far apart for ngspice to merge the two
   breakpoints (it merges them below ten times its minimum step, 2e-22 s here), and close
   enough that the step after the first, a tenth of the gap to the next, started near 0.01 fs
   and took about 16 doublings to reach 2 ps. The earlier breakpoint attempts had moved the
   transmitters, not the clocks. The clock sources are now written to full double precision (a
   test checks that the corners of the two phases agree within 1e-22 s), and the lane keeps
   only its probes in memory. On the section (the seven-digit run was one of seven side by
   side on eight cores, the others one of two to four):

   ===============================  ==========  ===========  ==========================
   Run (11 ns at tt, one thread)    CPU time    time points  largest PD time difference
                                                             against 1 ps, reltol 1e-4
   ===============================  ==========  ===========  ==========================
   2 ps step, seven digits          432 s       12182        0.05 ps data, 0.18 ps error
   2 ps step, full precision        342 s       6909         0.06 ps data, 0.11 ps error
   3 ps step, full precision        248 s       5174         0.11 ps data, 0.30 ps error
   4 ps step, full precision        223 s       4439         0.44 ps data, 1.00 ps error
   5 ps step, full precision        stopped                  the run ended at 0.29 ns
   ===============================  ==========  ===========  ==========================

   The differences are taken over the launches after the data reaches the PDs (after 6.2 ns).
   Looser trtol (14), chgtol (1e-13) and reltol (2e-3), and Gear integration, each moved the
   time points by under 1 % before the fix. The 2 ps step is kept. Run side by side with the
   previous netlist, the full lane at tt took 1020 CPU seconds against 1435 s, both with 0
   errors, 0.240 pJ/bit and a minimum PD time difference of 26.20 ps; the PD time differences
   of the 254 counted bits of the two runs differ by at most 0.021 ps. Evaluating the 992
   BSIM-CMG devices at every Newton iteration (3.8 a time point, 10 to 13 ms an iteration) is
   the remaining cost, and the deserialiser holds 399 of the devices. The limit stays open in
   signoff/pending.

4.2 A run that stopped early looked complete
   With an 8 ps maximum step ngspice stopped after 0.2 ns and still ran the rest of the control
   block. The lane now checks that the waveform reaches the stop time.

4.3 Error offset at the top of its range
   The TIA rails on the long channel, so the PD time difference saturates near 26 ps at tt and
   the data level in ps is set by the bleeder of lrx_vcdl, not by the channel. The search then
   asks lrx_eoff for about 26 ps, the top of its 28 ps range at tt, and the error code rails at
   255. The data path is not affected. The fix (a smaller bleeder or a gain step) waits for the
   model and the logic, and the item stays open in signoff/pending.

4.4 Error bits at the error PD's zero
   The first lane trained on the model (tt, 128 counted bits, codes from the RTL) captured 6
   error bits on the long channel and 7 on the short one that disagreed with the sign of their
   error PD's time difference. Every one of them lay between -0.4 and 0 ps. The time difference
   is read where the two inputs cross vdd/2, while lrx_pd compares them at its own threshold,
   and the output edge of lrx_eoff slows at high codes, so the two differ by a few tenths of a
   ps. Because dLev puts half the ones within about 1 ps of the error PD's zero, such bits are
   common. The lane now judges only bits with at least 1 ps of time difference (eq_disagree),
   and prints the count over every bit (eq_disagree_all) and the bits not judged
   (eq_unjudged). The band was first 0.5 ps, but the lane at ss with the error stage of note
   2.14 captured 11 ones between -0.74 and -0.06 ps, all on the same side, which is the PD's
   own threshold against the vdd/2 crossings and not a wrong capture. A late capture, as in
   finding R11, gives disagreements of any size and is still caught.

4.5 Model and transistors apart on the smallest margin
   On the first trained lane at tt (long channel, 128 counted bits, RTL codes CTLE 15, gain 0,
   taps 49 and 25), offset, cursor, h-1, h1 and h2 fitted to the same bits agreed within 4.4 %
   of the cursor (8.28 ps on the model, 8.14 ps on the transistors), but the smallest PD time
   difference was 6.95 ps on the model and 5.24 ps on the transistors, 32.5 % apart. The
   transistor times scatter about the model's by 0.99 ps rms. A shift of the model's clock
   phase lowers that to 0.90 ps at +5 ps, separate phases for the two halves do no better, and
   no victim or aggressor term up to 10 UI, no product of neighbouring bits and no half offset
   explains more than a tenth of it. A run with a 1 ps maximum step moved the PD times by at
   most 0.09 ps, so the scatter is not numerical. The smallest margin is set by bits that lie
   about two standard deviations of this scatter below the model, so model_agreement stays
   open in signoff/pending until the model carries the missing term.

   The lanes of 2026-12-21 on the error stage of note 2.14 (254 counted bits, both channels,
   codes trained by the RTL at each corner) confirm it. The model's minimum lies 40.4, 18.7
   and 38.8 % above the transistors' on the long channel at tt, ss and ff, and 34.1, 24.4 and
   29.9 % on the short one, while the fitted terms agree within 6.2 % of the cursor. At tt on
   the long channel the transistors show h-1 of 1.33 ps against the model's 0.49 ps and a
   residual h1 of -0.68 ps against -0.09 ps, so the model's sampling instant or aperture is
   still early against the transistors and tap 1 cancels less of h1 than the model assumes.

4.6 Fewer counted bits for the CI time
   A lane of 128 counted bits, one PRBS7 period and one bit, ran at tt, ss and ff on
   2026-12-21 (``python3 -m lifelinerx.lane --count`` at its default changed to 128, three
   lanes beside the offset bench at each corner). Each took 2177 to 2319 CPU s against 2900 to
   3100 s for 254 bits, with 0 errors on both channels and the same minimum PD time difference
   at tt and ff (8.80 and 7.23 ps long, 6.25 and 4.80 ps short). It is not kept: review finding
   L2 asks that every PRBS7 pattern reach both halves, and with an odd period that takes two
   periods, so the lane keeps 254 counted bits and the CPU time stays open (ci-two-cores).

4.7 Run length fixed per channel
   The tail after the counted bits was a constant for each channel name, and the deserialiser's
   words were found by a free search, so a channel longer than its tail allowed would be aligned
   on the idle zeros and report deserialiser and error-bit faults that were not there. The tail
   is now the channel model's pulse-peak delay (5.43 ns long, 1.56 ns short), 0.5 ns for the
   receiver, the deserialiser's 13 UI and one period for the word clock. The PD decisions are
   searched only within the channel delay and 0.5 ns, the words are placed by the 13 UI
   latency, and a run that does not hold the counted words fails with the measurement's error.
   At tt the first counted launch came 28 ps after the pulse-peak delay on both channels, and
   the placement chose the same words as the old search.

4.8 Word clock later than half a period
   At tt clk_1g5 rises 93 ps after its ck180 source edge, more than half a period, so the first
   word-clock edge after the first launch came before the first ck180 edge that the lane had
   listed, and the first run on the new placement stopped with the measurement's error. The
   ck180 edges are now listed from the source's first edge, with a synthetic test of the 93 ps
   case.

4.9 A replay that could not fail
   The replay padded the recording with 2048 bits of its own PRBS7 continuation, so the checker
   locked and counted on the padding (a lane that sent PRBS15 passed with 37 words counted).
   Only the recording's whole words are now fed, from the gearbox's first slot, and the checker
   is read on the word that counts the last recorded one. The first word is predicted from idle
   zeros, so a clean recording locks on words 2 to 5, and the replay fails unless the counted
   words are the recording's words less five, with no error and no all-zero word. 254 bits
   give seven words and two counted words.

4.10 Model and transistors after the common-mode and sampling terms
   With the front end of note 1.18 and the model of notes 6.11 to 6.13, the lanes of 2026-12-22
   (python3 -m lifelinerx.lane at each corner, three side by side) give model_agreement of 0.28
   and 0.69 % at tt on the long and short channels, 4.46 and 2.76 % at ss and 10.75 and 9.76 %
   at ff, against 40.4 and 34.1 % at tt before. The per-bit residual is 0.31 and 0.26 ps at tt,
   but 1.00 and 0.74 ps at ss and 0.72 and 0.68 ps at ff. At ss the fitted offsets differ by
   0.66 ps (0.02 ps on the model, 0.67 ps on the
   transistors), which is the data trim of the model's trim code at ss, where the trim folds
   back (note 6.10, trim-range-ss), and the residual h1 differs by 0.43 ps, where tap 1 sits at
   its rail and the loop applies 88 % of its weight, a term that the model does not carry yet.
   At ff the model's pre-cursor is 1.04 ps on the long channel against the transistors' 0.44 ps
   (0.51 against 0.02 ps on the short one), where the windows at 300 mV are noisy (note 6.13).
   Notes 6.15 to 6.17 mend the ff windows, the trim's reading and the loop weight. The lanes
   after them give a per-bit residual of 0.38 and 0.39 ps at tt, 0.96 and 0.72 ps at ss and
   0.21 and 0.27 ps at ff, with model_agreement of 5.05 and 2.19 % at tt, 7.27 and 2.62 % at ss
   and 0.54 and 1.02 % at ff.

4.11 Lane at 16 Gb/s
   The bit period is a setting of the lane, its characterisation and its model
   (``python3 -m lifelinerx.lane --rate 16``). The blocks are characterised on 8 GHz clocks,
   the model is built and the RTL trained at a 62.5 ps UI, and the long channel's deck runs
   with the trained codes. The static run's level and code changes keep their place in the
   period (120 ps after a launch at 8 GHz, 160 ps at 6 GHz). The aperture sweeps keep their
   span of 83.3 ps a side, because the window follows the clock edge. The channels are
   unchanged. At 12 Gb/s every generated deck and the typical model's figures are the same as
   before, byte for byte.

   The lane16 bench ran once at tt (``signoff sim signoff/lifelinerx.toml lane16 --corner tt``
   on commit 02a9bdc, alone on the machine). Its figures are given in the table below.

   ==============================================  ==============================
   Figure                                          lane16, tt
   ==============================================  ==============================
   PRBS7 errors, long channel with aggressors      0 of 254 counted bits
   PD, deserialiser and missing-edge faults        0, 0, 0
   minimum PD time difference                      5.91 ps (model 5.79 ps)
   model_agreement, per-bit residual               2.15 %, 0.43 ps rms
   fitted terms, model against transistors         3.1 % of the cursor (h1)
   trained codes CTLE / gain / tap 1 / tap 2       15 / 3 / 63 / 25
   trims, error codes, clock phase                 115 and 115, 159 and 159, 75.8 ps
   model eye at the trained codes                  0.443 UI at 1e-12
   largest sampled vrx over the linear limit       0.85
   energy                                          0.207 pJ/bit
   CPU time, wall time                             820 s (deck 487 s), 12.4 min
   ==============================================  ==============================

   Nothing failed, and no step of the lane was mended. The deck's waveforms, from a run by
   hand with the same figures, were read first. The data PD inputs reset 33 to 36 ps after
   their launch and rise 79 to 98 ps after it, at least 27 ps ahead of the half's next launch,
   and no edge is lost. The error PD inputs rise 0 to 18 ps after that next launch, so each
   error edge is taken from its own data edge, as at ss at 12 Gb/s (note 7.9), and no captured
   error bit disagrees with its error PD. The words on the 2 GHz word clock match the PD
   decisions, and the replay into the RTL passes.

   The margin is smaller than the 8.91 ps of the 12 Gb/s lane at tt (lanes of 2026-12-22).
   Tap 1's loop weight after the other half's decision toggles is 93.1 to 94.0 % at 8 GHz
   clocks, against 99.4 to 99.9 % in the typical model at 6 GHz, and the RTL trains tap 1 to
   its rail, 63 (tap-range-h1). Only tt has run at 16 Gb/s, as the row asks.

   With the channel-dependent start the bench ran again at tt (``signoff sim`` on the merge of
   this rate setting with the table start, commit c122288 on a side branch, 827 CPU s and 12.7
   minutes). PROBE estimated the channel at 137 (entry 3, CTLE 15 and gain 6), the RTL trained
   CTLE 15, gain 3, taps 63 and 26 with error codes 158, and the deck gave 0 errors in 254
   bits, a minimum PD time difference of 5.99 ps, model agreement 2.09 % and a per-bit residual
   of 0.43 ps rms.

5. Logic
--------

5.1 Unknown trims for one word after calibration
   The trim table's read port is registered, and during CAL_DATA it read the entry of the
   setting under search, which is written only when that search ends. On entering CAL_ERROR the
   last such read was still unknown for one word and reached trim_a and trim_b, and the driver
   of the stand-in run stopped on an unknown code. The table is now used one word after it is
   full, so the read port has fetched the entry of the codes in use first.

5.2 A stopped case left only passing checks
   A sampler error raised in the driver coroutine ended the cocotb case before its checks ran.
   The record then held only the checks made before training (the linear limit against the
   error offset's range), which could all pass, so the bench could print failures = 0 for a
   case that never trained. Every case now ends with a check `completed` that fails unless the
   case reached its end, and the bench exits with status 1 when one fails.
5.3 All-zero words after lock
   An all-zero word predicts itself, so a lane stuck at zero after lock counted no errors.
   PRBS7 has at most six zeros in a row and PRBS15 at most fourteen, so each checker now counts
   an all-zero word after lock as 32 errors and sets FLAGS bit 2, which the counters' clear
   also clears.

5.4 CTLE driven to its top code on the short channel
   With the slice's sampling windows measured at each line level (note 6.13), the model carries
   0.4 to 0.6 ps more pre-cursor on the short channel at every CTLE code, as the transistors do
   (1.09 ps on the tt lane against 1.24 ps on the model, long channel). The CTLE loop
   zero-forces the pre-cursor, so it drove the short channel to code 15, where the largest
   sample lay above the linear limit at gain code 0, and the logic bench failed status_clean
   (gain_floor) and largest_sample (0.2622 against 0.26) on the typical model. PEAK now lowers
   the CTLE code and a ceiling of the CTLE loop while a bit exceeds the limit at gain code 0,
   and the taps adapt once more there. On the typical model the short channel trains to CTLE
   code 12, gain code 0 and tap 1 at code 0, with every check passed. Tap 1 at its lower rail
   shows that the short channel is over-equalised at that code, so a CTLE criterion that looks
   past the pre-cursor is still needed (ctle-short-overpeak).

5.5 One calibration per half
   DC operating points of the front end under mismatch give the same offset at vrx at CTLE
   codes 0 and 15 and gain codes 0 and 7 (note 1.19), so the data trims are calibrated once,
   at the start setting, and the 128-setting trim table is removed. Yosys (`read_slang
   rtl/*.sv --top lrx_logic; synth -top lrx_logic; stat`) counts 1042 flip-flops against 3129
   before. Training on the typical model takes 9902 and 11090 words on the long and short
   channels against 34454 and 34256, and the logic bench takes 103 s against 243 s, with no
   failed check. TIMEOUT_CAL is 512 words, twice the longest single search.

5.6 The ceiling stand-in trained at seed 1
   With the shorter calibration, the stand-in's noise reaches adaptation in another order, so
   the ceiling case (tests/cases/standin_ceiling.toml) reached DONE at seed 1 and its strict
   listed miss failed. Over seeds 1 to 3 the case timed out at every seed before the change
   and only at seed 3 after it, in ADAPT2, about 120 words past TIMEOUT_ADAPT2 at CTLE code 9.
   The listed miss now runs at seed 3. A slow ADAPT2 at the lowered CTLE code remains.

5.7 Loops that crept without turning back
   The lane at ff on the merged trim, tap-2 copies and one calibration a half trained the short
   channel's gain code only to 2 at CTLE code 7, and ADAPT then raised the CTLE code to 15 with
   tap 1 at its lower rail. At that code tap 2 and dLev crept by one code every few thousand
   words and never reversed, so ADAPT timed out at 17424 words (status 1025) and the largest
   sample stayed at 0.368 against the limit of 0.30. The logic bench on that lane's model
   (`python3 -m lifelinerx.logic_bench --model build/lane_ff/model.json`) failed the same five
   checks. Every loop, not only the CTLE loop, now settles after CTLE_QUIET words without a
   step. PEAK then runs, and both channels train on that model with no failed check (largest
   sample 0.241 long, 0.261 short); the typical model's bench also gives no failed check. The
   gain search now ends higher than with the trim table on both lanes' short channels (gain 1
   at ss, 2 at ff), which was not traced further.

5.8 The ceiling stand-in after the loops settle
   With every loop settling after CTLE_QUIET words without a step (note 5.7), the ceiling case
   (tests/cases/standin_ceiling.toml) reached DONE at seed 3, in 12606 words, and its strict
   listed miss failed; at seed 1 it timed out. At seed 1 PEAK leaves CTLE code 8, where tap 1
   dithers between codes 38, 39 and 40 and the error codes between 185 and 187 through ADAPT2,
   so no interval of CTLE_QUIET words passes without a step, and ADAPT2 times out at 18150
   words. Seed 2 reaches DONE at code 9 in 16500 words. Both cases stay in
   tests/test_logic_rtl.py: the seed-3 case now passes and the listed miss is the seed-1 case.
   A slow ADAPT2 at the lowered CTLE code remains; a dither band around the quiet test is not
   built.

5.9 Channel-dependent start
   From the fixed start (CTLE 7, gain 7) the long channel spent about 1000 words stepping the
   CTLE code to 15, and PEAK then found a bit over the linear limit at CTLE 15 and sent the
   sequencer back to ADAPT one gain step lower, so DONE came at 8646 words at tt. The sequencer
   now measures the channel before adaptation: PROBE counts the share of ones below three
   eighths of the linear limit at CTLE code 0, after a gain search at that code, and a table
   of four entries gives the CTLE and gain codes to start from. The estimate was 119 to 128 on
   the long channel and 0 on the short one at tt, ss and ff (`make adapt`, doc/training.rst),
   so the edges (24, 60, 96) leave wide bands on both sides. Both channels lock from both
   starts at every corner, the table start in 4026 to 5016 words on the long channel against
   7524 to 9240 from the fixed start. The codes agree within two steps of tap 1 and tap 2,
   except at ss and ff on the long channel, whose gain search at CTLE 15 ended one gain code
   lower (4 against 5, dLev 36 against 43 at ss) because a 64-word window there held a bit over
   the limit, which the fixed start's PEAK window at CTLE 15 did not. The first run of make
   adapt, on freshly characterised models, gave gain 5 at ss, so the outcome turns on whether
   a window sees the rare largest sample. Both are inside the linear limit. The lane at ss
   (`make lane CORNER=ss` on commit 08fe7d7, 1448 CPU s) trained the long channel from entry 3
   to CTLE 15, gain 5, taps 63 and 21 and gave 0 errors in 254 bits with a minimum PD time
   difference of 12.98 ps (12.81 ps from the fixed start), and the short channel 0 errors
   with 15.02 ps.

5.10 Listed miss of the ceiling stand-in kept on the fixed start
   With the table start the ceiling case (tests/cases/standin_ceiling.toml) began at CTLE 12
   and gain 2 and reached DONE at seed 1, so its strict listed miss failed. The case is kept as
   it was, on the fixed start through LRX_START, and stays a listed miss. A new case trains the
   same stand-in from the table start and passes at seed 1.

6. Model
--------

6.1 Characterisation CPU time
   The first aperture deck held the clock buffer, both halves and the deserialiser, with a
   1 ps step and no KLU. One aperture run of 44 clock periods took 350 s of wall time at tt,
   two side by side, which put the model bench far beyond a few CPU minutes a corner. The
   decks now hold half A alone, with tap 1's decision held high and the deserialiser's clock
   input replaced by its capacitance at ck0 (1.78 fF at tt, from an AC run of lrx_deser in the
   same bench). With KLU and a 2 ps step, each aperture run takes about 60 CPU s and the
   static run 73 CPU s at tt. The aperture centre moved from 36.0 to 38.3 ps (p path) with the
   lighter, measured clock load.

6.2 Error offset read with the trim
   The first static run changed the trim and the error codes in the same code set. The
   reference stage's output edge then changed with the trim, and the error offset at code 255
   read -5.8 ps. The trim and error codes now step in separate sets, and the error offset at
   tt is -24.3, -11.2, -1.4, +3.3 and +6.4 ps at codes 0, 64, 128, 192 and 255.

6.3 Area reader and subcircuit parameters
   The deserialiser's inverter takes its fin count as a subcircuit parameter, which the first
   area reader could not read. It now expands every instance with its parameters.

6.4 Statistical eye CPU time
   The first ISI distribution shifted every row by fancy indexing and took 5.5 s an eye (167
   phases, about 100 terms). Shifting each row by slices takes 0.8 s, and the Gaussian tail is
   summed over 18 sigma about the threshold with the mass below it taken whole.

6.5 Front end out of the slice's linear range
   The model bench at tt samples up to 1251 mV at vrx on the long channel and 1730 mV on the
   short one, against a linear range of 260 mV (the slope of the static curve within 20 % of
   65 ps/V), because the front end has no gain step yet (review findings R8 and F2). The
   clipped static curve then hides the ISI: the taps settle at codes 31 and 32, the eye with
   both taps at code 32 is as wide as the trained one, and the printed eyes (0.79 UI long,
   0.90 UI short at tt) rest on a linear front end that the transistors do not have. The rows
   model_peak_long and model_peak_short hold the ratio, and the eye rows stay pending.

6.6 Error offset short of the data level
   On the clipped slice the data level is 26.4 ps at tt, while lrx_eoff reaches only 6.4 ps
   above its mid code, so both error codes rail at 255 (review finding R4). The rows
   model_dlev_long and model_dlev_short hold the difference.

6.7 Error edges at ss
   At ss the error edges of codes 0, 64, 192 and 255 paired with the data edges 136 to 158 ps
   apart, as in review finding R11, and the first model run at ss stopped on them. The error
   offset now keeps only codes whose edge lies within a UI of the data edge and rises with the
   code (at ss only code 128, at -7.1 ps), counts the others (error_codes_lost = 4 at ss), and
   the error codes are chosen among the kept ones. The data path is not affected.

6.8 Agreement with the committed lane at tt
   With the committed lane codes (CTLE 11, taps 32, phase 27.78 ps) and the lane's bits and
   aggressor seeds, the committed tt model gives a minimum PD time difference of 26.13 ps and
   a fitted cursor of 26.43 ps, against 26.20 ps and 26.43 ps from the transistor lane and
   its code search. Both sit on the clipped plateau of the slice (section 6.5), so this checks
   the model's timing and phase conventions, not its linear response.

6.9 Error edges paired with the wrong launch at ss
   After the delayed reset of note 2.9 the error edges of the characterisation deck at ss
   (static run, vrx at +100 mV) reach the error PD 135 to 144 ps after the launch on the
   error-code path and 165 to 172 ps after it on the reference path, against the next launch
   at 166.7 ps. The one-period window from each launch then took the previous launch's
   reference edge whenever the reference edge slipped past the window (tap 2 at code 0, error
   code 0). Error code 0 gave 137.0 ps in one launch and -28.2 ps in the next, and their mean
   of 54 ps lay inside a UI, so the ordering rule dropped every code above it, code 128 too,
   and the model bench stopped at ss. The aperture bench was not affected, because it reads
   only the data edges. Each stage delay is now taken from the data edge at the stage's input
   to the first output edge after it, before the data edge of the next launch on the same
   path, and a launch with no edge there, or two, gives no value. The deck runs one launch
   longer, so that the last launch has its bound. The codes are ordered outwards from code
   128, so that a stray code drops only itself, and code 128 is read from the mid-code set
   rather than from the last tap set (E(128) at tt moved from -2.19 to -2.17 ps). With these
   changes the model bench ran at ss (`signoff sim signoff/lifelinerx.toml model --corner ss`),
   with no error code lost. The tt bench gave the same codes and eyes as before.

6.10 Error offset and trim folding back at ss
   In the same ss run every error edge is present, but lrx_eoff's delay falls above code 128.
   The table gives the error offset E from the ss and tt model benches, and the data trim's
   step, the mean PD time difference against mid code, from the static runs of the tt bench and
   of a run of the same ss deck by hand (its error offsets agree with the bench's within
   0.01 ps).

   ======  =====================================  =====================================
   Code    E at ss / tt (ps)                      Trim step at ss / tt (ps)
   ======  =====================================  =====================================
   0       -28.2 / -27.3                          -17.1 / -16.0
   64      -13.2 / -13.9                          -6.8 / -7.8
   128     -8.6 / -2.2                            0 / 0
   192     -11.4 / +6.5                           +2.2 / +5.7
   255     -16.9 / +12.3                          +1.7 / +9.2
   ======  =====================================  =====================================

   The model keeps codes 0 to 128 of E at ss and lists 192 and 255 as unordered
   (error_codes_unordered = 2), so the highest error offset at ss is -8.6 ps and model_dlev
   misses by 31.5 ps on the long channel and 34.7 ps on the short one. Note 2.11 traces the
   loss of lrx_eoff's range at ss to its bank, which no longer recharges between launches at
   the top codes. The data trim, a stage of the same kind, also gives less delay at code 255
   than at 192 at ss, and its range above mid code there is +2.2 ps; its cause was not traced
   further. Both stay open in signoff/pending (eoff-range, trim-range-ss).

6.11 Near-end crosstalk dropped by the model
   The model's samples ran from -8 to +119 UI about the victim's cursor, but the near-end
   crosstalk reaches the receiver about a channel delay (65 UI on the long channel) before the
   victim's bit that it is sent with, so most of its pulse was missing from the PD times, the
   eye and the sampler. Every aggressor is now summed over the whole 64 ns span of its pulse,
   and in the sampler each aggressor's symbols are drawn when its crosstalk first reaches the
   receiver. At tt the near-end crosstalk at vrx is 4.2 mV rms summed whole against 0.8 mV in
   the old window, and eye_long fell from 0.711 to 0.700 UI.

6.12 Common mode not modelled
   The model kept only the differential block of the channel, the front end's common-mode path
   was not characterised, and the slice was a function of u alone. The channel's mixed-mode
   eight-port is now solved with the receiver's common-mode load, an in-phase AC run gives the
   front end's common-mode transfer and input impedance at CTLE code 8 for every gain code
   (CTLE codes moved it by 0.7 % of its peak at tt), and each path's delay curve comes from the
   static run, so that the PD time follows both lines. On the front end before note 1.18 this
   took eye_long from 0.700 to 0.667 UI at tt.

6.13 One aperture for both paths
   On a strong bit the slow path integrates later and longer (44.1 ps centre and 27.0 ps width
   at 300 mV against 37.6 and 14.7 ps at 50 mV at tt), but the model used one small-signal
   window for both paths. The aperture runs are now made at 50, 150 and 300 mV, each path reads
   its sample through the windows about its own line's level, and the eye keeps the 50 mV
   windows. The four added decks cost about 78 CPU s a characterisation at tt. Negative slopes
   of a window are dropped before it is normalised, because at 300 mV the DFE path's full step
   is only 0.26 ps and its window is noisy.

6.14 Pulses of every code kept in memory
   With the windows of note 6.13 a code set's family of pulses holds about 9 MB, and training
   over every CTLE and gain code of both channels kept 2.6 GB in each lane process. Three lanes
   and a model characterisation side by side ran out of the machine's 23 GB, and the kernel
   stopped the tt lane. The model now keeps the pulses of the last eight code sets, and a
   training of one channel peaks at 0.33 GB with the same codes.

6.15 Windows by level rippled at ff
   At ff the DFE path's step at 300 mV is only about 0.12 ps, and the runs ripple by up to
   0.17 ps after the window, alike in the p and n runs, which points to the time steps that
   the step's breakpoints set. Dropping negative slopes kept the rising half of that ripple as
   late weight, so the +150 mV window's centre read 51 ps and the model's pre-cursor was
   1.04 ps against the transistors' 0.44 ps on the long channel. Each window is now the slope of
   the least-squares non-decreasing fit of its share, clipped to 0 and 1. The ff lane's per-bit
   residual fell from 0.72 and 0.68 ps to 0.21 and 0.27 ps (long, short).

6.16 Trim read too coarsely at ss
   The model read lrx_trim at five codes and drew a straight line from 64 to 128, but at ss the
   curve is flatter near mid code, so the model's calibration chose about code 117 where the
   transistors needed 113, and the ss lane kept a fitted offset of 0.67 ps. The trim is now
   read at 0, 64, 96, 112 to 136 in steps of 4, 144, 160, 192 and 255, and the ss lane's offset
   fell to 0.41 ps (long) and 0.25 ps (short). The rest of it is not explained.

6.17 Tap-1 loop weight in the model
   A 16-bit cycle that holds every 4-bit history once, at tap 1 codes 0 and 63, runs in every
   characterisation (about 42 CPU s) and gives the weight that tap 1 applies when the other
   half's decision has toggled: 0.99 at tt, 0.91 for a current bit of 1 at ss and 1.00 at ff.
   The model applies it in the PD times, the eye and the sampler. At ss it raised the per-bit
   residual from 0.930 and 0.713 ps to 0.959 and 0.723 ps at the lane's own codes, because the
   transistors carry less residual h1 than the model (0.72 against 1.06 ps) and a weaker tap 1
   moves the model the wrong way. What is left at ss is a cursor 3.5 % above the transistors'
   (20.10 against 19.42 ps) and 0.37 ps of offset, the same on both halves, which points to the
   slice's gain or common mode at ss rather than to the loop. It stays open
   (lane_residual_long, lane_residual_short).

7. Offset and mismatch
----------------------

The offset bench (``python3 -m lifelinerx.offset``) draws one die for each of twelve fixed
seeds, with a threshold offset of sigma 30 mV / sqrt(nfin) on every FinFET. It first solves
each seed's front end in a DC deck of its own: the bench driver behind 50 ohm and 150 fF a side,
lrx_term with cal_en set, lrx_ctle, lrx_tia and the wire loads of lrx_rx. One DC sweep visits
CTLE codes 0 and 15 at every gain code and gives vrx_p, vrx_n and their difference, and AC
analyses at 10 MHz with the input open give the pad-to-vrx gain at every gain code. The trims
are then searched on whole receivers, one receiver a deck and two decks at once, and each seed
moves on as soon as its own deck has been read. Its settings are listed below.

============================  ===============================================================
Setting                       Value
============================  ===============================================================
Threshold offset              normal, sigma 30 mV / sqrt(nfin), one draw a device; the front
                              end is drawn first, so the DC deck and the receiver share a die
Seeds                         1 to 12
Calibration                   CTLE code 0, gain code 0
Code hold                     every code three launches, read only after its first
First deck                    trims 100, 170 and 128, then the slow pattern at 128
Later decks                   four codes a PD, those that the search asks for next along its
                              likeliest paths
Search                        the sign search of the logic (MSB first, a code decides 1 when
                              more than half its reads are ones, the PD's own threshold
                              bracketed by the reads)
Slow pattern                  +-100 mV open circuit (about +-50 mV at the pad), two launches a
                              level, cal_en cleared
Slice gain                    PD time difference over vrx between the two pattern levels
============================  ===============================================================

The offset of a PD at a code is the largest distance from its mean time difference to the
bracket of its threshold, divided by the slice gain and the front-end gain of the setting. The
residual is that offset at the searched code, and the offset before trim is that at code 128.
The slice sees the front end only through vrx at idle, so the residual at another CTLE or gain
code is the searched residual moved by the slice gain times that code's DC shift at vrx and
referred through that code's gain (residual_mv_gain0 to residual_mv_gain7). A code that moved
vrx by more than a tenth of the 12 mV limit would have every extreme code searched on its own.
The error windows and the check of error against data decisions at dLev 0 run under
``--errors`` (``make offset-errors``). Notes 7.1 to 7.13 describe the bench before this form,
which searched each CTLE code by replaying the logic's search on codes read one launch after a
change.

7.1 First launch after the operating point
   The first launch after the operating point read 0.19 ps where the same code read 0.69 ps
   on the next launch (seed 1, half A, tt), because the hold latches and the taps start from
   the DC solution. Every run now begins with one launch at its first code that is not read.

7.2 Codes that moved while an edge was in the stage
   In the first runs every code moved 100 ps after its launch. The error edge passes lrx_eoff
   until about 134 ps at tt, so each error read mixed two codes, and the error offset read
   -6.2 ps at code 119 and -0.4 ps at code 133 on the same PD. A trim now moves 17 ps before
   the launch that reads it, well before its edge reaches lrx_trim, and an error offset 33 ps
   after that launch, once the previous error edge has passed lrx_eoff at ss and before the new
   one arrives.

7.3 The PD's own threshold
   The arbiter of lrx_pd has its own threshold under mismatch. In a two-seed run at tt, half A
   of seed 2 decided 0 up to a PD time difference of 1.18 ps and 1 from 1.24 ps, so a search on
   the time difference alone would have left about 50 mV at the pad. The search therefore runs
   on the decisions, as the logic's does, and the residual is taken against the bracket of the
   threshold that the decisions give.

7.4 Decisions that alternate at the threshold
   Near its threshold a half's decisions alternated from launch to launch. At trim 150, half A
   of seed 2 read 1.33, 1.06, 1.30, 1.06 and 1.30 ps with decisions 1, 0, 1, 0 and 1 (the same
   run). The own decision reaches the next launch through tap 2 (d_b) and the other half's
   through tap 1, and at code 32 each bank is one unit out of balance, so the time difference
   moves by about 0.13 ps either way with the decision. A single read after a change of code
   then decides by the previous decision. Codes near the threshold are now read twice, a code
   decides 1 only when more than half its reads are ones (a tie counts as zeros, as in the
   ones-density search), and its time difference is the mean of its reads.

7.5 Pad level moved inside half B's aperture
   The pattern first moved the pad 42 ps after half B's launch and read the second launch of
   each level in both halves. Half B's second launch then integrated the start of the next
   move, and the total gain of its reads differed by up to 27 % from the product of the slice
   gain and the AC front-end gain (15 % with the move 58 ps after the launch). The pad now
   moves 58 ps after half B's launch, half A reads the second launch of each level and half B
   the first.

7.6 Operating point under KLU
   The twelfth run of the bench at tt (error offsets and pattern, twelve receivers) stopped at
   its transient operating point under KLU ("Timestep too small; initial timepoint", at the CTLE
   input of seed 10), after an identical deck with other error codes had solved. A deck that
   fails is now run once more with the default sparse solver. That rerun of the twelve-receiver
   deck passed its operating point but had not ended after 44 CPU minutes, against about 12
   minutes of wall time for the same deck under KLU, and it was stopped, so the bench has no
   figure at any corner yet. The next step is to split a failing deck into single receivers
   under KLU, or to start it from the operating point of the deck before it (.nodeset).

7.7 CPU time
   The bench was aimed at about 12 CPU minutes a corner. One receiver from the pads to the
   decisions holds 733 FinFETs and costs about 21 CPU s a simulated ns at tt (52 CPU s for a
   2.2 ns run of one receiver, of which 5 s is the operating point), so 12 CPU minutes buy
   about 34 receiver-ns, or eight launches for each of the 24 searches. The searches need
   more: the PD's own threshold reaches 1.2 ps (note 7.3), so a data trim needs a run at the
   reset code, one that spreads ten codes over the open gap and one that reads the last codes
   twice (note 7.4), and the error offsets and code 15 need a run each. The first full run at
   tt took 4875 CPU s and 49 minutes of wall time on two processes, beside other runs on the
   machine, before its twelfth deck stopped (note 7.6). Seeds were not cut. The remaining
   cost is in the retries: in that run nine of the twelve seeds needed a second run at code 15,
   and the slow pattern ran a second time for every seed whose error code moved after the
   first window. A development run of seeds 1 and 2 at tt, on an earlier revision whose half-B
   slice gain read up to 15 % off (note 7.5), gave a worst residual of 6.5 mV (seed 2, code 0,
   half A), an offset before trim of up to 147 mV, a largest trim step of 6.4 mV and no error
   decision against its data decision; it took 797 CPU s.

7.8 One receiver a deck
   A deck of one receiver at tt, reading eight launches, took 36 CPU s, and a deck of three
   receivers with the same codes 142 CPU s, 1.3 times the cost a receiver, because every
   receiver's edges set the time steps of all of them (decks of lifelinerx.offset.netlist run
   by hand on 2026-12-21, seed 1 and seeds 1 to 3, reset code and seven more). 90 % of the time is the loading of the BSIM-CMG devices (ngspice
   rusage: 28.9 of 31.7 s), with 1079 time points for 1.62 ns under the 2 ps step of the lane;
   a 5 ps step stopped on a time step too small at 180 ps. Each deck now holds one receiver,
   and a deck that fails its operating point under KLU (note 7.6) is run again alone without
   it, which for one receiver costs seconds rather than the 44 minutes of the twelve-receiver
   deck.

7.9 Error edges after the next launch at ss
   The first run at ss stopped in its first deck: at ss the error PD inputs of half A rose
   about 180 ps after their launch, after the next launch of the half, and the window of one
   period from each launch took the previous launch's edge and left the last one without any.
   Each error edge is now found after the data edge that caused it (measure.stage_delays, as
   the lane does), and each decision is read at the first rising PD input of its half from
   half a period after its own edge, since the last error edge of half B comes after the error
   edges of the tail launch leave the run. A test puts the error edges 180 ps after their
   launch.

7.10 Searches that moved one code a round
   In the second run at tt, seed 5 needed six data decks at code 0, each reading one new code
   ten times. Both halves alternated over several codes near the threshold (half B of seed 5
   from trim 187 to beyond 193, 0.5 to 0.9 ps, note 7.4), every such code decided 0 on a tie,
   and the search asked for the next code up, alone. The bench stopped after eight rounds with
   the search still open. A search that asks for five codes or fewer now reads a window of five
   codes from one below the lowest, twice each, and the error windows likewise.

7.11 Code 15 from the code-0 trims
   The reset decks of seed 6 at ss gave the same data time differences at CTLE codes 0 and 15
   within 0.01 ps (-2.13 ps at trim 128, -0.72 ps at 160 for half B): the CTLE code switches
   only the degeneration capacitors, so it moves the offset at DC by almost nothing. Code 15
   is still searched on its own decisions, but it starts from the reset code and a window of
   five codes about the code-0 trims instead of from reset decks of its own.

7.12 Error edges lost at the top of the trim at ss
   In the same ss run, half B of seed 6 needed more trim than lrx_trim gives at ss: its time
   difference was -2.13 ps at trim 128 and -0.72 ps at 160, and fell back to -5.45 ps at 255
   (trim-range-ss). At trim 255, with error codes near 64, the error PD input b of that half
   stopped rising after the second launch, so the deck had no error edges and the bench
   stopped. In a data deck the error reads only aim the error search, so a launch whose error
   edge is lost now leaves its data reads standing and aims nothing, and the bench prints the
   count (search_error_edges_lost). In the third run at ss the same half, with its code-0 trim
   at 249 or above, lost its error edges in its error window too, and the bench stopped there.
   An error window whose edges are lost now ends that seed's error search: the bench prints the
   seed and the reason and counts it (error_windows_lost), runs the slow pattern at the aimed
   error code for the data path alone, and leaves the seed out of the error figures. A lost
   data edge, and a lost edge in a pattern run, still stop the bench.

7.13 Runs of the bench at three corners
   The bench ran at tt, ss and ff side by side on eight cores on 2026-12-21
   (``python3 -m lifelinerx.offset`` with SIGNOFF_CORNER set, two processes each, on the code of
   notes 7.8 to 7.12).

   ======  ==============  ==============  =========================  ===================
   Corner  Residual, worst Offset before   Searches over 12 mV        CPU time, wall time
           of 48 (mV)      trim (mV)       (median of 48)
   ======  ==============  ==============  =========================  ===================
   tt      30.9            up to 245       3 (4.1 mV)                 4051 s, 37 min
   ss      173.9           up to 210       27 (32.3 mV)               6219 s, 63 min
   ff      11.7            up to 246       0 (4.8 mV)                 3744 s, 32 min
   ======  ==============  ==============  =========================  ===================

   At tt and ff no error decision disagreed with its data decision on the slow pattern, every
   data decision followed the pattern's sign, no search ended at a code limit, and the
   pattern's gain from the pad agreed with the slice gain times the AC front-end gain within
   0.06 %. The ss figures come from a fourth run on the code of note 7.12 as amended, beside a
   clean-clone CI run: 11 of the 48 data searches end at trim 255, the error windows of seeds 6
   and 11 lose their edges, 11 error decisions disagree with their data decisions and 13 data
   decisions miss the pattern's sign, and the gain check holds within 0.83 %.

   The misses at tt sit where a half needs more than about 60 codes of trim: seed 11, half B
   at code 0 ends at trim 223 and seed 5, half B at code 15 at trim 193, where one code of the
   trim moves the time difference by up to 2.6 ps under mismatch (30.9 and 25.7 mV at the
   input), against about 0.07 ps a code near 128. The trim is far from monotonic in its upper
   codes once its devices carry their own offsets, and the offsets before trim reach 245 mV at
   the input at gain code 0, where the pad-to-vrx gain is 0.32 V/V. At ss the trim reaches
   only about 2 ps above its mid code (trim-range-ss), while the slice gain of 98 to 261 ps/V
   turns the same offsets into more picoseconds, so 11 searches rail at 255 and the seeds
   that need the top of the trim lose their error edges (note 7.12). Both point at lrx_trim: a
   wider upper range at ss with a segmented upper half, or a smaller offset to trim (more
   front-end gain at the lowest gain code), is the next step. The bench is not in the sign-off
   configuration yet, because its three corners cost about 230 CPU minutes (offset-cpu);
   offset_residual stays open.

7.14 Codes read on their first launch
   A code read on the launch right after a change carries the charge of the code before. On
   the trim of note 7.13, seed 11 at tt read 8.96 ps on half A at code 223 right after code 128,
   and 7.18 and 7.17 ps on the next two launches, and half B read -0.07 ps against -1.96 and
   -2.00 ps (one deck of codes 128, 223 and 128, each held three launches, 19.2 CPU s). Every
   code is now held three launches and read only after its first, and a read of a first launch
   is refused. The bench prints first_launch_error_ps, 0.18 ps at tt, 0.43 ps at ss and 0.16 ps
   at ff on the vdd-recharged trim.

7.15 Maximum time step
   The same deck with a 4 ps maximum step took 14.3 CPU s instead of 19.2 s, but moved the
   settled time differences by up to 0.28 ps, more than a trim step, so the lane's 2 ps step
   stays.

7.16 Front ends at DC
   Twelve front ends in one DC deck needed gmin stepping at every sweep point and every AC
   analysis, about 6 CPU s a point. One front end a deck needs 0.2 s a point, about 5 CPU s a
   seed for the sweep and its AC analyses. The DC offset at vrx agrees with the mean transient
   vrx under the calibration short within 13 uV at tt, 36 uV at ss and 1.4 uV at ff.

7.17 Operating point with a PD near its balance
   On the vdd-recharged trim the transient operating point of seed 2 at tt failed at trims 0,
   128 and 255, under KLU and the default solver, through gmin and source stepping. With ck0
   low the arbiter's inputs are low and its hold latch sits near its balance, and removing the
   threshold offsets of half A's data PD alone let it solve. A transient operating point is no
   DC solution here: 100 and 300 ps of it left vrx at +4.3 and -22.4 mV, against -15.0 mV from
   the DC deck. A deck whose operating point fails is now run with ck0 held high for the
   operating point, falling 10 to 30 ps into the run, or with both clocks held high where that
   also fails (seed 5 at ff). Such a deck opens one launch early and reads neither of its first
   two launches, and a seed that needed it once starts there in its later decks. A defined
   reset state of the PD's hold latch would remove the fallback and is not built.

7.18 Codes and one calibration a half
   The front ends' offset at vrx moves by 20 nV or less between CTLE codes 0 and 15 and between
   gain codes 0 and 7 at every corner, because at DC the codes switch only capacitors and taps
   that carry no current. One calibration a half serves (note 5.5), and the bench searches CTLE
   code 0 at gain code 0 only.

7.19 Residual set by the trim step
   On the vdd-recharged trim of note 2.19 no search ends at a code limit, but the residual at
   gain code 0 still reaches 18.9 mV at tt (seed 7, half B, trim 129), 15.0 mV at ss (seed 8,
   half A, trim 124) and 17.3 mV at ff (seed 7, half B, trim 132). That is one trim step: the
   balance stage at the complement code moves the time difference by two units a code, 0.21 to
   0.31 ps near mid code at tt, and half B of seed 7 has a slice gain of 54.8 ps/V at tt, so one
   step is 5.7 mV at vrx, or 18.8 mV at the pad at 0.30 V/V. Two, two and six of the 24 halves
   exceed 12 mV at tt, ss and ff (medians 7.8, 6.4 and 10.0 mV). The untrimmed offset at vrx has
   a sigma over the 24 halves of 36.3, 37.1 and 39.8 mV at tt, ss and ff (front end 27.3, 22.0
   and 34.8 mV, slice 36.5, 39.4 and 38.5 mV), against the 42, 27 and 63 mV of the first-cut
   budget from which the trim's reach of 315 mV had been set. The bench took 1911, 1689 and
   1808 CPU s in 47 to 49 decks.

7.20 Runs of the bench on the 19-fin trim
   With the trim of note 2.26 the bench ran at tt, ss and ff side by side, two processes each
   and beside two lane benches (``python3 -m lifelinerx.offset`` with SIGNOFF_CORNER set), on
   the code that the sign-off runs. This is the third recorded attempt at offset_residual,
   after the runs of notes 7.13 and 7.19, and the row is met at every corner. The results are
   listed below.

   ======  ==============  ============  ==========  ===============  ============  ===========
   Corner  Residual, worst Median of 24  At gain 7   Offset before    Sigma at vrx  CPU time,
           of 24 (mV)      (mV)          (mV)        trim (mV)        (mV)          wall time
   ======  ==============  ============  ==========  ===============  ============  ===========
   tt      7.92            4.74          2.36        219.9            29.3          2094 s, 18 min
   ss      5.33            1.67          1.59        287.3            28.7          1987 s, 17 min
   ff      11.20           5.34          3.33        252.2            33.1          2582 s, 22 min
   ======  ==============  ============  ==========  ===============  ============  ===========

   No search ends at a code limit, and the offset at vrx moves by 20 nV or less between the
   extreme CTLE and gain codes. The slice's part of the sigma fell from 36.5, 39.4 and 38.5 mV
   to 22.0, 24.6 and 21.5 mV at tt, ss and ff, because the 19-fin delay stage carries less of
   its own mismatch. The worst half at ff has a slice gain of 33.0 ps/V, where one trim step is
   the largest share of the residual.

7.21 Models not loaded in one deck
   In a clean-clone sign-off run the offset bench at tt stopped on seed 5: ngspice reported the
   BSIM-CMG model type as unknown and found no pmos_lvt. Every deck rewrote the folder's
   .spiceinit before it started, and two decks run at once in one folder, so an ngspice that
   started while the other thread had just truncated the file read it empty and loaded no OSDI
   model. The file is now written only when its text changes, and then through a staged copy
   that replaces it whole (lifelinerx/spice.py, tests/test_spice.py).

8. Crossed corners
------------------

8.1 ESD clamps at slow and cold
   The termination bench at ss with 0 C (0.665 V, passives at 1.1) gives 8.69 mA through the
   clamp to vdd and 9.30 mA through the clamp to vss with the pad 0.4 V beyond its rail,
   against the project's own target of 10 mA, where ss at 105 C gives 10.32 and 10.21 mA. A
   gate-off clamp conducts with 0.4 V between its gate and the pad, which acts as its source,
   so it works close to its threshold, and the threshold rises as the temperature falls. The
   clamps of note 1.15 were sized at ss and 105 C, which is not their weakest point. They are
   now sized at ss and 0 C, 1950 PMOS and 1420 NMOS fins a pad, which gives 10.59 and 10.57 mA
   there, 13.65 dB of return loss and 211.7 fF of pad load at ss.

8.2 Error edges lost at slow and cold
   The slice bench at ss with 0 C loses the error_a edge in both launches at vrx = -700 mV with
   error code 255, where ss at 105 C loses it in one of them (note 2.9). The starved stages
   work nearer their threshold at 0 C (small-signal gain 147.8 ps/V against 128.5 ps/V at ss),
   so the slowest error edge, at the rail of vrx and the top of lrx_eoff's range, arrives later
   still. The error stage of note 2.14 loses no edge there (222 launches, slice bench at ss
   and 0 C).

8.3 Slow transistors with low passives
   At ss with passives at 0.9 the slice bench loses the same launch as ss (one of 162), and the
   tap-1 loop applies 90.7 % of its static weight for a current bit of 1, against 89.3 % at ss.
   Both are the failures of the slow corner that notes 2.9 and 2.10 describe, and lower
   passives move neither to its limit. With the error stage of note 2.14 the slice bench loses
   no edge there; the loop weight is listed as an open item.

8.4 The 19-fin trim's reach at slow and cold
   The trim bench at ss and 0 C (environment crossing, cells of commit 6155436) gives a reach of
   143.8 mV at vrx from mid code, against the slow corner's row of 186 mV, with a step of
   1.26 mV and no non-monotonic step. The delay range of the trim is the same order as at ss,
   but the cold slow delay stage has more gain (127.9 ps/V against 100.5 ps/V at ss in the
   trim bench), so each code's delay is referred to fewer mV at vrx. The reach is 5.0 sigma of
   the 28.7 mV that the offset bench measures at ss with this trim; the offset bench has not
   run at a crossing, so the residual at ss and 0 C is not known. Listed as
   crossed-ss-cold-trim_range; a wider code is the fix, as for trim_step at ff (note 2.26).
   The fast crossings give steps of 2.16 and 2.44 mV (ff at 105 C and 0.665 V, ff with
   passives at 1.1), beside the 2.23 mV of ff.

9. Wire loads doubled
---------------------

No block is drawn on ASAP7, so the layout step is the study of LifelineRx wire loads doubled
(doc/wireload2x.rst, make wireload2x). Every bench of the sign-off ran at every corner of its
rows with wire_scale = 2, the lanes trained again at 2x, and the tap and trim benches also ran at
wire_scale = 0.5. At tt and ff the lanes hold every row at 2x: 0 errors on both channels, a
minimum PD time difference of 9.13 ps at tt (8.91 ps at 1x) and 7.88 ps at ff (9.62 ps), and
0.276 and 0.365 pJ/bit. The slow corner does not. The failures below are listed in
signoff/pending under wireload2x- keys and the two rows of the wireload2x bench. None was mended
in the study: each fix below changes a cell that every corner's lane, model and offset figures
rest on.

9.1 Slice edges lost at ss
   At ss with 2x wire the slice bench gives 13 edge faults and 13 hold faults in 444 launches,
   two at every pair of extreme trim and error codes, and a linear range of 20 mV at a vrx
   common mode 30 mV below the trip point (0 faults and 100 mV at 1x). The starved stage of
   lrx_vcdl and the banks behind it carry about twice the capacitance, and in the failing
   launches the later PD input rises after the earlier one has fallen or no pulse arrives. The
   faults sit at the extreme codes, where the path is slowest. The lane and the model bench at
   ss stop while characterising the slice (an edge is missing in the n aperture run at
   300 mV), so none of their rows has a figure, and the same holds for the wireload2x bench
   in the sign-off. The fix
   is a faster starved stage at ss (more current, or less drawn capacitance on dfe_slow), which
   moves the slice's gain at every corner.

9.2 PD resolution at ss
   The pd bench at ss with 2x wire needs 393 ps to decide a 0.2 ps lead and gets one case
   wrong (pd_decisions 1), against 48.5 ps and none at 1x. The PD's regeneration nodes and its
   decision net carry twice the wire, which slows the cross-coupled pair's time constant past
   the point where the bench's smallest lead resolves within a half period.

9.3 Tap-1 loop and decisions
   The loop bench at tt with 2x wire loses 8 error decisions with the trim and error codes at
   opposite extremes (none at 1x), as at ss at 1x (note 2.23); the tap-1 weight is still 98.0 %.
   At ss the bench stops because no decision changes in the launches read, as the slice loses
   its edges (note 9.1).

9.4 Flip-flop setup and hold
   The deserialiser's flip-flop needs 14.86 ps of setup at tt and 20.04 ps at ss with 2x wire,
   against 14 ps, and 4.29 ps of hold at ss against 3 ps (9.19, 11.76 and 2.5 ps at 1x). Its
   internal nodes and its load carry wire estimates that double, so the times grow. The loop bench's capture slack
   after the flip-flop's 14 ps stays positive at 2x (47.95 and 51.73 ps of setup and hold slack
   at tt, 70.97 and 20.87 ps at ff). A larger flip-flop would restore the rows at the cost of
   clock load.

9.5 Trim bank at 2x and 0.5x
   Each trim unit is 0.016 fF drawn against 0.05 fF of wire, so the trim's weight follows the
   wire. At 2x the largest step is 3.01 mV at tt, 8.57 mV at ss (with one non-monotonic step)
   and 2.96 mV at ff, against 1.9 mV; at 0.5x the reach falls to 164.0 mV at tt, 149.6 mV at ss
   and 187.8 mV at ff, against 182, 186 and 199 mV. No fixed split of drawn and wire
   capacitance holds both ends with 8 bits, because the step at ff already misses at 1x (note
   2.26). A bank whose unit is mostly drawn capacitance, with a wider code, is the fix.

9.6 Offset residual
   The offset bench at 2x gives 12.91 mV at ff against 12 mV (11.20 mV at 1x), from the larger
   trim step of note 9.5. At ss two seeds' trims reach code 255 and the residual is 845.7 mV:
   the slice's own offset at vrx rises from 24.6 to 56.9 mV rms, because its delay spread grows
   from 2.47 to 6.09 ps while its smallest gain grows only from 83.3 to 92.2 ps/V, and 71 error
   edges are lost in the search (note 9.1). At tt the residual holds.

9.7 Banks at half the wire load
   lrx_tap's range at 0.5x is 4.30 ps at tt, 5.71 ps at ss and 3.52 ps at ff, above the 3 ps
   limit at every corner, with 64 monotonic codes. The trim's reach at 0.5x is note 9.5.

9.8 Tap-1 loop at the extreme trims
   The loop bench held both trims at 128. It now also runs tap 1's strong set at trims 0 and
   255 in the loop and both held runs. A trim moves the data PD's zero by more than a strong bit
   at some corners, so each extreme set runs about the vrx that brings the PD back to its own
   zero. That centre is the PD time difference at vrx 0, read from two launches at each trim in
   the static run, over the small-signal gain. The weak set stays at trim 128, because placing a
   weak bit 2 ps from the PD's zero needs the static transfer at each trim. The three runs go
   side by side after the static run. At ss the worst tap-1 weight is 93.4 % at trim 0 and
   75.9 % at trim 255 for a strong previous decision (94.0 % at trim 128, and 88.8 % for a weak
   one), and 8 decisions are lost, as before. At ff the weights stay at 99.9 % or more and no
   decision is lost, but the error capture's hold slack falls to -0.73 ps, 0.97 ps at trim 128
   before (`signoff sim signoff/lifelinerx.toml loop --corner ss` and `--corner ff`, commit
   6043643). Which launch and which trim set the new hold figure has not been traced in the
   waveforms. The bench has not run at tt on these sets.

9.9 Static run read from the buffered clock
   With every wire load doubled the lane at ss stopped while characterising, on a data edge
   missing in the static run at vrx +300 mV. The edge was there. The slower path's data PD input
   rose 167.3 ps after the source's clock edge, past the one-period window that started at that
   edge, because lrx_clkbuf and the 2x spine delay the launch itself. The characterisation now
   reads each launch from ck0 at the half and starts every window there. On the present cells
   the 2x lane at ss then stops on the characterisation's tap-1 loop weight (-0.04 and 0.06 for
   previous decisions where about 1 is expected), so it still gives no figure (`signoff sim
   signoff/lifelinerx.toml wireload2x --corner ss --at wire_scale=2`, commit 6043643).

9.10 Resets for ss with 2x wire, not built
   Three reset changes were tried for ss with doubled wire. A 6-fin series reset pair in lrx_pd
   (1 fin before) resets the arbiter in 20 ps against about 30 ps of common low time, and the pd
   bench at ss with 2x wire then decides every case, a 0.2 ps lead in 68.6 ps (393 ps before;
   37.5, 52.7 and 29.6 ps at tt, ss and ff at 1x). A flip-flop with 4-fin input and 3-fin
   evaluate pairs (2 and 2 before) gives setup and hold of 9.65 and -2.16 ps at tt, 12.02 and
   -3.80 ps at ss and 6.80 and -1.67 ps at ff with 2x wire (14.86 and 20.04 ps of setup at tt
   and ss before), and 6.00 and -1.74 ps at tt and 4.51 and -2.15 ps at ff at 1x. An error stage
   that holds its evaluate until it has fired, with its output held until a delayed copy of its
   input falls, lost no edge of 444 in the slice bench at ss with 2x wire. With all three the
   sign-off's wireload2x lane at ss gave 0 errors in 254 bits and 12.53 ps of minimum PD time
   difference.

   None of them is in the lane. The held error stage has no operating point at ff in the
   characterisation's aperture run and the loop bench's static and held runs (dynamic gmin,
   true gmin and source stepping all fail, with ev, hold_b and mid near mid-rail on the loop
   through mid, out and out_b), and a 100 Mohm shunt on every node that mended those decks broke
   the lane deck at ff. With the PD and flip-flop changes and the present error stage, the slice
   bench at ss at 1x lost 1 edge and 1 hold in 444 launches (trim 255, error code 0), where the
   present cells lose none, while the 2x lane at ss gave 0 errors and 12.71 ps, and the loop
   bench lost 8 decisions at ff at the extreme trims. The runs were `signoff sim` of the pd,
   flop, slice, loop and wireload2x benches on those cells, which were not kept, and on the same
   cells with the present error stage.

9.11 Reset pair and flip-flop pairs, not built
   Two of the changes of note 9.10 were tried again, at smaller sizes where the larger ones cost
   margin at 1x, with the slice and trim benches at a 1 ps step (note 2.28). The series reset pair
   of lrx_pd had 2 fins (1 in the lane). With 3 fins the pd bench at ss with 2x wire decided every
   case (a 0.2 ps lead in 65.3 ps), but the loop bench lost 8 data decisions at ff at trim 0, in
   launches where both data inputs reached the PD within about 1 ps of each other. Why the larger
   pair decided those the other way has not been traced. With 2 fins the pd bench at ss with 2x
   wire decided every case, a 0.2 ps lead in 63.4 ps (393 ps before), and 35.2, 49.3 and 27.8 ps
   at tt, ss and ff at 1x. The flip-flop had the 4-fin input pair and 3-fin evaluate pair of note
   9.10. A 3-fin input pair left the falling-D setup at 15.66 ps at ss with 2x wire. Its setup and
   hold are 6.00 and -1.74 ps at tt, 6.78 and -3.65 ps at ss and 4.51 and -2.15 ps at ff at 1x,
   and 9.65 and -2.16 ps, 12.02 and -3.80 ps and 6.80 and -1.67 ps at 2x. Hold is signed, and the
   flop bench would print it as measured.

   A clean-clone .ci/run of these cells failed on offset_residual: 8.64, 14.56 and 14.00 mV at tt,
   ss and ff against 12 mV (7.92, 5.33 and 11.20 mV in the lane), with every other binding row
   met. The cause has not been traced, and the cells are not in the lane for that reason. The same
   run met lane_residual_long and lane_residual_short at every corner (0.35, 0.55 and 0.39 ps
   long, 0.28, 0.57 and 0.52 ps short) and gave 11.64 ps of pd_margin_ss.

   On these cells the loop bench lost no decision at tt, ss or ff (8 at ss in the lane) and the
   error capture kept 22.2, 48.8 and 0.32 ps of hold after the flip-flop's 3 ps (-0.73 ps at ff in
   the lane). The tap-1 weight was 99.2 % at tt, 100.1 % at ff and 72.8 % at ss at trim 255 (75.9
   % in the lane), with 94.4 % for a strong and 90.2 % for a weak previous decision at trim 128
   (94.0 and 88.8 % before). Data and error decisions landed up to 164.3 and 209.6 ps after launch
   at ss with the top codes and half of 5 sigma of offset (153.5 and 203.4 ps before), with 31.5
   ps of setup slack at the capture. With the 2-fin pair and the former flip-flop, the slice bench
   at ss at a 2 ps step lost no edge and read 136.9, 99.0 and 71.8 ps/V of gain and 200, 300 and
   140 mV of linear range at -30, 0 and +30 mV (133.0, 95.2 and 65.5 ps/V and 220, 160 and 100 mV
   before). Note 2.28 gives the slice on these cells at 1 ps. The gain rose with the reset pair
   alone (74.5 ps/V at +30 mV with 3 fins). The pair's gates load each PD input, and how that load
   moves the transfer has not been traced. The sign-off's wireload2x lane at ss gave 0 errors in
   254 bits and 12.33 ps of minimum PD time difference on these cells, with tap 1 trained to its
   rail (63). The held error stage is not built, and make wireload2x has not run again, so the
   other 2x figures of doc/wireload2x.rst are those of the former cells. The runs were `signoff
   sim` of the pd, flop, loop, slice and wireload2x benches, one corner a run, on these cells.

   With these cells the receiver's operating point with ck0 low and ck180 high was not unique. The
   plain and metered decks of the meter test settled with half B's data PD granted to opposite
   sides (2.888 and 2.944 mA of supply), the metered one only after dynamic and true gmin stepping
   failed, so the meter test failed. On the typical model made from these cells the model's error
   scan gave half B 0.0413 of error decisions unlike the data at error code 101 against 0.0454 to
   0.0465 from its own sampler (0.0249 against 0.0265 on the former model, at the edge of the
   counting interval), which failed the eye-scan test of that case. Its cause has not been traced.

9.12 Lane read from the buffered clocks
   The characterisation reads every launch from ck0 behind the clock buffer (note 9.9). The lane
   bench opened its windows at the source's clock edges. A path whose two inputs straddle the
   end of that window, one input before and one after, pairs inputs of two launches, which the
   latency search cannot absorb. The lane now opens each half's windows at its own clock edge,
   ck0 or ck180 behind lrx_clkbuf, as lane.py's tests check with inputs that cross 164 and
   167 ps after the source edge.

10. Logic flow
--------------

The training logic (lrx_logic) goes through the stock OpenROAD flow on the ASAP7 standard cells
from flow/config.mk (`make flow`, out of tree in build/flow). Synthesis maps to the slow
Liberty corner, and the flow repairs timing at the slow and fast corners together with a hold
margin of 20 ps. The sign-off's flow bench (`python3 -m lifelinerx.flow`) runs the whole flow
in its own folder and then times the routed design in OpenROAD once for each corner, with only
that corner's Liberty loaded, the extracted parasitics and flow/lrx_logic.sdc. Every
constraint of that file is listed below.

========================  ====================================================================
Constraint                Value and reason
========================  ====================================================================
clk_1g5                   666.667 ps (1.5 GHz), from the deserialiser
clk_word                  clk_1g5 divided by 4, created on the root buffer after the divider
uncertainty               20 ps setup, 10 ps hold
derates                   5 % early and late, on cells and nets
dq, eq                    0 to 100 ps after the falling clk_1g5 (load flip-flop and load clock)
reg_addr, reg_wdata,      0 to 60 % of the word period (1600 ps), the host's launch and wire
reg_we, reg_rdata
codes to the analog part  0 to 50 % of the word period (1333 ps), settled within one word
rst_n                     at most 333 ps to the synchroniser, no hold check
gearbox and reset into    setup two clk_1g5 cycles, hold against the next change two cycles
the word domain           after the capture edge
========================  ====================================================================

The codes are static levels that the analog part reads only after SETTLE words, but they are
still held to settle within one word period rather than left out of timing. No path is
declared false except the hold check of rst_n, which the synchroniser makes safe.

With the fixes below, `make flow` on commit de656c1 gives a worst slack of 57 ps (setup) and
54 ps (hold) at the slow corner and 137 ps and 18 ps at the fast corner, no detailed-route
violation, and 8983 cells of 1255 um2 with 1090 flip-flops, in 12.8 minutes of wall time and
35 CPU minutes on four threads. The worst setup path at the slow corner ends at the gearbox's
word register, within one clk_1g5 cycle.

10.1 Word clock merged with the slot counter
   Yosys merged the word clock register with bit 1 of the gearbox's slot counter, which holds
   the same value, so the clock net also fed the slot logic, and a clock created at a
   register's own output stops the tree builder. flow/word_clock.tcl now places a buffer
   (word_clock_root) after the register in the synthesis step, with only the registers' clock
   pins and the clk_word port behind it, and the generated clock is created on its output.

10.2 Second clock on the word clock tree
   The forwarded clock at the clk_word port stopped the tree builder (CTS-0114, a clock that
   overlaps a previous one). It is now created only once the tree is built.

10.3 Gearbox words timed in one clk_1g5 cycle
   After the tree, 59 endpoints of the word domain missed setup by up to 377 ps at the slow
   corner. Their paths started at the gearbox's word registers and were timed in one clk_1g5
   cycle, while the word registers load on the edge on which clk_word falls, two cycles before
   the capture edge. A multicycle of two clk_1g5 cycles now sets the setup check, and the hold
   check is moved to the next load, two cycles after the capture edge. The reset release
   from the synchroniser, which comes two clk_1g5 edges before the first word clock edge, has
   the same exception for recovery and removal.

10.4 Word clock tree not built
   The tree builder skipped the word clock (CTS-0105, the net already has a clock buffer),
   because the root buffer is marked as a timing-repair buffer. The word clock's 974 sinks
   were then driven by placement buffers, with 1.9 ns of skew and hold misses of 1.5 ns.
   flow/pre_cts.tcl marks the root as a netlist cell before the tree is built, which gives a
   balanced tree.

10.5 Hold repair stopped on a half adder
   Hold repair after the tree stopped with ODB-1200 on an output pin of a half adder
   (HAxp5). The slow and fast Liberty views of the half adder and the XOR gates split their
   arcs differently (STA-1111 when both corners are loaded), so the resizer's view of the
   cell is inconsistent. Adders are now left to ABC (ADDER_MAP_FILE empty), and the bench reads
   each corner with its own Liberty alone.

11. Eye scan
------------

`make eyescan` characterises the blocks at tt, trains the RTL on that model from the table
start, and sweeps the error offset of both halves on the long channel with both aggressors at
the lane's clock phase. The model's statistical scan (Model.error_scan) gives each half's
disagreement rate down to 1e-12, the RTL counts the disagreements of the model's sampler with
its eye-scan counters at eight codes on each side of the zeros, and four transistor decks each
carry half A at one offset and half B at another, with their captured dq and eq replayed into
the same counters. On commit 94de110 the opening at 1e-12 is 11.27 ps (0.135 UI) in both halves,
whose trims and zeros trained alike. All 32 RTL points lie inside the 99.73 % counting interval
about the curve, and so do the eight transistor points of 127 bits a half, whose RTL and Python
counts are equal (doc/eyescan.rst, doc/bathtub.png).

11.1 Walls through the small-signal windows
   The first scan read every sample through the small-signal windows, as the statistical eye
   does. Between 1e-4 and 5e-2 its walls lay 0.25 to 0.44 ps further out than those of the
   model's own PD times with the same noise (pd_times over 400 000 random bits), and the rates
   of pd_times were 2.0 to 5.3 times the scan's. pd_times reads each line of a bit through the
   windows of the level that its small-signal sample gives, and the window centres move by up to
   13 ps between -150 and +150 mV, so a bit near a wall at 0.12 V is read through other windows
   than the cursor's. The scan now takes the ISI distribution of each threshold through the
   windows of its own line levels, and reads the bits about the threshold through the windows of
   their estimates, with every other symbol at its mean given the ISI sum. A linear regression
   for that mean put the symbols of the tails beyond +-1, left the scan 1.6 times high at 1e-4
   and the opening at 10.7 ps. With the tilted distribution of independent symbols (means
   tanh(lambda a)), pd_times over 1.2 million random bits gives 0.84 to 1.17 times the scan
   between 1e-4 and 1e-3, and 1.03 to 1.09 times between 5e-3 and 0.1. The opening at 1e-12 is
   11.27 ps, against 11.32 ps through the small-signal windows. The statistical eye of the eye
   rows still reads the small-signal windows.

11.2 Half B short of its pre-cursor
   The sampler leaves out the pre-cursors of symbols after the end of each call, and the
   logic's driver calls it with eight bits every clk_1g5 cycle, so the last bit of every byte,
   always a half-B bit, lost h-1 (9.4 mV on the long channel at tt). In the first RTL scan half
   B's counts came out 20 to 40 % below half A's at the same codes. The scan now asks the
   sampler for blocks of 8192 bits and serves them eight at a time, dropping the rest of a
   block when the codes change, and both halves then follow the curve. Training in the logic
   bench and in the lane still calls the sampler eight bits at a time, so half B trains on a
   narrower ISI distribution than half A; that is not changed here.

11.3 PRBS7 against random data
   Through the sampler with 2^18 bits a half, PRBS7 gave 1.16 to 1.59 times the PRBS15 rates
   above zero (half A) and 0.67 to 0.88 times below (half B), between about 5e-4 and 0.1, while
   PRBS15 and random data agreed within their counts. The 127-bit period holds its own ISI
   distribution, which each half sees at its own phase, so the RTL's scan on the model runs on
   PRBS15 after training. The transistor decks send PRBS7 as the lane does, and at their rates
   of 1e-2 to 0.3 the difference lies inside the counting interval of 127 bits.
