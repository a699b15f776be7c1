* ------------------------------------------------------------------------------------------
* lrx_half.sp   one half of the time-based DFE slice
* ------------------------------------------------------------------------------------------
.subckt lrx_half ck vrx_p vrx_n xo xo_b d d_b e e_b
+ w1_0 w1_1 w1_2 w1_3 w1_4 w1_5 w2_0 w2_1 w2_2 w2_3 w2_4 w2_5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+ err0 err1 err2 err3 err4 err5 err6 err7 vdd vss

* launch
xvcdl     ck vrx_p vrx_n dfe_launch ref_launch vdd vss  lrx_vcdl

* DFE path
xbalance  dfe_launch dfe_tap  trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_b6 trim_b7  vdd vss  lrx_trim
xtap1     dfe_tap data_a  xo xo_b w1_0 w1_1 w1_2 w1_3 w1_4 w1_5  vdd vss  lrx_tap
xerror    data_a error_a  err0 err1 err2 err3 err4 err5 err6 err7  vdd vss  lrx_eoff

* reference path
* Tap 2 takes d_b of this half, which still holds bit n-2 when the edge of bit n passes.
xtap2     ref_launch ref_trim  d_b d w2_0 w2_1 w2_2 w2_3 w2_4 w2_5  vdd vss  lrx_tap
xtrim     ref_trim data_b  trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7  vdd vss  lrx_trim
xerrref   data_b error_b  err_b0 err_b1 err_b2 err_b3 err_b4 err_b5 err_b6 err_b7  vdd vss  lrx_eoff

* complement of the trim code
* The balance stage runs at 255 - trim, so the data time difference moves by two units a code
* and the sum of the two delays stays near its value at mid code.
Ntrim_b0_n  trim_b0  trim0  vss  vss  nmos_slvt  nfin=1    $ static, minimum
Ntrim_b0_p  trim_b0  trim0  vdd  vdd  pmos_slvt  nfin=1    $ static, minimum
Ntrim_b1_n  trim_b1  trim1  vss  vss  nmos_slvt  nfin=1    $ static, minimum
Ntrim_b1_p  trim_b1  trim1  vdd  vdd  pmos_slvt  nfin=1    $ static, minimum
Ntrim_b2_n  trim_b2  trim2  vss  vss  nmos_slvt  nfin=1    $ static, minimum
Ntrim_b2_p  trim_b2  trim2  vdd  vdd  pmos_slvt  nfin=1    $ static, minimum
Ntrim_b3_n  trim_b3  trim3  vss  vss  nmos_slvt  nfin=1    $ static, minimum
Ntrim_b3_p  trim_b3  trim3  vdd  vdd  pmos_slvt  nfin=1    $ static, minimum
Ntrim_b4_n  trim_b4  trim4  vss  vss  nmos_slvt  nfin=1    $ static, minimum
Ntrim_b4_p  trim_b4  trim4  vdd  vdd  pmos_slvt  nfin=1    $ static, minimum
Ntrim_b5_n  trim_b5  trim5  vss  vss  nmos_slvt  nfin=1    $ static, minimum
Ntrim_b5_p  trim_b5  trim5  vdd  vdd  pmos_slvt  nfin=1    $ static, minimum
Ntrim_b6_n  trim_b6  trim6  vss  vss  nmos_slvt  nfin=1    $ static, minimum
Ntrim_b6_p  trim_b6  trim6  vdd  vdd  pmos_slvt  nfin=1    $ static, minimum
Ntrim_b7_n  trim_b7  trim7  vss  vss  nmos_slvt  nfin=1    $ static, minimum
Ntrim_b7_p  trim_b7  trim7  vdd  vdd  pmos_slvt  nfin=1    $ static, minimum

