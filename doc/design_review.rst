..
   ------------------------------------------------------------------------------------------
   design_review.rst   plan review findings, fixes and coverage
   ------------------------------------------------------------------------------------------

LifelineRx design review
========================

1. Findings of the plan review
------------------------------

The plan was reviewed before any circuit existed. Each failing case below was worked by hand
against the plan, and the plan was changed before design started. No limit was eased. The last
column names the test or run that now covers the case, or the part that it waits for.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With every stage an inverter, the data PD saw the falling-clock edge that vrx does not
       modulate, so about half the data bits were wrong and the error PD saw the other polarity.
     - serious
     - Every stage is non-inverting (starved inverter plus plain inverter, two inverters around
       each bank) and lrx_pd decides on rising edges.
     - lane, row prbs7_long_tt, and the lane's captured error bits against their error PDs
       (lane_eq_long, lane_eq_short). The offset bench checks that error and data decisions
       agree at dLev 0: none disagreed on 12 fixed seeds at tt and ff, and 11 did at ss, where
       the trim cannot reach the offsets (design notes 7.13); it runs outside the sign-off
       (pending).
   * - R2
     - The TIA multiplied the CTLE's common-mode error about six times, moving the vrx common
       mode by 120 to 210 mV at ss, where the starving devices cut off or stop starving.
     - serious
     - A common-mode servo in lrx_ctle, referenced to a replica TIA inverter, holds the DC into
       each TIA input below 20 uA and vrx within 30 mV of the trip point.
     - ctle bench (vrx_cm_err_mv at every corner, 8.8 mV at ss), lane (vrx_cm_err_mv, 11.2 mV
       at ss), and the servo bench (servo_cm_error under +-20 mV on any servo device).
   * - R3
     - A 20 ns coupling time constant let PRBS15 wander by about 60 mV at 1e-12 after the CTLE,
       against a 30 mV inner half-eye.
     - serious
     - 2 pF with 1 Mohm bias (2 us), a bench transmitter that idles at its common mode before
       data, and baseline wander stated in the model.
     - lane (coupling_drift_mv over the counted bits) and the model's stated wander term
       (model bench, wander_pad figures).
   * - R4
     - A 6-bit error offset of +-11 ps could not reach a data level of 15 to 30 ps, so dLev railed
       and sign-sign LMS random-walked the taps and the CTLE code.
     - serious
     - lrx_eoff, an 8-bit stage of at least +-20 ps at ff, above the largest data level that the
       model predicts, and a 2-bit CTLE gain step if the short channel still exceeds it.
     - model bench (model_dlev_long, model_dlev_short at every corner) on the error stage at
       the complement code (design notes 2.13 and 2.14), the logic bench's short-channel case,
       and the lane's RTL training at every corner (lane_trained_long, lane_trained_short).
   * - R5
     - Codes committed from one corner made the ss and ff lanes and the agreement use trims, taps
       and a phase found elsewhere, stale after any block edit.
     - serious
     - The lane bench trains on the model at its own corner and compares with the transistors
       in the same run.
     - lane bench at every corner: it characterises the blocks, builds the model, trains the
       RTL on it for each channel and runs both transistor decks with those codes
       (rows model_agreement and model_agreement_short).
   * - R6
     - A trim found at CTLE code 0 left about 1.1 times the untrimmed offset at code 15, over
       12 mV for a one-sigma seed.
     - serious
     - The CTLE code is frozen and the data PDs are calibrated again at that code before the
       final tap adaptation.
     - the offset bench (python3 -m lifelinerx.offset, residual at codes 0 and 15, each
       calibrated at its own code), run outside the sign-off: 30.9 mV at tt, 173.9 mV at ss
       and 11.7 mV at ff (design notes 7.13; offset_residual pending).
   * - R7
     - A trim fixed at four tap units with the corner spread of delay per fF gave a 0.86 ps trim
       step at ss, and banks switched as w AND x could not give a negative tap.
     - serious
     - Each tap bank switches between the weight and its complement, and the trim is its own
       8-bit stage.
     - tap bench at every corner (tap_range, tap_codes, tap_monotonic) and the lane
       (pd_margin_ss). Under mismatch the offset bench finds the trim's upper codes far from
       monotonic, up to 2.6 ps a code at tt (trim-dnl, pending).
   * - L1
     - The deserialiser's parallel load raced the half-A shift on the same ck0 edge.
     - lesser
     - Load and clk_1g5 act on the other edge from the shift (see also S4).
     - lane at tt, ss and ff (row prbs7_long).
   * - L2
     - 127 counted bits let each PRBS7 pattern reach one half only.
     - lesser
     - The lane compares 254 bits.
     - lane (bits = 254), tests/test_lane.py.
   * - L3
     - A bit whose edge never reaches the PD within its phase was skipped instead of counted.
     - lesser
     - Such a bit counts as an error.
     - tests/test_measure.py (missing and late edge), tests/test_lane.py (missing PD edge).
   * - L4
     - The CI estimate left out the faults and the block runs of the model benches.
     - lesser
     - Recounted at about 110 CPU minutes.
     - The CPU time of each lane is printed by the lane bench (cpu_s).
   * - L5
     - The error PDs' zeros were searched before the data trims settled.
     - lesser
     - Training order fixed.
     - logic bench (calibration order checked in its training case).
   * - L6
     - A fixed 0.15 fF on every bank bit's net made the mid-code step negative unless the unit
       capacitor was above about 0.9 fF.
     - lesser
     - Bank bit k is 2^k units behind a switch of 2^k fins, with its wire load from a length of
       2^k cell pitches. Every wire load is written as {C*wire_scale*cap_scale}, and every net
       but bank bits 0 and 1 carries at least 0.15 fF of it.
     - tap bench (tap_monotonic) at every corner, and tests/test_wire_loads.py, which finds a
       scaled wire load on every net of spice/ through the hierarchy, the static codes of
       lrx_rx aside, and at least 0.15 fF on every net but bank bits 0 and 1 (planted fault
       slice_wire_load_dropped). The wireload2x study (doc/wireload2x.rst) gives
       tap_range with 64 monotonic codes at 0.5x and 2x at every corner (3.52 ps at ff at
       0.5x); the trim bank's reach at 0.5x and step at 2x miss (wireload2x-trim, open).

