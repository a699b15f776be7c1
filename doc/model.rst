..
   ------------------------------------------------------------------------------------------
   model.rst   receiver model equations and stated assumptions
   ------------------------------------------------------------------------------------------

LifelineRx receiver model
=========================

The model predicts the phase-detector (PD) time difference of every received bit, and the
eye width at a bit error rate of 1e-12, from block simulations of the transistor netlists at
one corner. The model bench (``python3 -m lifelinerx.model``) simulates the blocks at its
corner, builds the model and prints its figures. The same model, with parameters generated at
tt and committed, serves the logic bench as a sampler of data and error decisions. Every rate
that the model gives is an estimate under the noise and jitter stated in section 5.

1. Pulse responses
------------------

A bit of symbol s = +-1 leaves the bench driver as an open-circuit differential level of
0.8 s V with linear edges of 25 ps from 0 to 100 % (15 ps from 20 to 80 %), behind 100 ohm
and a differential pad of 75 fF (150 fF a side). Bit k starts at k UI, where UI is 83.33 ps at
12 Gb/s and 62.5 ps at 16 Gb/s. The model file holds its bit rate (rate_gbps), which is that
of the characterisation it was built from, and a file without it is read at 12 Gb/s.

The channel is the mixed-mode eight-port of the coupled stripline of lifelinerx/channel.py,
with impedance matrix Z(f): the differential tx, rx, nxt and fxt in 100 ohm, then their common
modes in 25 ohm. Each aggressor couples more to the nearer line of the victim, so it puts about
as much common mode on the victim's pad as differential crosstalk. The receiver's differential
input impedance Z_in(f) and its pad-to-vrx transfer H_fe(f) come from an AC analysis of
lrx_term, lrx_ctle and lrx_tia, loaded by both halves' lrx_vcdl, at every CTLE and gain code,
and its common-mode input impedance Z_in,cm(f) (the pad's common mode over the sum of both
sides' currents) and common-mode transfer H_cm(f) (vrx's common mode over the pad's) from a
second AC analysis with both sides driven in phase, at 10 points a decade. It is made at CTLE
code 8 for every gain code and serves every CTLE code, because the CTLE's degeneration sits
between its split tails, which carry no common-mode current (at tt the CTLE codes moved H_cm
by 0.7 % of its peak). The gain codes are read from the port list
of lrx_term (gain0 is the LSB), so a termination without a gain step gives one gain code. With
Z_s the driver's differential Thevenin impedance and Z_s,cm its common-mode impedance (25 ohm
and 300 fF in parallel), the pad voltages per open-circuit volt of driver k (tx, nxt or fxt) are

.. code-block:: text

   (Z + diag(Z_s, Z_in, Z_s, Z_s, Z_s,cm, Z_in,cm, Z_s,cm, Z_s,cm)) I = e_k Z_pad / (Z_pad + 100)
   H_pad,k = (Z I)_rx,   H_cm,k = (Z I)_rx,cm

and the vrx pulses of one bit, differential and common mode, are

.. code-block:: text

   p_k(t) = IFFT{ 0.8 B(f) H_pad,k(f) H_fe(f) },   B(f) = UI sinc(f UI) sinc(f 25 ps) e^(-j pi f (UI + 25 ps))
   q_k(t) = IFFT{ 0.8 B(f) H_cm,k(f) H_cm(f) }

on a 1 ps grid over 64 ns (15.6 MHz bins to 100 GHz). With no pad capacitance and a 100 ohm
receiver, H_pad reduces to Sdd21/2 of each driver and H_cm,k to a quarter of the mixed-mode
S-parameter from driver k to the receiver's common mode, which tests check against
lifelinerx/channel.py. H_fe is interpolated from the AC points in magnitude and unwrapped
phase. The 2 us AC coupling is left out of p_k (the DC bin takes the value of the first bin),
and its baseline wander is a separate noise term (section 5).

