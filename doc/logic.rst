..
   ------------------------------------------------------------------------------------------
   logic.rst   training logic: interfaces, registers and training
   ------------------------------------------------------------------------------------------

LifelineRx training logic
=========================

The training logic (rtl/, synthesisable SystemVerilog, one module a file) takes the data and
error decisions of the deserialiser and sets every code of the analog part. A 1:4 gearbox on
clk_1g5 builds 32 data and 32 error bits a word and divides clk_1g5 by four into the 375 MHz
word clock, on which everything else runs: the offset search, sign-sign LMS, the training
sequencer, the PRBS7 and PRBS15 checkers and the register block. Every code output is
registered, every flip-flop is reset asynchronously, and the design has no latch (Yosys `synth`
after `read_slang`, `make logic-lint`).

Each rule below names the case of the project's review table (LifelineRx design review) that it
answers.

1. Bit order of the deserialiser (S3)
-------------------------------------
dq[k] and eq[k] are the k-th data and error decisions of a word of eight in time order, dq0 the
earliest; even k come from half A (ck0), odd k from half B (ck180). They change after the
falling edge of clk_1g5 and the logic samples them on the next rising edge. The gearbox puts
four such words side by side, the first in time at bits 7:0, so that bit i of a 32-bit word is
always followed in time by bit i+1. d[n-1] of tap 1 is then the other half's decision and
d[n-2] of tap 2 the same half's. The lane replays the dq and eq that it recorded into the
gearbox and the PRBS7 checker, which must lock on them and count them with no error (section 11).

2. Offset calibration of the data PDs (S2, R6)
----------------------------------------------
The data trims trim_a and trim_b are calibrated once per half, at the start setting (the CTLE
and gain codes of START), with cal_en set and the far end idle at its common mode, before any
data is sent. The two results are held in 8-bit registers of the sequencer, read back at
DATA_TRIMS, and drive trim_a and trim_b in every state from CAL_ERROR on, whatever CTLE and
gain codes adaptation chooses. No calibration runs on live data, so the coupling capacitors of
lrx_term never carry the last bits' voltage into adaptation. The error PDs are calibrated next,
with the data trims settled.

One calibration serves every setting because the offset at vrx does not depend on the codes.
DC operating points of eight mismatch seeds at tt, ss and ff give the same offset at CTLE codes
0 and 15 and gain codes 0 and 7, since the CTLE code switches only degeneration capacitors and
the gain code a tap of the termination's string, and neither carries DC current (LifelineRx
design notes, note 1.19). A change of the front end that makes the offset depend on the codes
again leaves a residual offset at every code but the start setting (LifelineRx design review,
G2).

3. Ports
--------
The ports of lrx_logic are listed below. The register port is synchronous to clk_word, which
the logic drives.

============  =========  ====  ===========================================================
Port          Direction  Bits  Function
============  =========  ====  ===========================================================
clk_1g5       in         1     deserialiser clock, 1.5 GHz
rst_n         in         1     reset, asserted low at once and released on clk_1g5
dq, eq        in         8, 8  data and error decisions, bit order of section 1
clk_word      out        1     word clock, clk_1g5 divided by 4
reg_addr      in         8     register address
reg_wdata     in         16    register write data
reg_we        in         1     write enable, sampled on the rising clk_word
reg_rdata     out        16    read data of the address of the previous word
ctle_code     out        4     CTLE degeneration code, 0 flat to 15 most peaking
gain_code     out        3     front-end gain code, 0 lowest to 7 highest
tap1_w        out        6     tap 1, offset binary, 32 about zero
tap2_w        out        6     tap 2, offset binary, 32 about zero
trim_a        out        8     data PD reference trim of half A, 128 mid
trim_b        out        8     data PD reference trim of half B, 128 mid
err_a         out        8     error offset of half A, its zero plus dLev
err_b         out        8     error offset of half B, its zero plus dLev
cal_en        out        1     input short for calibration
err_en        out        1     error path enable
============  =========  ====  ===========================================================

