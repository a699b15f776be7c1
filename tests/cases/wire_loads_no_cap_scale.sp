* ------------------------------------------------------------------------------------------
* wire_loads_no_cap_scale.sp   load on mid not scaled by cap_scale
* ------------------------------------------------------------------------------------------
.subckt case_leaf a y
+ vdd vss
Nn1    mid a   vss vss nmos_slvt nfin=1
Np1    mid a   vdd vdd pmos_slvt nfin=1            $ a comment with a net name, vss
Nn2    y   mid vss vss nmos_slvt nfin=1
Np2    y   mid vdd vdd pmos_slvt nfin=1
Cramp  mid vss {0.8f*cap_scale}                    $ designed ramp capacitor, not a wire
cw_a   a   vss {0.15f*wire_scale*cap_scale}
cw_mid mid vss {0.15f*wire_scale}
cw_y   y   vss {0.15f*wire_scale*cap_scale}
.ends case_leaf

.subckt case_top in out vdd vss
xleaf  in
+      out vdd vss                                 $ instance on continuation lines
+      case_leaf
.ends case_top
