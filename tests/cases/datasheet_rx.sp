* ------------------------------------------------------------------------------------------
* datasheet_rx.sp   receiver ports, excerpt for the datasheet tests
* ------------------------------------------------------------------------------------------
.subckt lrx_rx pad_p pad_n ck0_in ck180_in cal_en
+ ctle0 ctle1 ctle2 ctle3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 clk_1g5 vdd vss
rload pad_p pad_n 100
.ends lrx_rx