The word register of the gearbox loads on the clk_1g5 edge on which clk_word falls, so the
word domain captures it two clk_1g5 cycles after it changes and two before the next change.
clk_word is a register output and must be declared as a clock generated from clk_1g5 in the
timing constraints.

4. Modules
----------
The modules are listed below, one a file in rtl/.

==================  ==========================================================================
Module              Function
==================  ==========================================================================
lrx_logic           top level, reset release, override and output registers
lrx_gearbox         1:4 gearbox and the divide-by-4 word clock, on clk_1g5
lrx_offset_search   successive search of both halves on the ones density
lrx_lms             correlation window, votes and codes of dLev, tap 1, tap 2 and CTLE
lrx_lms_filter      vote integrator of one loop
lrx_sequencer       training states, time-outs, gain search and status
lrx_prbs_check      self-synchronising checker, PRBS7 and PRBS15 instances
lrx_regs            register block
lrx_eyescan         counters of error against data disagreements, per half
==================  ==========================================================================

5. Training sequencer
---------------------
Training starts when reset is released (CONTROL.run resets to 1) and runs through the states
below. Writing run to 0 returns the sequencer to IDLE, and writing it to 1 again restarts
training with the status cleared. Every state from CAL_DATA to LOCK has a time-out in words
(registers 0x12 to 0x19), counted from its entry. A time-out sets the time-out bit and the
state's number in the status register, and the sequencer stops in FAIL.

=========  ==  =================================================  =============================
State      #   Action                                             Next
=========  ==  =================================================  =============================
IDLE       0   codes at rest                                      CAL_DATA when run is set
CAL_DATA   1   cal_en set at the start setting: search trim_a     CAL_ERROR
               and trim_b, hold them
CAL_ERROR  2   cal_en and err_en set at the start setting with    GAIN
               the held trims: search the zeros of err_a, err_b
GAIN       3   taps at 32, err at zero + LIMIT, gain from its     PROBE the first time with
               start code, one step down after every window in    the table start, else ADAPT,
               which a bit with d = 1 exceeds the limit           when a window has no
                                                                  exceeding bit, or at gain 0
PROBE      11  taps at 32, CTLE at PROBE's code, err at zero +    GAIN at the table entry's
               PROBE_LEVEL eighths of LIMIT: the share of ones    CTLE and gain codes
               below it over 1024 ones gives the estimate
ADAPT      4   dLev, tap 1, tap 2 and CTLE code adapt             PEAK when every loop settled
PEAK       5   taps at 32 and err at zero + LIMIT at the adapted  ADAPT one gain step lower if a
               CTLE code: the largest sample is checked again;    bit exceeds, ADAPT if the CTLE
               at gain 0 the CTLE code and its ceiling step down  code was lowered, else FREEZE
               while a bit exceeds
FREEZE     6   CTLE and gain codes frozen                         ADAPT2
ADAPT2     7   dLev, tap 1 and tap 2 adapt again                  LOCK when every loop settled
LOCK       8   PRBS7 checker enabled                              DONE on lock, FAIL when it
                                                                  never locks
DONE       9   codes held, err_en cleared, checker counting
FAIL       10  adapted codes, cal_en and err_en cleared
=========  ==  =================================================  =============================

With the table start (START bit 7, set at reset) the CTLE and gain codes that adaptation begins
from follow the channel. The first GAIN state runs at PROBE's CTLE code (0, flat) and steps the
gain down from START's gain code until the largest sample lies inside the linear limit. PROBE
then counts, over 1024 ones, the ones whose error decision lies below PROBE_LEVEL eighths of
LIMIT (three eighths at reset) and scales the count to 0 to 255. This estimate grows with the
channel's loss, because a lossy channel spreads the unequalised levels of the ones below its
largest sample. The three edges of EDGES sort it into one of four entries of the start table,
and the second GAIN state and ADAPT begin from that entry's CTLE and gain codes. GAIN only
steps the gain down, so each entry's gain code is the highest that the channels of its class
train to at any corner, and one window settles it when the entry fits. The estimate, its entry
and the codes that adaptation began from read back at ESTIMATE and BEGIN_CODES. With START bit 7
clear, GAIN runs once at START's codes and ADAPT begins there, as the fixed start.

