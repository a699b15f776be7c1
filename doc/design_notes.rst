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
   Each item stays open in signoff/pending.

3. Deserialiser and clocks
--------------------------

3.1 TSPC setup time
   With 1-fin input PMOS devices a falling D needed about 20 ps of setup at ss, leaving 5 ps.
   2-fin devices bring it to 14 ps, a 12.7 ps margin.

3.2 Operating point with dynamic nodes
   With many TSPC flip-flops the DC solution gave NaN, because the BSIM-CMG models add no gmin
   and the dynamic nodes float. Every deck that includes lrx_deser or a switched bank carries
   `.options rshunt=1e9`, which leaks under 1 mV on a held node over one 1.5 GHz phase.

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

1.8 Unequal TIA feedback capacitors
   The n side of lrx_tia carried a 4 fF feedback capacitor where the p side carried 3 fF, which
   unbalanced the two halves of the differential TIA at high frequency. Both are now 3 fF, and
   the ctle bench gives 9.78 dB at code 15 and -0.35 dB at code 0 at tt.

1.9 Block benches loaded by a replica
   The ctle and term benches were first loaded by a replica of the delay-stage inputs (two
   4-fin footer gates and 1 fF a side), written before lrx_vcdl existed. Both now load vrx with
   the two halves' lrx_vcdl instances, clocks held low behind 100 ohm. The lighter real load
   moved code-15 peaking at ss from 7.69 to 7.73 dB and left the return loss at 11.07 dB.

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
