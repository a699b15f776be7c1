* ------------------------------------------------------------------------------------------
* lrx_rx.sp   LifelineRx receiver lane, pads to deserialiser
* ------------------------------------------------------------------------------------------
.subckt lrx_rx pad_p pad_n ck0_in ck180_in cal_en
+ ctle0 ctle1 ctle2 ctle3 gain0 gain1 gain2
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w2_0 w2_1 w2_2 w2_3 w2_4 w2_5
+ trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6 trim_a7
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6 trim_b7
+ err_a0 err_a1 err_a2 err_a3 err_a4 err_a5 err_a6 err_a7
+ err_b0 err_b1 err_b2 err_b3 err_b4 err_b5 err_b6 err_b7
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 clk_1g5 vdd vss

* ---- analog front end ----
xterm  pad_p pad_n in_p in_n cal_en gain0 gain1 gain2 vdd vss lrx_term
xctle  in_p in_n ctle_p ctle_n ctle0 ctle1 ctle2 ctle3 vdd vss lrx_ctle
xtia   ctle_p ctle_n vrx_p vrx_n vdd vss lrx_tia

* ---- clocks ----
xclk   ck0_in ck180_in ck0 ck180 vdd vss lrx_clkbuf

* ---- half A on ck0, even bits ----
xha    ck0 vrx_p vrx_n da_b da_b_b da_a da_a_b ea_a ea_a_b
+      w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w2_0 w2_1 w2_2 w2_3 w2_4 w2_5
+      trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5 trim_a6 trim_a7
+      err_a0 err_a1 err_a2 err_a3 err_a4 err_a5 err_a6 err_a7 vdd vss lrx_half

* ---- half B on ck180, odd bits ----
xhb    ck180 vrx_p vrx_n da_a da_a_b da_b da_b_b ea_b ea_b_b
+      w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w2_0 w2_1 w2_2 w2_3 w2_4 w2_5
+      trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6 trim_b7
+      err_b0 err_b1 err_b2 err_b3 err_b4 err_b5 err_b6 err_b7 vdd vss lrx_half

* ---- deserialiser ----
xdes   da_a ea_a da_b ea_b ck0 ck180 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
+      eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 clk_1g5 vdd vss lrx_deser

* ---- wire loads ----
* the decision nets carry their wire loads inside lrx_half
* coupling and CTLE nets stay short beside the pads
cw_in_p    in_p    vss {0.6f*wire_scale*cap_scale}    $ 3 um
cw_in_n    in_n    vss {0.6f*wire_scale*cap_scale}    $ 3 um
cw_ctle_p  ctle_p  vss {0.6f*wire_scale*cap_scale}    $ 3 um
cw_ctle_n  ctle_n  vss {0.6f*wire_scale*cap_scale}    $ 3 um
* vrx runs to both halves
cw_vrx_p   vrx_p   vss {4f*wire_scale*cap_scale}      $ 20 um
cw_vrx_n   vrx_n   vss {4f*wire_scale*cap_scale}      $ 20 um
* clock spines to one half and the deserialiser
cw_ck0     ck0     vss {6f*wire_scale*cap_scale}      $ 30 um
cw_ck180   ck180   vss {6f*wire_scale*cap_scale}      $ 30 um
.ends lrx_rx
