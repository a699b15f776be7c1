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