The reset values place the short channel of the LifelineRx channels (estimate 0 to 1 at tt, ss
and ff) in entry 0 and the long one (119 to 130) in entry 3, with the two middle entries for
losses between them (doc/training.rst, `make adapt`).

From CAL_ERROR on, the data trims are the held ones, and a step of the CTLE or gain code during
adaptation leaves them unchanged. A window of the gain search starts after SETTLE words and
lasts WINDOW words.

At gain code 0, PEAK lowers the CTLE code instead of the gain. Each window in which a bit
exceeds the limit sets the CTLE loop's ceiling one below the adapted code, the code follows it,
and the window and the state's time-out start again. The ceiling holds until the next GAIN
state, so the taps and dLev adapt once more in ADAPT at the highest code whose largest sample
stays inside the limit. The pre-cursor vote needs this ceiling, because the slice's own
sampling window leaves a pre-cursor that no CTLE code removes, and on the short channel the
vote alone drives the code to 15, where the largest sample lies above the limit at every gain
code. PEAK sets the status bit gain_floor when a bit still exceeds the limit at gain code 0 and
CTLE code 0, and training goes on.

6. Adaptation
-------------
The offset search sets one bit a step from the MSB, waits SETTLE words and counts the ones of
each half over 16 words (256 decisions). A data trim keeps its bit when the ones are at most
128, because the ones density of a data PD rises with its trim code. An error offset keeps its
bit when the ones are more than 128, because a larger err code delays the DFE edge at the error
PD. A search in which every step went the same way ends at code 0 or 255 with no change of sign,
and sets its calibration status bit.

The loops of ADAPT and ADAPT2 score each word once its neighbours are known, and use only the
bits with d[n] = 1. For each such bit, the votes below are +1 when the two signs agree and -1
when they differ, with e and d taken as +1 for a decision of 1 and -1 for 0.

=========  ==========================  ====================================================
Loop       Vote                        A positive sum means
=========  ==========================  ====================================================
dLev       e[n]                        the level lies above dLev, so dLev steps up
tap 1      e[n] d[n-1]                 h1 is under-cancelled, so tap1_w steps up
tap 2      e[n] d[n-2]                 h2 is under-cancelled, so tap2_w steps up
CTLE       e[n] d[n+1]                 the pre-cursor is positive, so the CTLE code steps up
=========  ==========================  ====================================================

A tap code above 32 cancels a positive post-cursor, and more peaking lowers the pre-cursor.
Each loop adds its votes every word and steps its code by one when the sum reaches STEP
(CTLE_STEP for the CTLE loop), after which the sum restarts at zero. Codes stop at their rails,
and dLev stops where zero + dLev reaches 255 in either half. A loop has settled when it has
reversed direction REVERSALS times (the CTLE loop CTLE_REVERSALS times) or pushes against a
rail. A vote is weak near the loop's best code, so every loop has also settled after
CTLE_QUIET words without a step of its own. With tap 1 held at its lower rail on an
over-equalised short channel, tap 2 and dLev crept by a code every few thousand words and never
reversed, so ADAPT timed out (design notes 5.7). A CTLE step moves every level, so it restarts
the counts of the other loops. The state
ends once every loop has settled and at least eight words have passed. dLev starts at LIMIT,
so that the error threshold comes down onto the data level from above.

The gain code follows the largest sample, not dLev (review finding F2). With the taps at 32
the PD time difference is that of the slice itself, and err = zero + LIMIT puts the error
threshold at the slice's linear limit. LIMIT is the limit in ps divided by the error-offset
step in ps, written by the system from the model of the corner.