2. Cases from a second review of the plan
-----------------------------------------

A second reading of the plan and the specification, with no simulation, gave the cases below.
Each was run on the shortest bench that shows it where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - S1
     - Skewed falling edges: with one PD input delayed by an offset stage, the other input falls
       first and a plain NAND arbiter re-grants the input still high, flipping the held decision
       before the deserialiser captures it.
     - lrx_pd accepts one decision per rising edge and locks it until both inputs are low.
     - pd bench (row pd_skew_lock), and the lane's captured error bits against their error
       PDs (rows lane_eq_long and lane_eq_short).
   * - S2
     - The second offset calibration runs on live data, so the cal_en switch passes half of each
       edge and the coupling capacitors keep the last bits' voltage (about 100 mV) for thousands
       of words.
     - The data trims are calibrated at all 16 CTLE codes before data starts, with the far end
       idle, stored, and selected by the frozen code.
     - logic bench (calibration before data at every selectable setting, on the model), and
       the lane, whose trims come from that calibration.
   * - S3
     - Bit order between the deserialiser and the logic was undefined, so the gearbox could read
       d[n-2] as d[n-1] and training could not converge on an assembled receiver.
     - dq[k] is the k-th bit of the word in time, even k from half A and odd k from half B, and
       the edge of clk_1g5 on which they change is defined in lrx_deser.
     - lane (bits read at the deserialiser in that order, and replayed into the RTL gearbox
       and PRBS7 checker, rows lane_replay_long and lane_replay_short).
   * - S4
     - The parallel load of half B on the falling ck0 coincides with half B's shift on the
       rising ck180, so B's bits can slip by one place with supply, temperature or skew.
     - Half A loads on the falling ck0, half B on the falling ck180, and one output register on
       clk_1g5 presents both.
     - lane at tt, ss and ff (row prbs7_long): one fixed A-to-B alignment over all counted bits
       (tests/test_lane.py shows that a slipped half B fails).

3. Findings of the review of the typical lane
---------------------------------------------

