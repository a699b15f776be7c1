..
   ------------------------------------------------------------------------------------------
   logic.rst   rules that the training logic must follow at its interfaces
   ------------------------------------------------------------------------------------------

LifelineRx training logic: interface rules
==========================================

The training logic is not built yet. This page holds the rules that it must follow where it
meets the analog part, so that the logic, its bench and the lane agree when they are built.
Each rule names the case of the project's review table (LifelineRx design review, section 2)
that it answers.

1. Bit order of the deserialiser (S3)
-------------------------------------
dq[k] and eq[k] are the k-th data and error decisions of a word of eight in time order, dq0 the
earliest; even k come from half A (ck0), odd k from half B (ck180). They change after the
falling edge of clk_1g5 and the logic samples them on the next rising edge. The gearbox puts
four such words side by side, the first in time at bits 7:0, so that bit i of a 32-bit word is
always followed in time by bit i+1. d[n-1] of tap 1 is then the other half's decision and
d[n-2] of tap 2 the same half's. The logic bench replays dq and eq recorded by the transistor
lane into the gearbox and the PRBS checker, and the checker must lock on them.

2. Offset calibration of the data PDs (S2, R6)
----------------------------------------------
The data trims trim_a and trim_b are calibrated once for each of the 16 CTLE codes, with cal_en
set and the far end idle at its common mode, before any data is sent. The 32 results are
stored, and after adaptation the trims for the frozen CTLE code are selected from the table.
No calibration runs on live data, so the coupling capacitors of lrx_term never carry the last
bits' voltage into adaptation. The error PDs are calibrated after the data trims have settled.