7. Register map
---------------
The registers are 16 bits wide and are listed below with their reset values. Unused bits read
0. A read returns the value of the address presented on the previous word.

=======  ==============  ====  =========  =================================================
Address  Name            Kind  Reset      Contents
=======  ==============  ====  =========  =================================================
0x00     CONTROL         rw    0x0001     bit 0 run, bit 1 PRBS15 checker on, bit 2 clear
                                          both checkers (self-clearing), bit 3 PRBS7
                                          checker on outside training
0x01     OVERRIDE        rw    0          one bit a code: 0 ctle, 1 gain, 2 tap1, 3 tap2,
                                          4 trim_a, 5 trim_b, 6 err_a, 7 err_b, 8 cal_en,
                                          9 err_en
0x02     OVR_CTLE        rw    0          override value of ctle_code
0x03     OVR_GAIN        rw    0          override value of gain_code
0x04     OVR_TAP1        rw    32         override value of tap1_w
0x05     OVR_TAP2        rw    32         override value of tap2_w
0x06     OVR_TRIM_A      rw    128        override value of trim_a
0x07     OVR_TRIM_B      rw    128        override value of trim_b
0x08     OVR_ERR_A       rw    128        override value of err_a
0x09     OVR_ERR_B       rw    128        override value of err_b
0x0a     OVR_ENABLES     rw    0          bit 0 cal_en, bit 1 err_en
0x0b     LIMIT           rw    80         linear limit in error-offset codes above zero
0x0c     START           rw    0x00f7     bits 3:0 CTLE start code, bits 6:4 gain start code,
                                          bit 7 table start
0x0d     SETTLE          rw    4          words skipped after a code change
0x0e     WINDOW          rw    64         words of a window of the gain search
0x0f     STEP            rw    64         vote sum for a step of dLev, tap 1 and tap 2
0x10     CTLE_STEP       rw    1024       vote sum for a step of the CTLE code
0x11     REVERSALS       rw    0x0024     bits 2:0 REVERSALS, bits 6:4 CTLE_REVERSALS
0x12     TIMEOUT_CAL     rw    512        time-out of CAL_DATA, words
0x13     TIMEOUT_ZERO    rw    512        time-out of CAL_ERROR
0x14     TIMEOUT_GAIN    rw    1024       time-out of GAIN
0x15     TIMEOUT_ADAPT   rw    16384      time-out of ADAPT
0x16     TIMEOUT_PEAK    rw    256        time-out of PEAK
0x17     TIMEOUT_FREEZE  rw    16         time-out of FREEZE
0x18     TIMEOUT_ADAPT2  rw    8192       time-out of ADAPT2
0x19     TIMEOUT_LOCK    rw    2048       time-out of LOCK
0x1a     LOCK_TIMEOUT    rw    512        words a checker waits for lock before never_locked
0x1b     TIMEOUT_PROBE   rw    512        time-out of PROBE
0x1c     CTLE_QUIET      rw    2048       words without a step after which a loop has settled
0x1d     PROBE           rw    0x0030     bits 3:0 CTLE code of PROBE, bits 6:4 PROBE_LEVEL in
                                          eighths of LIMIT
0x1e     EDGES_LO        rw    0x3c18     bits 7:0 first edge of the estimate (24), bits
                                          15:8 second edge (60)
0x1f     EDGES_HI        rw    0x0060     bits 7:0 third edge (96)
0x20     STATUS          ro    0          section 8
0x21     STATE           ro    0          state number of section 5
0x23     CTLE            ro    0          ctle_code output
0x24     GAIN            ro    0          gain_code output
0x25     TAP1            ro    32         tap1_w output
0x26     TAP2            ro    32         tap2_w output
0x27     TRIM_A          ro    128        trim_a output
0x28     TRIM_B          ro    128        trim_b output
0x29     ERR_A           ro    128        err_a output
0x2a     ERR_B           ro    128        err_b output
0x2b     ENABLES         ro    0          bit 0 cal_en, bit 1 err_en
0x2c     DLEV            ro    0          dLev, error-offset codes above the zeros
0x2d     ZERO_A          ro    128        calibrated zero of err_a
0x2e     ZERO_B          ro    128        calibrated zero of err_b
0x2f     DATA_TRIMS      ro    0x8080     bits 7:0 calibrated trim_a, bits 15:8 trim_b
0x30     PRBS7_FLAGS     ro    0          bit 0 locked, bit 1 never locked, bit 2 all-zero
                                          word after lock