The first transistor lane was reviewed from its netlists, benches and waveforms at tt, with
short runs of single blocks and of the two-half slice at tt, ss and ff. Each finding below has
its failing case with the figures of that review, the fix, and the test or run that covers it,
or the part of the design that it waits for.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - The front end clipped on every bit: every sampled vrx of the long channel lay between 524
       and 595 mV, past the slice's linear range, so the PD time difference was the clip level
       (26.2 ps at tt), the taps sat at code 32 and the error offset railed.
     - serious
     - The gain from the pad to vrx is set so that the largest sampled vrx of either channel
       stays inside the slice's linear range at every corner.
     - slice bench (rows slice_gain and slice_linear_range at every corner), frontend bench
       (largest sample at the chosen gain code), model bench (rows model_peak_long and
       model_peak_short), and the lane's linear-range rows (lane_linear_long,
       lane_linear_short).
   * - R9
     - There was no gain control: the CTLE and TIA gave 3.57 V/V at DC at every CTLE code.
     - serious
     - A gain step ahead of the CTLE pair, chosen by the logic, with the data trims calibrated
       at every gain setting.
     - ctle bench (DC gain at every gain code), logic bench and the lane's RTL training (gain
       adapted on both channels at every corner).
   * - R10
     - The tap-1 loop was late at ss: a two-half slice applied 46 to 57 % of tap 1's static
       weight.
     - serious
     - Meet the loop at every corner, or unroll tap 1.
     - loop bench (row loop_weight at every corner: met at tt and ff, 89.3 % at ss after
       three recorded attempts, pending), and the lanes with the taps that the RTL trained.
   * - R11
     - At ss the error PD inputs lost edges behind lrx_eoff at code 255, and the error
       decisions landed after the deserialiser's capture.
     - serious
     - Keep the pulse width at the PD inputs over corners, bound lrx_eoff's delay at ss, and
       capture the error decisions where their timing closes.
     - slice bench (rows slice_edge_faults and slice_hold_faults, 0 at every corner with the
       error stage of design notes 2.14), loop bench (capture_setup, capture_hold), and the
       lane's comparison of every
       captured eq bit with its error PD (rows lane_eq_long and lane_eq_short).
   * - R12
     - The replica common-mode servo did not hold vrx under mismatch: 10 mV on the replica tail
       moved the vrx common mode by 87 to 167 mV.
     - serious
     - The servo senses the real vrx common mode.
     - servo bench (rows servo_cm_error and servo_tia_current at every corner).
   * - R13
     - The lane's committed codes were stale against the TIA and their generator.
     - serious
     - The lane trains at its own corner in the same run, and reads no committed codes.
     - lane bench: the codes come from the RTL trained on the model built in the same run,
       and benches/lane_codes.toml and its search are retired.
   * - R14
     - The garbled-waveform test read a case that git ignored, and benches/tap.sp had no
       known-answer test.
     - serious
     - Track the case, turn parse and shape errors into the measurement's own error, and give
       the tap deck stub-cell tests.
     - tests/test_lane.py (garbled, non-numeric and header-only waveform cases, tracked in
       tests/cases) and tests/test_tap_bench.py (stub cells of the tap deck).
   * - L7
     - At ss the CTLE tail kept 8 mV above saturation and the servo tail was in triode.
     - lesser
     - Every tail and pair device keeps at least 40 mV at ss.
     - frontend bench (row frontend_headroom at ss) and servo bench (servo_pair_margin).
   * - L8
     - The ESD clamps were sized for capacitance, not for a stated current.
     - lesser
     - The clamps' current target is stated and return loss is kept with clamps sized for it.
     - term bench (return_loss, esd_clamp_vdd, esd_clamp_vss, pad_load).
   * - L9
     - PRBS15 moved the coupling nodes by 14.4 mV over 254 bits at tt.
     - lesser
     - The model states the baseline wander.
     - model bench (the wander term is stated in the LifelineRx model, section on noise and
       wander, and applied in the eye and the sampler).
   * - L10
     - With the long channel's codes and phase the short channel closed with 4.2 ps at tt.
     - lesser
     - Codes and clock phase come from the channel at hand.
     - lane bench: each channel is trained and run with its own codes and phase (rows
       prbs7_short, pd_margin_short_ss).

4. Findings of the review of the revised plan
---------------------------------------------