* complement of the error code
* The reference stage runs at 255 - err, so E(err) = D(err) - D(255 - err): twice the range of
* one stage about a zero near mid code, with no added delay in either stage.
Nerr_b0_n  err_b0  err0  vss  vss  nmos_slvt  nfin=1    $ static, minimum
Nerr_b0_p  err_b0  err0  vdd  vdd  pmos_slvt  nfin=1    $ static, minimum
Nerr_b1_n  err_b1  err1  vss  vss  nmos_slvt  nfin=1    $ static, minimum
Nerr_b1_p  err_b1  err1  vdd  vdd  pmos_slvt  nfin=1    $ static, minimum
Nerr_b2_n  err_b2  err2  vss  vss  nmos_slvt  nfin=1    $ static, minimum
Nerr_b2_p  err_b2  err2  vdd  vdd  pmos_slvt  nfin=1    $ static, minimum
Nerr_b3_n  err_b3  err3  vss  vss  nmos_slvt  nfin=1    $ static, minimum
Nerr_b3_p  err_b3  err3  vdd  vdd  pmos_slvt  nfin=1    $ static, minimum
Nerr_b4_n  err_b4  err4  vss  vss  nmos_slvt  nfin=1    $ static, minimum
Nerr_b4_p  err_b4  err4  vdd  vdd  pmos_slvt  nfin=1    $ static, minimum
Nerr_b5_n  err_b5  err5  vss  vss  nmos_slvt  nfin=1    $ static, minimum
Nerr_b5_p  err_b5  err5  vdd  vdd  pmos_slvt  nfin=1    $ static, minimum
Nerr_b6_n  err_b6  err6  vss  vss  nmos_slvt  nfin=1    $ static, minimum
Nerr_b6_p  err_b6  err6  vdd  vdd  pmos_slvt  nfin=1    $ static, minimum
Nerr_b7_n  err_b7  err7  vss  vss  nmos_slvt  nfin=1    $ static, minimum
Nerr_b7_p  err_b7  err7  vdd  vdd  pmos_slvt  nfin=1    $ static, minimum

* decisions
xdata     data_a data_b   d d_b  vdd vss  lrx_pd
xerrpd    error_a error_b e e_b  vdd vss  lrx_pd

* wire loads
Cwire_dfe_launch  dfe_launch  vss  {0.4f*wire_scale*cap_scale}   $ 2 um between stages
Cwire_ref_launch  ref_launch  vss  {0.4f*wire_scale*cap_scale}   $ 2 um between stages
Cwire_dfe_tap     dfe_tap     vss  {0.4f*wire_scale*cap_scale}   $ 2 um between stages
Cwire_ref_trim    ref_trim    vss  {0.4f*wire_scale*cap_scale}   $ 2 um between stages
Cwire_data_a      data_a      vss  {0.6f*wire_scale*cap_scale}   $ 3 um, PD and error stage
Cwire_data_b      data_b      vss  {0.6f*wire_scale*cap_scale}   $ 3 um, PD and error stage
Cwire_error_a     error_a     vss  {0.4f*wire_scale*cap_scale}   $ 2 um between stages
Cwire_error_b     error_b     vss  {0.4f*wire_scale*cap_scale}   $ 2 um between stages
Cwire_d           d           vss  {2f*wire_scale*cap_scale}     $ 10 um to the other half, own tap 2 and the deserialiser
Cwire_d_b         d_b         vss  {2f*wire_scale*cap_scale}     $ 10 um to the other half and own tap 2
Cwire_err_b0      err_b0      vss  {1f*wire_scale*cap_scale}     $ 5 um to the reference bank
Cwire_err_b1      err_b1      vss  {1f*wire_scale*cap_scale}     $ 5 um to the reference bank
Cwire_err_b2      err_b2      vss  {1f*wire_scale*cap_scale}     $ 5 um to the reference bank
Cwire_err_b3      err_b3      vss  {1f*wire_scale*cap_scale}     $ 5 um to the reference bank
Cwire_err_b4      err_b4      vss  {1f*wire_scale*cap_scale}     $ 5 um to the reference bank
Cwire_err_b5      err_b5      vss  {1f*wire_scale*cap_scale}     $ 5 um to the reference bank
Cwire_err_b6      err_b6      vss  {1f*wire_scale*cap_scale}     $ 5 um to the reference bank
Cwire_err_b7      err_b7      vss  {1f*wire_scale*cap_scale}     $ 5 um to the reference bank
Cwire_trim_b0     trim_b0     vss  {1f*wire_scale*cap_scale}     $ 5 um to the balance bank
Cwire_trim_b1     trim_b1     vss  {1f*wire_scale*cap_scale}     $ 5 um to the balance bank
Cwire_trim_b2     trim_b2     vss  {1f*wire_scale*cap_scale}     $ 5 um to the balance bank
Cwire_trim_b3     trim_b3     vss  {1f*wire_scale*cap_scale}     $ 5 um to the balance bank
Cwire_trim_b4     trim_b4     vss  {1f*wire_scale*cap_scale}     $ 5 um to the balance bank
Cwire_trim_b5     trim_b5     vss  {1f*wire_scale*cap_scale}     $ 5 um to the balance bank
Cwire_trim_b6     trim_b6     vss  {1f*wire_scale*cap_scale}     $ 5 um to the balance bank
Cwire_trim_b7     trim_b7     vss  {1f*wire_scale*cap_scale}     $ 5 um to the balance bank
Cwire_e           e           vss  {2f*wire_scale*cap_scale}     $ 10 um to the deserialiser
Cwire_e_b         e_b         vss  {2f*wire_scale*cap_scale}     $ 10 um to the deserialiser

.ends lrx_half