0x31     PRBS7_ERR_LO    ro    0          PRBS7 bit errors since lock, bits 15:0
0x32     PRBS7_ERR_HI    ro    0          bits 23:16
0x33     PRBS7_WORD_LO   ro    0          PRBS7 words checked since lock, bits 15:0
0x34     PRBS7_WORD_HI   ro    0          bits 23:16
0x35     PRBS15_FLAGS    ro    0          as PRBS7_FLAGS
0x36     PRBS15_ERR_LO   ro    0          as PRBS7_ERR_LO
0x37     PRBS15_ERR_HI   ro    0          as PRBS7_ERR_HI
0x38     PRBS15_WORD_LO  ro    0          as PRBS7_WORD_LO
0x39     PRBS15_WORD_HI  ro    0          as PRBS7_WORD_HI
0x3a     ESTIMATE        ro    0          bits 7:0 channel estimate, bits 9:8 its table entry
0x3b     BEGIN_CODES     ro    0x0070     codes adaptation begins from: bits 3:0 CTLE, bits
                                          6:4 gain (before PROBE, those of the first GAIN)
0x40     TABLE0          rw    0x002c     start entry 0: bits 3:0 CTLE code 12, bits 6:4 gain
                                          code 2
0x41     TABLE1          rw    0x003d     entry 1: CTLE 13, gain 3
0x42     TABLE2          rw    0x005e     entry 2: CTLE 14, gain 5
0x43     TABLE3          rw    0x006f     entry 3: CTLE 15, gain 6
0x48     ES_CONTROL      wo    0          bit 0 starts a count of the eye-scan counters
                                          (self-clearing, reads 0)
0x49     ES_WINDOW       rw    4096       words of an eye-scan count
0x4a     ES_STATUS       ro    0          bit 0 busy, bit 1 done
0x4b     ES_WORDS        ro    0          words counted
0x4c     ES_DIFF_A_LO    ro    0          half A's error decisions unlike their data
                                          decisions, bits 15:0
0x4d     ES_DIFF_A_HI    ro    0          bits 23:16
0x4e     ES_DIFF_B_LO    ro    0          as ES_DIFF_A_LO, half B
0x4f     ES_DIFF_B_HI    ro    0          bits 23:16
=======  ==============  ====  =========  =================================================

The reset values of the code outputs are ctle 0, gain 0, taps 32, trims and error offsets 128,
cal_en and err_en 0. DATA_TRIMS returns to 0x8080 when training restarts and holds the
calibrated trims from the end of CAL_DATA, also while trim_a and trim_b are overridden.
Address 0x22 and the addresses not listed are unused, so they read 0 and ignore writes. TIMEOUT_CAL and
TIMEOUT_ZERO each hold one search of eight steps of at most 32 words (SETTLE at 15) twice over.
The other default time-outs hold the measured training on the stand-in sampler with margin
(section 12).

8. Status register
------------------
The status bits are sticky and are cleared when training restarts.

====  ===============  ===============================================================
Bit   Name             Set when
====  ===============  ===============================================================
0     timed_out        a state reached its time-out, its number is in bits 11:8
1     data_limit_a     the search of trim_a ended at a code limit with no change of sign
2     data_limit_b     as data_limit_a, for trim_b
3     error_limit_a    the search of the zero of err_a ended at a code limit
4     error_limit_b    as error_limit_a, for err_b
5     never_locked     the PRBS7 checker did not lock within LOCK_TIMEOUT in LOCK
6     gain_floor       a bit exceeded the linear limit at gain code 0 and CTLE code 0
7     trained          the sequencer reached DONE
11:8  timed_out_state  the state that timed out
====  ===============  ===============================================================