The plan as revised after section 3 was read once more for faults between its parts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A gain step behind the CTLE pair cannot keep the pair linear: the pad delivers about
       +-200 mV a side, and a pair kept 40 mV above saturation at ss takes about +-60 mV.
     - serious
     - The gain step sits ahead of the pair, and headroom is budgeted at the largest pad
       swing.
     - frontend bench (rows frontend_linearity and frontend_headroom).
   * - F2
     - A gain loop that centres dLev in lrx_eoff leaves the largest sample past the slice's
       linear range on the long channel.
     - serious
     - The gain adapts on the largest sample.
     - logic bench (long-channel case: trained largest sample at or below the limit code) and
       the lane's linear-range rows (lane_linear_long, lane_linear_short).
   * - F3
     - The model had no sampling instant, so its phase and taps would not fit the
       transistors.
     - serious
     - An aperture bench gives each corner's sampling function, which the model applies.
     - aperture bench at every corner, applied by the model, and the lane's fit of offset,
       cursor, h-1, h1 and h2 on the model and the transistors (rows lane_fit_long and
       lane_fit_short, within 10 % of the cursor).
   * - F4
     - An unrolled tap 1 cannot be trained with one error PD a half.
     - serious
     - If tap 1 is unrolled, its adaptation comes with it.
     - loop bench: tap 1 is not unrolled (the loop is met at tt and ff, 89.3 % at ss), so no
       speculative path needs its own adaptation yet (tap1-unroll in signoff/pending).
   * - F5
     - The CI budget was three times short.
     - serious
     - One lane bench a corner characterises and trains once and runs both channels' decks,
       and its time-out follows the measured worst case.
     - lane bench: one run a corner took about 3000 CPU seconds and 30 minutes of wall time
       with both channels, beside two other lanes; its time-out is 60 minutes. A clean-clone
       .ci/run took 55 minutes on eight cores and 279 CPU minutes, more than two hours on two
       cores (not measured, pending as ci-two-cores).

5. Findings of the review of the self-trained lane
---------------------------------------------------

