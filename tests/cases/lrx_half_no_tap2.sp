* ------------------------------------------------------------------------------------------
* lrx_half_no_tap2.sp   half slice whose reference path has no tap 2
* ------------------------------------------------------------------------------------------
.subckt lrx_half ck vrx_p vrx_n xo xo_b d d_b e e_b
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w2_0 w2_1 w2_2 w2_3 w2_4 w2_5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ err0 err1 err2 err3 err4 err5 err6 err7 vdd vss
xvcdl     ck vrx_p vrx_n dfe_launch ref_launch vdd vss  lrx_vcdl
xtrim     ref_launch data_b  trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7  vdd vss  lrx_trim
.ends lrx_half