2. Sampling aperture
--------------------

The starved stage of lrx_vcdl integrates vrx for some tens of ps after the clock edge, with a
window that differs by path and corner. The aperture runs measure it on half A behind
lrx_clkbuf, with the clock from the bench source (15 ps edges behind 100 ohm): vrx sits 50 mV
above zero, so that every decision is 1, and a 20 mV step of one side (vrx_p for the DFE path,
vrx_n for the reference path) is swept in 4 ps steps from -1 UI to +1 UI against the source
edge, one step a clock period. The sweep keeps this span of 83.33 ps a side at 16 Gb/s,
because the window follows the clock edge and not the bit period. vrx is driven through
200 ohm a side, near the TIA's own output resistance (177 ohm a side at tt and CTLE code 0,
from an AC run of the front end). With S_x(tau) the PD time difference against the step time
of path x, D_x = S_x(-UI) - S_x(+UI) its full step and g_x(tau) = (S_x(-UI) - S_x(tau)) / D_x
its share, the sampling weight is

.. code-block:: text

   w(tau) = ( |D_p| dg_p/dtau + |D_n| dg_n/dtau ) / ( |D_p| + |D_n| ),  sum of w = 1

on a 1 ps grid. The sampled vrx of a clock source edge at t_c is

.. code-block:: text

   u(t_c) = sum over tau of w(tau) vrx(t_c + tau)

so the phase in the model is that of the bench clock source, as in the lane. w sets the noise
bandwidth (section 5) and the aperture centre that the benches print.

A path's window depends on the level of its own line, because the starved stage's current
does: on a strong bit the slow path integrates later and longer. The same runs are therefore
made about held levels A of 50, 150 and 300 mV (the strong ones swept from -19 ps, where no
window has opened yet), and each path's own window w_x(tau) = dg_x/dtau is kept at its own
line's level, +A/2 for the DFE path and -A/2 for the reference path:

.. code-block:: text

   G_x = min(max(M[g_x], 0), 1),   W_L(tau) = dG_x/dtau / sum of dG_x/dtau

where M[g] is the least-squares non-decreasing fit of the measured share (adjacent values
that fall are pooled to their mean). At ff the DFE path's full step at 300 mV is about 0.1 ps,
and the runs after the window ripple by up to 0.17 ps alike in both paths, so the rising
parts of that ripple would otherwise count as a late window (the +150 mV centre read 51 ps
against 37 ps fitted). This gives one window
W_L(tau) for each of the six line levels L from -150 to +150 mV. A line level that was measured
on only one path is taken from that path for both, so the two paths are taken as alike apart
from their level. Each path samples its own line:

.. code-block:: text

   x_n = sum over tau of W(tau; x_n) vrx_p(t_n + tau)
   y_n = sum over tau of W(tau; y_n) vrx_n(t_n + tau)
   u_n = x_n - y_n,   c_n = (x_n + y_n) / 2

with vrx_p = c + v/2 and vrx_n = c - v/2 about the common mode of the operating point. The level
of each line is first read through the windows at 25 mV (W_+25 for x, W_-25 for y), and the
sample is then taken through the windows of the two measured levels about it, linearly
between them, and through the end window beyond the ends. The PD times (section 3) and the
sampler (section 9) sample in this way. The eye at 1e-12 (section 4), the cursor time, the tap
and gain choice and the noise bandwidth use the windows at 50 mV (W_+25 for path a, W_-25 for
path b), because errors occur where u lies near the threshold. The aperture bench
(``python3 -m lifelinerx.characterise``) prints the centre and the 10 to 90 % width of each
path's window and its gain at each level.

3. Slice
--------