The lane that trains itself on the model was reviewed on its clean-clone run and on lanes
rerun with the PD times of model and transistors taken apart. Findings that are not built
yet stay open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The aggressors put 8 to 11 mV rms of common mode on vrx at the sampling instants: the
       gain-step taps pass the pad's common mode while they attenuate the differential signal,
       the CTLE and TIA do not reject it, and the starved paths turn it into about -0.12 ps/mV
       on strong bits.
     - serious
     - Common-mode loads in lrx_tia: a diode-connected and a cross-coupled inverter at each
       input, a resistor sense with one inverter a side at the outputs (design notes 1.18). The
       frontend bench prints the common-mode gain against the differential one at every gain
       code, and the model carries the common mode (note 6.12).
     - lane rows lane_cm_long and lane_cm_short (at most 3 mV rms): 1.7 to 2.4 mV rms at tt, ss
       and ff on both channels; frontend bench figures cm_gain and dm_gain.
   * - R16
     - The model dropped the near-end aggressor's main pulse, which arrives a channel delay
       ahead of the victim's cursor.
     - serious
     - Every aggressor is summed over its whole pulse in the PD times, the eye and the sampler
       (note 6.11).
     - tests/test_model.py: a near-end pulse 60 UI ahead of the cursor narrows the eye and
       moves the PD times; rows eye_long and eye_long_4aggr.
   * - R17
     - One small-signal aperture served both paths, while a strong bit integrates later and
       longer on the slow path.
     - serious
     - Each path's window at 50, 150 and 300 mV, read per bit between the levels; the eye uses
       the 50 mV windows (note 6.13).
     - tests/test_model.py and tests/test_characterise.py window tests; lane rows lane_fit_long
       and lane_fit_short and model_agreement (5.05 % at tt, 7.27 % at ss, 0.54 % at ff on the
       long channel).
   * - R18
     - A minimum of 254 bits is an unstable figure of agreement.
     - lesser
     - The lane prints the per-bit residual rms of the model's PD times against the
       transistors'.
     - lane rows lane_residual_long and lane_residual_short (at most 0.6 ps): met at tt (0.38,
       0.39 ps) and ff (0.21, 0.27 ps), open at ss (0.96, 0.72 ps; notes 4.10 and 6.15 to 6.17,
       signoff/pending).
   * - R19
     - The offset bench read each trim code on the first launch after it changed.
     - serious
     - Every code is held three launches and read only after its first, and a read of a first
       launch is refused (design notes 7.14).
     - tests/test_offset.py first-launch cases; offset_residual in the sign-off at every corner
       (7.92, 5.33 and 11.20 mV at tt, ss and ff).
   * - R20
     - lrx_trim's upper half folds back at ss.
     - serious
     - lrx_trim's plates are precharged from vdd by a local input buffer, and the DFE path's
       balance stage runs at the complement code, and its 19-fin delay stage sets the reach to
       the measured 5 sigma (design notes 2.19, 2.26). It reaches 196 mV at vrx about code 128
       at ss with no falling step.
     - trim bench rows trim_range_tt, trim_range_ss, trim_range_ff and trim_monotonic;
       trim_step, open at ff (2.23 mV against 1.9 mV); offset_residual at ss.
   * - R21
     - Tap 1 neither closes its loop nor reaches h1 at ss.
     - serious
     - Not built yet: tap 1 unrolled once the rest of the specification stands. Until then the
       model applies the loop weight that a two-half run of every characterisation measures
       (note 6.17).
     - loop_weight and tap1-unroll, open in signoff/pending; tests/test_model.py and
       tests/test_characterise.py loop-weight cases.
   * - R22
     - The pd bench under-loads the decision net about 2.6 times.
     - serious
     - The pd bench loads d with real tap stages, a flip-flop and the wires of lrx_half, with
       tap 1 at codes 0 and 63, and reads each decision where the lane uses it. Tap 2 takes the
       decision through its own 4-fin inverters (design notes 2.20).
     - pd bench rows pd_decisions and pd_skew_lock at every corner; a 0.2 ps lead resolves in
       48.5 ps at ss (budget-pd-resolution-ss, open).
   * - R23
     - slice_gain is judged at an ideal common mode.
     - serious
     - The slice bench sweeps the common mode to -30, 0 and +30 mV and slice_gain and
       slice_linear_range take the worst (design notes 2.22). A stage current set by a replica
       comes after the rest of the specification.
     - slice_gain (29.6 ps/V at ff, open) and slice_linear_range (20 mV at ff, open).
   * - R24
     - The lane's run length was fixed per channel and its words aligned by a free search, so a
       longer channel was aligned on idle zeros.
     - serious
     - The run length follows the channel model's delay and the deserialiser's 13 UI latency,
       the words are placed by that latency, and a run that does not hold the counted words
       fails (note 4.7).
     - tests/test_lane.py: a synthetic 8 ns channel, a run cut before its last word, a word
       clock later than half a period; the lanes at every corner.
   * - R25
     - The replay rows could not fail: the checker locked and counted on a continuation
       generated from the recording.
     - serious
     - Only the recording's whole words are fed, and the checker must lock inside it and count
       the rest (note 4.9).
     - tests/test_logic_rtl.py: a PRBS15 recording and a recording with one bit flipped after
       lock fail, the clean recording passes; rows lane_replay_long and lane_replay_short.
   * - L11
     - A PRBS checker counted an all-zero stream as error-free once locked.
     - lesser
     - An all-zero word after lock counts 32 errors and sets FLAGS bit 2 on both checkers (note
       5.3).
     - tests/test_logic_rtl.py zero-word cases on PRBS7 and PRBS15; the replay's zero-word
       check.
   * - L12
     - The offset bench costs 60 to 104 CPU minutes a corner.
     - lesser
     - Front ends at DC, one a deck, then receiver decks planned along the search's likeliest
       path; error windows under --errors (design notes 7.16 to 7.20). The bench is in the
       sign-off at every corner.
     - offset bench; 2094 to 2582 CPU s a corner against about 600 s (offset-cpu, open), error
       windows not in the sign-off (offset-errors, open).
   * - L13
     - Before trim the offset reaches 246 mV at the pad at the lowest gain code.
     - lesser
     - The trim's 19-fin delay stage took the slice's part of the untrimmed sigma from about 37
       to 22 to 25 mV at vrx (design notes 7.20). The VCDL footers and stage inverters were not
       resized.
     - offset_residual and the offset bench's sigma figures.
   * - L14
     - lrx_deser's load-clock drivers are not sized to their loads, and the flip-flop's hold
       time is not characterised.
     - lesser
     - Every load-clock and word-clock driver is sized to a fanout of about 5, the flip-flop's
       setup and hold are characterised at every corner, and the stale size comments are
       mended (design notes 3.4, 3.5).
     - flop bench rows flop_setup and flop_hold (at most the 14 and 3 ps that capture_setup and
       capture_hold subtract).
   * - L15
     - The loop bench judges tap 1 only after strong previous bits.
     - lesser
     - The loop bench also judges tap 1 after previous decisions 2 ps either side of the data
       PD's own decision point (design notes 2.21).
     - loop_weight (88.8 % at ss after a weak bit, open).
   * - L16
     - One seed's offset did not depend on the codes, so the 128-setting trim table may buy
       nothing.
     - lesser
     - The data PDs are calibrated once a half at the start setting and the trim table is
       removed, 1042 flip-flops against 3129 (design notes 5.5). The offset bench reads the
       front ends at CTLE codes 0 and 15 and gain codes 0 and 7 at every corner.
     - logic bench (training_long, training_short, calibration_limit); the offset bench's code
       sweep in the sign-off.
   * - L17
     - The lane printed the vrx common mode only as its window mean, which hid 8 to 11 mV rms.
     - lesser
     - The lane prints the common mode at the counted bits' sampling instants, rms and peak.
     - tests/test_measure.py and tests/test_lane.py known-answer cases; rows lane_cm_long and
       lane_cm_short.