9. PRBS checkers
----------------
Each checker predicts bit n of the received stream as bit n-7 xor bit n-6 (PRBS7, x^7 + x^6 + 1)
or bit n-15 xor bit n-14 (PRBS15, x^15 + x^14 + 1) of the same stream, so it needs no seed and
a single wrong bit counts three mismatches. It locks after four words in a row with no mismatch
and at least one 1, because an all-zero word predicts itself. After lock it counts mismatches
and words, saturating at 2^24 - 1. Neither pattern holds more than 14 zeros in a row (PRBS7 at
most 6), so an all-zero word after lock is counted as 32 errors and sets the checker's all-zero flag (FLAGS bit 2), which
a lane stuck at zero would otherwise pass with no mismatch. A checker that has not locked
LOCK_TIMEOUT words after it was enabled raises its never-locked flag. The flags and counters are
cleared by CONTROL bit 2 and when the checker is disabled. The PRBS7 checker is enabled in LOCK
and DONE, or by CONTROL bit 3, and the PRBS15 checker by CONTROL bit 1.

10. Eye scan
------------
The eye-scan counters count, over ES_WINDOW words from a write of ES_CONTROL, the bits whose
error decision differs from the data decision, for each half apart (even bits of a word for
half A, odd bits for half B). With err_a and err_b overridden at a code k above or below the
calibrated zero, a bit disagrees when its PD time difference lies between 0 and the error
offset of k, so the count against k is the bathtub of the eye in time offset. Counts saturate
at 2^24 - 1, and a count in progress reads busy. `make eyescan` runs this scan on the model and
on the transistor lane (doc/eyescan.rst).

11. Verification
----------------
The logic bench (`make logic`, signoff bench logic) builds the RTL in Icarus with cocotb and
drives it from a sampler of the model through tb/link.py. On every clk_1g5 cycle the driver
reads the codes, asks the sampler for the next eight decisions (`sampler.idle` while cal_en is
set, else `sampler.data` on the next eight bits of PRBS7) and drives them on dq and eq in the
order of section 1, with eq held at 0 while err_en is clear. Every case is bounded by words.
The bench prints `failures`, the count of failed checks over the cases below, and
`reset_unknown_outputs`. Every case also carries the check `completed`, which fails when the
case stops before its end (an error in the sampler or the driver, for example), and a case that
leaves no record counts as one failure. The bench then exits with status 1.

==================  ===========================================================================
Case                Checks
==================  ===========================================================================
training_long       LIMIT below error-offset code 255 (the error offset reaches the linear
                    limit), DONE reached, status holds only trained, PRBS7 locked with no error over
                    2048 words after training, tap 1 and tap 2 within 3 codes of the model's h1
                    and h2 in tap steps, largest sample at the trained codes at or below the
                    linear limit (F2), dLev within 8 codes of h0, err codes inside 1 to 254,
                    trim_a and trim_b equal to DATA_TRIMS, adaptation begun from the table
                    entry of the channel estimate (START bit 7 set, its reset value)
training_short      as training_long on the short channel (R4)
training_long_fixed as training_long from the fixed start (START written to 0x77: CTLE 7,
                    gain 7, table start off), adaptation begun from START's codes
training_short_     as training_long_fixed on the short channel
fixed
calibration_limit   half A's idle decisions held at 1: data_limit_a set, data_limit_b clear,
                    calibrated trim_a at code 0, calibrated trim_b inside 1 to 254
reset               no output bit X or Z in reset without and with clk_1g5, and 16 cycles after
==================  ===========================================================================