The static curve F0(u) is the PD time difference of half A against a differential vrx held
for a whole clock period, at 31 levels from -600 to +600 mV, with taps at code 32 and the trim
at code 128. Tap 1's decision is held high. Tap 2 at code 32 leaves -k2/2 times the own
previous symbol, which is taken out, and the value at u = 0 is the PD offset d0, so F0(0) = 0.
The tap, trim and error-offset steps are measured in their real places in the same run, with
vrx at +100 mV and one code changed for three clock periods at a time: taps at 0 and 63, the
error offset at 0, 64, 192 and 255, and the trim at 0, 64, 96, 112, 116, 120, 124, 132, 136,
144, 160, 192 and 255, all against mid code. The trim is read every 4 codes near mid code,
because lrx_trim folds back above mid code at ss, where the idle calibration settles between
codes 117 and 128, and a line from 64 to 128 missed it there.

The DFE path (a) is starved by vrx_p and the reference path (b) by vrx_n, so a common mode c on
vrx moves both. The same run gives each path's own delay from the launch to its PD input. At a
differential level v path a sees +v/2 and path b sees -v/2, and the curves A(x) and B(y) are
those delays against their own line, zero at zero, with tap 2's share taken out of path a. The
PD time difference of bit n, sampled by half h, is

.. code-block:: text

   dt_n = F(u_n + n_u, c_n) + d0 + T(trim_h) - w_n k1 (tap1 - 31.5) d_(n-1) - k2 (tap2 - 31.5) d_(n-2) + n_t
   F(u, c) = F0(u) + [ B(c - u/2) - B(-u/2) ] - [ A(c + u/2) - A(u/2) ]
   u_n  = sum_j s_j p_victim(t_n - j UI) + sum_j a_j p_next(t_n - j UI) + sum_j b_j p_fext(t_n - j UI)
   c_n  = sum_j s_j q_victim(t_n - j UI) + sum_j a_j q_next(t_n - j UI) + sum_j b_j q_fext(t_n - j UI)

where d are the previous decisions as +-1 and t_n the clock source edge of bit n. Tap 1 of a
half is driven by the other half's decision, which settles late after it toggles, so its weight
is

.. code-block:: text

   w_n = 1                        where d_(n-1) = d_(n-3)
   w_n = L(b_n, d_(n-1))          where d_(n-1) differs from d_(n-3)

with b_n the decision taken at w_n = 1. L is measured in the same characterisation by a loop
run of both halves, each tap 1 fed by the other half's decision, with the sources and loads of
the loop bench. A 16-bit cycle holds every history of four bits once, and it is sent once at
tap code 0 and once at 63, the code stepped in half A's low clock phase four launches ahead
of the cycle. L(b, d) is the move from code 0 to 63 of the launches of that bit and previous
bit whose other half toggled over that of the launches whose other half held. At ss L is about
0.91 for a bit of one. At c = 0,
F(u, 0) = F0(u), and B(-u/2) - A(u/2) equals F0(u) to within its offset, so paths of equal
curves reject the common mode. Each sum runs over every symbol whose pulse reaches t_n within
the 64 ns span, and not over a window about the victim's cursor: the near-end aggressor's
crosstalk arrives about a channel delay (65 UI on the long channel) ahead of the victim's bit
that it is sent with, so nearly all of p_next lies at pre-cursor lags of the victim. The data
decision is dt_n > 0 (the arbiter's own offset is taken as zero; the pd bench resolves leads of
0.2 ps) and the error decision is dt_n - E(err_h) + n_e > 0, where E(code) is the delay of
lrx_eoff at that code less that of the reference stage at code 128, with E(128) taken from the
same code set as the mid-code trim. T and E are interpolated linearly between the measured
codes. The linear range of the slice is the largest |u| at which the slope of F0 stays within
20 % of its slope at zero.