6. Findings of the review of the revised plan after the self-trained lane
-------------------------------------------------------------------------

The plan as revised after section 5 was read once more for faults between its parts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A common-mode fix by a current-source tail or a centre tap alone does not fit the
       headroom at ss.
     - serious
     - The rejection is in the TIA's self-biased inverters, which need no tail (note 1.18); the
       termination is unchanged.
     - frontend_headroom 78.4 mV at ss, servo rows at every corner.
   * - G2
     - The offset work came before the front end that it calibrates.
     - serious
     - The common-mode and model work landed first, and the offset bench reads the front ends
       at the extreme CTLE and gain codes on this front end (design notes 7.18).
     - offset bench in the sign-off at every corner (code moves of 20 nV or less).
   * - G3
     - The trim's added delay was judged only at mid code without mismatch.
     - serious
     - The slice and loop benches run the trims and error codes at 0, 128 and 255, tap 2 is
       judged at its rail codes with its decision live, and the loop bench prints the decision
       latency at the top codes with half of 5 sigma of offset (design notes 2.21, 2.23, 2.24).
     - tap2_weight (99.7 % at ss), capture_setup, capture_hold, slice_edge_faults and
       slice_hold_faults at every corner; loop_decisions at ss (8 error decisions at opposite
       extreme codes) and budget-data-latency-ss, open.
   * - G4
     - An aperture at the trained amplitude is circular.
     - lesser
     - Each path's aperture at three amplitudes once a corner, interpolated per sample; the
       eye's amplitude (50 mV) is stated in the model document.
     - as R17.
   * - G5
     - CI time grows with the offset bench, the 2x lane, lane16 and the flow.
     - lesser
     - Each work item measures the clean-clone run. The sign-off runs the 2x lane at ss alone
       (the wireload2x bench); the 2x lanes at tt and ff run in make wireload2x with their
       results in doc/wireload2x.rst.
     - the README's CI time line; ci-two-cores, open.

7. Findings of the review of the landed specification
-----------------------------------------------------