The expected values come from the model of the corner (lifelinerx.model, parameters in
benches/model_tt.json): the tap codes at its sampled post-cursors (`taps_for`), its largest
sample against its linear limit (`peak_sample`, `limit`), and its data level converted to
error-offset codes above the code of a zero level (`data_level`, `error_code`). LIMIT is
written before training as the error-offset codes between zero and the PD time difference at
the linear limit (`static(limit)`). Each is taken at the sampler's own clock phase, the eye
centre stored with the model or else its cursor time. A figure that the model cannot give
fails its check, and training still runs.

`lifelinerx.logic_bench.replay` replays the lane's captured decisions (data and error bits in
time order, half A first) into the gearbox with the PRBS7 checker on. The recording starts on
the gearbox's first slot and only its whole words are fed (7 words of the lane's 254 counted
bits), with nothing after them. The checker's outputs are read at the register block's inputs on
the word that counts the last recorded word, because a register read takes a word per access and
the words after the recording are not recorded data. The first word is predicted from the idle
zeros ahead of it, so a clean recording locks on words 2 to 5 and the checker counts every word
after them. The replay checks are listed below.

=================  ==============================================================
Check              Passes when
=================  ==============================================================
replay_locked      the PRBS7 checker is locked at the end of the recording
replay_counted     the words counted after lock are the recording's words less 5
replay_errors      no error is counted and at least one word is
replay_zero_words  no all-zero word was seen after lock
=================  ==============================================================

pytest runs the replay on synthetic recordings of 254 bits. The clean PRBS7 recording passes
(2 words counted). It fails with one bit flipped after lock (3 errors), with one bit flipped in
the lock words (lock held back, fewer words counted), with a PRBS15 recording (no lock) and with
its last word at zero (32 errors and the all-zero flag).

pytest (tests/test_logic_rtl.py) runs the bench's cases on a stand-in sampler (tb/standin.py,
parameters in tests/cases/standin_tt.toml) and ten more: the gearbox order on fixed PRBS
streams, the PRBS15 checker with one flipped bit (3 mismatches) and the PRBS7 checker that never
locks on PRBS15, the PRBS7 checker with one flipped bit, all-zero words after lock on each
checker (the all-zero flag read through the register block, 32 errors a word, both cleared by
CONTROL bit 2), a time-out of CAL_DATA written at 100 words (shorter than its search), the
sequencer's never_locked bit with PRBS15 sent during training, and the override and read-back of
every code, with DATA_TRIMS left at 0x8080, the eye-scan counters on fixed streams whose error
bits differ from the data in 12 half-A and 4 half-B places a word (600 and 200 over a window of
50 words, then 240 for half A over a second window of 20), the fixed start on the long stand-in
channel (no PROBE state, adaptation begun at CTLE 7 and gain 7), and an unknown start mode,
which fails. The stand-in training cases also compare
DATA_TRIMS with the trims that cancel each half's stand-in offset at the start CTLE code 7
(111.8 and 138.8), within one code.

A short channel of its own (tests/cases/standin_ceiling.toml), whose pre-cursor stays positive
at every CTLE code, shows the ceiling of PEAK at gain code 0, trained from the fixed start. At
seed 1 the code falls from 15 to 8 and the largest sample stays inside the limit, but ADAPT2
does not settle within TIMEOUT_ADAPT2 (tap 1 and the error codes dither by one code), so
training times out, a miss that the test lists. At seed 3 the code falls to 9 and training
reaches DONE. From the table start (entry 0, CTLE 12 and gain 2) seed 1 reaches DONE at code 9.
pytest also runs Verilator lint and a Yosys synthesis that must hold no latch, and fails when
Icarus, Verilator or Yosys is missing.

The stand-in is a linear channel with a soft limit, an offset a half, Gaussian noise from a
fixed seed, and steps of 0.14 ps a tap code, 0.25 ps a trim code and 0.2 ps an error-offset
code. It gives the same figures by the same names as the model, in ps. Unlike the model, its
offset grows by 5 % a CTLE code (offset_per_ctle), so a trained code away from 7 leaves a
residual offset. On the long channel, trained to code 9, that residual is 0.3 ps on half A
(1.2 trim codes), and every check still passes. The model's offset is one figure for both
halves that no code moves.

