* ------------------------------------------------------------------------------------------
* wire_loads_parent_port_one_site.sp   leaf output loaded at one instance only
* ------------------------------------------------------------------------------------------
.subckt case_leaf a y
+ vdd vss
Nn1    mid a   vss vss nmos_slvt nfin=1
Np1    mid a   vdd vdd pmos_slvt nfin=1            $ a comment with a net name, vss
Nn2    y   mid vss vss nmos_slvt nfin=1
Np2    y   mid vdd vdd pmos_slvt nfin=1
Cramp  mid vss {0.8f*cap_scale}                    $ designed ramp capacitor, not a wire
cw_mid mid vss {0.15f*wire_scale*cap_scale}
.ends case_leaf

.subckt case_top in out_a out_b vdd vss
xa     in out_a vdd vss case_leaf
xb     in out_b vdd vss case_leaf
cw_in  in    vss {0.15f*wire_scale*cap_scale}
cw_out out_a vss {0.15f*wire_scale*cap_scale}
.ends case_top