Each stage delay of E runs from the data edge at the stage's input to the first rising edge at
its output after it, and that edge must come before the data edge of the next launch on the
same path. No fixed window from the launch is used, because the error edges at ss arrive
within a few ps of the next launch and their distance from the launch changes with the code.
A launch with no output edge in that span, or with two, gives no delay. An error code is left
out of E when a launch of its set gives no delay or its offset lies a UI or more from zero
(listed as error_codes_lost), or when its offset does not rise with the code away from code 128
(listed as error_codes_unordered, as lrx_eoff above mid code at ss). Code 128 must be kept, and
E above the highest kept code is taken as that code's value.

4. Statistical eye
------------------

For each clock phase over +-1 UI about the largest sampled cursor (1 ps steps), the cursor h0,
h1 and h2 of the victim are taken apart and every other sampled cursor of the victim and of
each aggressor (every whole UI on the 64 ns span, those above 0.06 mV) forms the distribution
of the residual r as a sum of independent equiprobable +-a terms, on a 0.25 mV grid. For each
case of the sent and previous bits, with the decisions taken as correct, the
decision threshold in u is

.. code-block:: text

   theta = F0^-1( -d0 - T(trim_h) + w k1 (tap1 - 31.5) s_(n-1) + k2 (tap2 - 31.5) s_(n-2) )

with w = L(s_n, s_(n-1)) where s_(n-1) differs from s_(n-3), else 1, over the sixteen cases
of (s_n, s_(n-1), s_(n-2), s_(n-3)).

and the error probability is P(s_n h0 + s_(n-1) h1 + s_(n-2) h2 + r + n < theta) for a one
(the opposite for a zero). The common mode enters each case linearised at its threshold: every
sample is taken as p + g(theta) q with

.. code-block:: text

   g(theta) = ( B'(-theta/2) - A'(theta/2) ) / F0'(theta)

the u that moves the PD time as much as a volt of common mode, and h0, h1, h2 and r are formed
from these samples. The noise n is Gaussian of

.. code-block:: text

   sigma^2 = sigma_front^2 + sigma_wander^2 + 2 sigma_slice^2 / F0'(theta)^2

The rate of each half is the mean over the sixteen cases. The eye is the region of phases about
the lowest rate in which both halves stay at or below 1e-12 (interpolated in log rate), and
its width is narrowed by 2 Q sigma_clock with Q = 7.03 for the clock jitter.

5. Stated noise and jitter
--------------------------

The model assumes the random terms below. Each is Gaussian and independent of the others.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Term
     - Value
     - Source
   * - Front-end noise at vrx
     - sigma_front, by code (3.8 mV rms at vrx at tt with the long channel's trained codes,
       5.9 mV referred to the pad; section 11)
     - ngspice .noise of lrx_term, lrx_ctle and lrx_tia with the 50 ohm driver resistors, at
       each code, integrated from 1 MHz to 100 GHz through abs(W(f))^2 of the aperture weight.
       It is referred to the pad through abs(H_fe) at 100 MHz, at the trained gain code.
   * - Clock jitter
     - 0.3 ps rms
     - stated, at the bench clock source
   * - Slice jitter
     - 0.25 ps rms each path of a half
     - stated; the PD time difference carries sqrt(2) times it
   * - Error-stage jitter
     - 0.25 ps rms each lrx_eoff stage
     - stated; added to the error decision only
   * - Baseline wander
     - 0.8 V abs(H_pad) sqrt(UI / 2 tau) at the pad (1.7 mV rms at tt, long channel), times
       abs(H_fe) at 100 MHz at vrx
     - random data through the AC coupling; tau from the -3 dB corner of H_fe at low
       frequency (2.00 us at tt), against the 2 mV budget of the LifelineRx architecture,
       section 4

6. Codes as training settles them
---------------------------------

The model bench chooses the codes as the training logic is meant to settle them, in the
order below, for each channel.