12. Results
-----------
The results of the logic bench on the typical model
(`python3 -m lifelinerx.logic_bench --model benches/model_tt.json --workdir build/logic`,
seed 1) are below for both starts. It printed failures = 0 and reset_unknown_outputs = 0 in
162 s of wall time on one core. Every training calibrated the data trims to 114 and 114 and
the error zeros to 130 and 130. The expected values are those of the model at the trained
codes, and the largest sample is given against the linear limit of 260 mV. The table start
estimated the long channel at 119 (entry 3, CTLE 15 and gain 6) and the short one at 0
(entry 0, CTLE 12 and gain 2).

=======  =====  ====  ====  ==========  ==========  ==========  ==========  ===========  =====
Channel  Start  CTLE  Gain  Tap 1       Tap 2       dLev        Largest     Words to     Words
                            (expected)  (expected)  (expected)  sample, mV  DONE
=======  =====  ====  ====  ==========  ==========  ==========  ==========  ===========  =====
long     table  15    3     52 (52)     20 (20)     36 (36)     221.9       4026         6074
long     fixed  15    3     53 (52)     20 (20)     36 (36)     221.9       8646         10694
short    table  12    0     0 (0)       19 (19)     40 (39)     239.4       7326         9374
short    fixed  11    0     0 (0)       20 (21)     38 (38)     229.6       9834         11882
=======  =====  ====  ====  ==========  ==========  ==========  ==========  ===========  =====

The results of `make logic-standin` (the logic bench on the stand-in sampler, seed 1) are below.
It printed failures = 0 and reset_unknown_outputs = 0 in 70 s of wall time on one core. The
data trims were calibrated to 111 and 139. The linear limit of the stand-in is 18 ps (LIMIT 90).
The stand-in's channels train to lower CTLE codes than the LifelineRx channels, and the table
start placed its long channel in entry 2 (estimate 112, CTLE 13) and its short one in entry 0
(CTLE 12), so the CTLE loop walked down from there and the table start took longer than the
fixed one. The table's reset values are set for the LifelineRx channels (section 5).

=======  =====  ====  ====  ==========  ==========  ==========  ==========  ===========  =====
Channel  Start  CTLE  Gain  Tap 1       Tap 2       dLev        Largest     Words to     Words
                            (expected)  (expected)  (expected)  sample, ps  DONE
=======  =====  ====  ====  ==========  ==========  ==========  ==========  ===========  =====
long     table  8     3     51 (52)     39 (39)     55 (55)     14.7        9174         11222
long     fixed  9     3     49 (49)     39 (39)     55 (53)     14.1        7260         9308
short    table  7     1     40 (40)     35 (35)     70 (69)     15.3        11616        13664
short    fixed  7     1     40 (40)     35 (35)     69 (69)     15.3        6798         8846
=======  =====  ====  ====  ==========  ==========  ==========  ==========  ===========  =====

Earlier runs of the same bench from the fixed start, on the long and short channels, also gave
no failed check: seed 2 on the same stand-in, and seed 3 on tests/cases/standin_rough.toml (2.5
times the noise, a 12 ps offset on half A's data PD and -6 ps on half B's error PD), which
trained the long channel to CTLE 8, gain 2 and taps 48 and 38 (expected 48 and 38) and
calibrated half A's trim to 63. These were not run again with the table start.

Words to DONE count from reset, in steps of 66 words (the poll of the training trace), and the
last column adds the 2048 words checked after training. The two calibrations take about 340
words (one search of about 170 words each at SETTLE 4), and PROBE about 70. `make adapt` trains
both channels from both starts at tt, ss and ff on models characterised in the same run
(doc/training.rst, doc/training.png). Yosys (`read_slang rtl/*.sv --top lrx_logic; synth -top
lrx_logic; stat`) maps the logic to 10519 cells, of which 1282 are flip-flops.
