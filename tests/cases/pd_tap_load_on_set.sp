* ------------------------------------------------------------------------------------------
* pd_tap_load_on_set.sp   tap stand-in, 150 fF on x at code bit 0 set
* ------------------------------------------------------------------------------------------
.subckt lrx_tap in out x x_b w0 w1 w2 w3 w4 w5 vdd vss
Nmid_n   mid    in   vss  vss  nmos_slvt  nfin=10
Nmid_p   mid    in   vdd  vdd  pmos_slvt  nfin=10
Nout_n   out    mid  vss  vss  nmos_slvt  nfin=6
Nout_p   out    mid  vdd  vdd  pmos_slvt  nfin=6
Nwb_n    wb     w0   vss  vss  nmos_slvt  nfin=1
Nwb_p    wb     w0   vdd  vdd  pmos_slvt  nfin=1
Nload_n  x      w0   load vss  nmos_slvt  nfin=16
Nload_p  x      wb   load vdd  pmos_slvt  nfin=16
Cload    load   vss  150f
.ends lrx_tap