1. The trims take the code whose trim cancels d0, as the idle calibration does.
2. For each CTLE code, the gain code is the highest whose largest |u| over 254 PRBS7 bits, with
   both aggressors driven (PRBS15, the lane's seeds) and no noise, stays inside the slice's
   linear range; the lowest gain code when none does (review finding F2).
3. The taps are set to the post-cursors h1 and h2 in ps, fitted (lifelinerx/isi.py, with h-1)
   to the model's PD times at taps 32 over PRBS7, and rounded to the tap steps k1 and k2.
4. The CTLE code with the widest eye at 1e-12 is kept, and the clock phase is the centre of that
   eye. The taps are fitted once more at that phase.
5. The error codes take the code whose offset E is nearest to the data level, the mean PD
   time difference of the ones less d0 and the trim.

The bench also prints the eye with both taps at code 32, so that the DFE's share is seen, the
data level in ps, the largest sample against the linear range, the error offset E(255) less the
data level (E of the highest kept code when code 255 is left out), E at every kept code, and
the counts of lost and unordered error codes.

7. Four aggressors
------------------

The stretch row eye_long_4aggr is computed at the codes trained for the long channel with
two more aggressors. They are modelled as a second near-end and a second far-end aggressor
with the same coupled responses as the first two, each with its own independent pattern. A
pair placed further from the victim couples less, so this bounds any such layout.

8. Area estimate
----------------

The area is summed over the blocks of one receiver (term, CTLE, TIA, clock buffer, two halves
and the deserialiser), with every instance expanded. It counts 0.02 um2 a fin (fin pitch 27 nm
by two gate pitches of 54 nm, doubled for analog spacing) and 0.5 um2 a fF of drawn
capacitance (a stacked metal capacitor at 2 fF/um2). Wire loads are left out, and the pad and
bottom-plate capacitances of lrx_term are counted as drawn, so the figure is high by about
250 um2.

9. Sampler for the logic bench
------------------------------

``Model.load(path)`` reads the committed parameters of one corner (benches/model_tt.json,
made by ``make model-params``). ``model.sampler(channel, seed)`` returns a sampler whose
``data(codes, bits)`` and ``idle(codes, count)`` give int8 data and error decisions, one per
bit in time order, as one continuous stream. Index 0 of the stream is half A, and the halves
alternate. The sampler follows the equations of section 3 with the noise of section 5 drawn
from its seed. The aggressors send random symbols from the same seed. ``idle`` models the far
end at its common mode with cal_en set: no symbol reaches vrx, and only the noise remains.
The victim's pre-cursors of symbols that the next call has not sent yet are left out for the
last bits of a call (four are kept within a call). Each aggressor's symbols are drawn as its
crosstalk first reaches the receiver, so its whole pulse is summed, and its stream is the
aggressor's data delayed by whole UIs, which has the same statistics. The baseline wander is
not drawn at random in the sampler: the coupling's charge follows the sent symbols through a
first-order high-pass with the measured time constant (b_n = a b_(n-1) + (1 - a) A s_n,
a = exp(-UI / tau), A the level of a long run at vrx), and vrx is pulled back by b_n, so a long
run of equal bits drifts as it does on the bench. The clock phase is codes["phase_ps"] when it is given, else the eye centre stored with
the parameters for that channel.

The parameters also hold the codes that section 6 chooses at tt for each channel, under
"trained", as a reference for the logic bench. The committed file keeps the front end's
transfers at 10 points a decade, its noise at 5 a decade, and its input impedances and
common-mode transfer per gain code (at CTLE code 8), to five significant digits. Its
second line holds the SHA-256 of the cells and model code that it was made from, and a test
fails when they change.

10. What the model leaves out
-----------------------------

The limits below are those of the model as built. Each is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Left out
     - Consequence
   * - Large-signal front end
     - H_fe is the small-signal response. The model holds only where the largest sample lies
       inside the slice's linear range (rows model_peak_long and model_peak_short).
   * - Half B
     - The aperture, static curve and steps are measured on half A; half B is taken as
       identical, apart from its own trim and error codes.
   * - Window of each path at the other sign
     - The DFE path's window is measured at positive line levels and the reference path's at
       negative ones. Each takes the other's window at a level that it was not measured at.
   * - Tap-1 loop timing
     - Tap 1 takes its loop weight L only by the last three decisions. Its dependence on the
       vrx levels and on tap 2 is averaged over the loop run's cycle, and half B is taken as
       half A (review finding R21).
   * - Mismatch
     - Offsets come only from the trims and the systematic PD offset d0.

11. Figures
-----------

The table below holds the model bench's figures at each corner, from ``python3 -m
lifelinerx.model`` with SIGNOFF_CORNER at tt, ss and ff at commit e5f27c5. Every figure comes
from the model built from schematic block simulations. The largest sample lies inside the
slice's linear range at every corner on both channels, and the error offset at code 255 lies
above the data level on both channels at every corner, with no error code lost or left out as
unordered. The three runs shared the machine with other simulations, so their CPU times do not
compare with each other or with a run on an idle machine.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - Eye at 1e-12, long channel (UI)
     - 0.692
     - 0.704
     - 0.674
   * - Eye at 1e-12, short channel (UI)
     - 0.833
     - 0.842
     - 0.821
   * - Eye at 1e-12, long channel, four aggressors (UI)
     - 0.675
     - 0.684
     - 0.657
   * - Eye with both taps at code 32, long / short (UI)
     - 0.671 / 0.815
     - 0.657 / 0.834
     - 0.656 / 0.788
   * - CTLE and gain codes, long / short
     - 9, 5 / 2, 4
     - 10, 5 / 2, 5
     - 11, 6 / 2, 5
   * - Tap codes, long (tap1, tap2)
     - 59, 30
     - 63, 26
     - 52, 30
   * - Eye-centre clock phase, long / short (ps)
     - 126.0 / 87.0
     - 129.0 / 85.4
     - 124.7 / 86.7
   * - Data level, long / short (ps)
     - 15.8 / 17.5
     - 21.3 / 27.7
     - 12.6 / 13.2
   * - Error codes, long / short
     - 179 / 184
     - 183 / 199
     - 180 / 182
   * - Error offset E at codes 0, 64, 128 (ps)
     - -42.5, -22.0, -1.4
     - -56.2, -29.5, -3.3
     - -33.8, -17.5, -1.2
   * - Error offset E at codes 192, 255 (ps)
     - 20.0, 40.0
     - 25.2, 48.2
     - 15.9, 31.8
   * - Largest sample over the linear range, long / short
     - 0.97 / 0.90
     - 0.93 / 0.95
     - 0.99 / 0.92
   * - Linear range of the slice (mV)
     - 260
     - 260
     - 300
   * - Slice gain at zero (ps/V)
     - 81.9
     - 125.5
     - 46.6
   * - Aperture centre from the source edge (ps)
     - 35.1
     - 48.6
     - 29.1
   * - Window centre at line levels -150, -25, +25, +150 mV (ps)
     - 43.4, 37.1, 35.2, 30.3
     - 55.6, 47.5, 45.7, 42.9
     - 36.2, 31.2, 30.9, 36.5
   * - Tap steps, tap1 / tap2 (ps a code)
     - 0.090 / 0.095
     - 0.114 / 0.130
     - 0.070 / 0.074
   * - PD offset d0 (ps)
     - 0.26
     - 1.21
     - 0.02
   * - Front-end noise at the pad, long channel codes (mV rms)
     - 5.11
     - 5.15
     - 4.97
   * - Baseline wander at the pad, long / short (mV rms)
     - 1.71 / 1.79
     - 1.63 / 1.71
     - 1.79 / 1.88
   * - Coupling time constant (us)
     - 2.00
     - 2.41
     - 1.62
   * - Area estimate (um2)
     - 5462
     - 5462
     - 5462
   * - ngspice CPU time of the bench (s)
     - 267
     - 270
     - 282