The design that carries the flow, the budget and the wire-load study was read as a whole: the
slice's netlists with short decks of one half at ss and ff, the model against its own pulse
data and the front end, and the tests and records against their runs. Every binding row was
met at every corner. Findings that are not built yet stay open in signoff/pending under the
keys named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The starved stage's gain follows the ramp time of its slow node, which halves from ss to
       ff while gm/I of the footer stays near 8 /V: 29.6 ps/V at ff with the common mode 30 mV
       high, and a linear range of 20 mV.
     - serious
     - Built in part: the replica lrx_ramp with its 6-bit slow-node bank and the ramp bench's
       bisection (design notes 2.27). The bank is not on lrx_vcdl yet, and the lock lands above
       the capacitance that held the gain when set by hand (design notes 2.29). The 20 mV linear
       range at ff is the slice bench's 2 ps step (120 mV at 0.5 ps, design notes 2.28).
     - ramp bench (ramp_spare_low, ramp_spare_high); ramp-lock, ramp-wireload2x-ss,
       ramp-tracking-step, lifelinerx:spec:slice_gain and lifelinerx:spec:slice_linear_range,
       open.
   * - S2
     - At ss with every wire load doubled both PD inputs are low together for only 30 to 36 ps at
       the extreme codes, so the arbiter's reset and the error stage's recharge run out of time
       and 13 of 444 launches lose edges.
     - serious
     - Not built: reset devices, the late-clock stretch and lrx_eoff's recharge sized for the
       shortest low time at ss with 2x wire and 30 % margin.
     - wireload2x-slice-ss, wireload2x-pd-ss, wireload2x-flop and the wireload2x rows, open;
       the resets tried and why they are not built are in design notes 9.10 and 9.11 (a 2-fin
       PD reset pair with the flip-flop pairs met the wireload2x rows at ss but moved
       offset_residual to 14.56 and 14.00 mV at ss and ff).
   * - S3
     - The loop bench judged tap 1 with the trim at mid code, where the balance stage delays
       the DFE edge most.
     - serious
     - The loop bench runs tap 1's strong set at trims 0, 128 and 255, each about the vrx that
       brings the data PD back to its own zero, and loop_decisions counts all three. The weak
       set stays at trim 128.
     - loop bench (loop_weight 75.9 % at ss at trim 255, capture_hold -0.73 ps at ff);
       loop-extreme-trims, open for the weak set.
   * - S4
     - The trim's reach rows take the sigma of an earlier slice, and its unit is mostly wire
       (8.6 mV steps at ss with 2x wire, 150 mV of reach at 0.5x).
     - serious
     - Not built: a segmented trim of drawn coarse units and an overlapping binary fine part.
     - trim-segmented, lifelinerx:spec:trim_step and wireload2x-trim, open.
   * - S5
     - An error path moved ahead of tap 1 is 8 to 15 ps faster, against 1.0 ps of hold at ff.
     - serious
     - Not built: the error capture timed from its own load clock, or that delay added, with the
       unrolled tap 1.
     - tap1-unroll, open.
   * - M1
     - The eye rows are read at the model's own codes, not at those that the RTL trains (0.675
       against 0.624 UI long and 0.823 against 0.710 UI short at tt).
     - serious
     - Not built: eye rows at the trained codes with the model's best printed beside them.
     - model-eye-trained-codes, open.
   * - M2
     - The slice and clock jitter of the model are set by hand at every corner, and 0.5 ps would
       cut the long eye from 0.675 to 0.565 UI.
     - serious
     - Not built: each path's jitter from a .noise run of the starved node over its ramp slope.
     - model-jitter-noise, open.
   * - M3
     - The slice is characterised from a fixed 200 ohm source with the other half absent.
     - serious
     - Not built: vrx through the corner's TIA output impedance with the other half on vrx.
     - model-slice-source and lifelinerx:spec:lane_residual_long, open.
   * - M4
     - The centre tap passes the pad's common mode almost whole (0.908 at 1 GHz at ss).
     - lesser
     - Not built: a low-impedance common-mode reference at the centre tap up to about 1 GHz.
     - term-cm-reference, open.
   * - M5
     - The model document no longer matches the code (trim read every 16 codes, stale worked
       figures, the ISI floor, tap 1's half weight counted twice).
     - lesser
     - Not built: the near-mid reads restored and the document corrected from a named run.
     - model-doc, open.
   * - H1
     - RTL tests skipped when Icarus, Verilator or Yosys was missing, and .ci/run checked no
       Verilator.
     - serious
     - The skips are gone: tests/test_logic_rtl.py fails when a tool is missing, and .ci/run
       checks for Verilator.
     - test_logic_tools_are_installed.
   * - H2
     - The configuration's fault text claimed second entries that had been removed, and two
       patches claimed catches that no entry runs.
     - lesser
     - The text of signoff/lifelinerx.toml and of both patches now names only the row that
       each entry judges.
     - the fault entries (logic_bench: 6 failures under lms_tap1_sign on this design).
   * - H3
     - The channel-dependent start and the eye-scan logic were missing from the pending list
       as named items.
     - lesser
     - The channel-dependent start and the eye-scan counters are built (doc/logic.rst,
       sections 5 and 10); make eyescan stays listed until it is built.
     - make adapt (doc/training.rst); make-targets, open.
   * - H4
     - make wireload2x --collect read earlier runs that store no commit and labelled them with
       the current one.
     - lesser
     - Each run of make wireload2x records its commit, and a collection from more than one
       commit is refused with each run named.
     - tests/test_wireload.py.
   * - H5
     - README sentences gave a lane cost, a pytest time and an unchanged-since claim that no run
       supported.
     - lesser
     - The lane and offset costs, the pytest time and the CI time are restated from the
       clean-clone run on commit 91b34b3; the cells' unchanged-since claim was checked against
       git (spice/ holds only a comment change after commit 6155436).
     - the README's run names.
   * - H6
     - The README and datasheet called ctle_peak_max and ctle_peak_min CTLE peaking; the ctle
       bench reads them from the CTLE input to vrx, TIA included.
     - lesser
     - Both documents name those points.
     - README results table; datasheet 5.1.

8. Findings of the review of the slice revision
-----------------------------------------------

The revised plan (ramp lock, reset sizing, segmented trim, unrolled tap 1, model read as the lane
drives it) was read once for faults between its parts. None of it is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A static selector after the hold latches flips a decided bit when the other half's next
       decision changes.
     - serious
     - The select gates the arbiters' set and reset outputs ahead of one hold latch per half.
     - tap1-unroll, open.
   * - P2
     - Two data PDs behind one trim and one tap-1 code leave about 1.3 ps rms between the
       speculative paths untrimmed.
     - serious
     - Calibration forces the select and searches each data PD alone, each speculative stage
       with its own code.
     - tap1-unroll, open.
   * - P3
     - A ramp code that tracks during data moves the offset that the fixed trims cancel (13.4 mV
       at ss by hand).
     - serious
     - Coarse ramp bits locked at calibration, fine bits of at most 0.6 % a step tracking with a
       dead band, and the offset read at one step either side.
     - ramp-lock, open.
   * - P4
     - Tap 1's and the error stage's reach were sized for a gain that fell at ff.
     - serious
     - Both reaches sized at ff with 0.5x wire for the top of the locked gain plus 20 %, or a
       range bit.
     - tap1-unroll, ramp-lock, open.
   * - P5
     - The plan's CI figures were stale, and the revision adds 60 to 85 CPU minutes.
     - lesser
     - Short ramp decks, lane16 on the long channel only, the offset bench at its aim, and the
       measured time in the plan.
     - ci-two-cores and offset-cpu, open.

9. Planted faults
-----------------

The sign-off applies each patch of faults/ to a copy of the project and expects the named row
or test to fail. Each slip below is one that a designer could make.

.. list-table::
   :header-rows: 1
   :widths: 22 46 32

   * - Fault
     - Slip
     - Row that fails, with the figure under the fault
   * - ctle_bank_one_side
     - The n-side capacitors of every CTLE degeneration bit are tied to the p-side source.
     - eye_long: 0 UI at tt against 0.25 (0.688 UI clean at tt), model bench on commit
       e88ee76 with the patch applied to a copy; 0.167 UI at tt and 0.151 UI at ff on the model
       before its common-mode and whole-pulse terms.
   * - tap_bits_3_4_swapped
     - The bank switches of tap bits 3 and 4 take each other's gate nets.
     - tap_monotonic: 2 reversed steps at tt, ss and ff.
   * - lms_tap1_sign
     - The sign of the tap-1 vote in lrx_lms is inverted.
     - logic_bench: 6 failures on the typical model with the table and fixed starts (tap 1 at
       code 0 on the long channel and 63 on the short one, tap 2 off by 7 to 9 codes from the
       table start), logic bench on a patched copy of this design's RTL.
   * - slice_wire_load_dropped
     - The wire load of dfe_slow in lrx_vcdl is left out, with only the ramp capacitor on the net.
     - tests/test_wire_loads.py, run as the fault's command: lrx_vcdl.dfe_slow has no wire load
       and 0 fF against 0.15 fF (2 of 22 cases fail on a patched copy, none on the clean one).
