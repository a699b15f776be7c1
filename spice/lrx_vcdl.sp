* ------------------------------------------------------------------------------------------
* lrx_vcdl.sp   vrx-starved launch stages, DFE and reference
* ------------------------------------------------------------------------------------------
.subckt lrx_vcdl ck vrx_p vrx_n dfe ref vdd vss

* DFE path, starved by vrx_p
* The TIA rails on long runs of the long channel (vrx up to +-300 mV a side), which cuts the
* starved footer off. A weak always-on bleeder keeps every edge inside its phase.
Ndfe_up     dfe_slow ck       vdd      vdd  pmos_slvt  nfin=3    $ reset edge, not starved
Ndfe_ck     dfe_slow ck       dfe_foot vss  nmos_slvt  nfin=6    $ 1.5x the footer, so the footer sets the current
Ndfe_foot   dfe_foot vrx_p    vss      vss  nmos_slvt  nfin=4    $ slvt still conducts at 0.25 V at ss; 4 fins for mismatch
Ndfe_bleed  dfe_foot vdd      vss      vss  nmos_sram  nfin=1    $ bounds the delay when vrx_p rails low: 55 ps at ss
Ndfe_on     dfe      dfe_slow vss      vss  nmos_slvt  nfin=3    $ as the pmos, for the duty cycle
Ndfe_op     dfe      dfe_slow vdd      vdd  pmos_slvt  nfin=3    $ rising edge into the next stage
Cdfe_slow   dfe_slow vss      {1.0f*cap_scale}                      $ sets the starved ramp: gain above 60 ps/V at ff
Cwire_dfe_slow dfe_slow vss   {0.15f*wire_scale*cap_scale}
Cwire_dfe_foot dfe_foot vss   {0.15f*wire_scale*cap_scale}

* reference path, starved by vrx_n
Nref_up     ref_slow ck       vdd      vdd  pmos_slvt  nfin=3    $ as the DFE path
Nref_ck     ref_slow ck       ref_foot vss  nmos_slvt  nfin=6    $ as the DFE path
Nref_foot   ref_foot vrx_n    vss      vss  nmos_slvt  nfin=4    $ as the DFE path
Nref_bleed  ref_foot vdd      vss      vss  nmos_sram  nfin=1    $ as the DFE path
Nref_on     ref      ref_slow vss      vss  nmos_slvt  nfin=3    $ as the DFE path
Nref_op     ref      ref_slow vdd      vdd  pmos_slvt  nfin=3    $ as the DFE path
Cref_slow   ref_slow vss      {1.0f*cap_scale}                      $ as the DFE path
Cwire_ref_slow ref_slow vss   {0.15f*wire_scale*cap_scale}
Cwire_ref_foot ref_foot vss   {0.15f*wire_scale*cap_scale}

.ends lrx_vcdl
