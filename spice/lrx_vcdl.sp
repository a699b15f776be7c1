* ------------------------------------------------------------------------------------------
* lrx_vcdl.sp   vrx-starved launch stages, DFE and reference
* ------------------------------------------------------------------------------------------
.subckt lrx_vcdl ck vrx_p vrx_n dfe ref vdd vss

* late clock
* The reset of each starved node waits for ck_late, and a second evaluate device conducts
* until then, so the high time at the PDs grows by this delay and a vrx-slowed edge keeps
* its pulse through the error offset at ss. A longer delay leaves the fast path too little
* low time to reset the stages behind it at ss.
Nlate1_n    ck_mid   ck       vss      vss  nmos_lvt   nfin=1    $ minimum: 21 ps of stretch at ss, 13 ps at ff
Nlate1_p    ck_mid   ck       vdd      vdd  pmos_lvt   nfin=1    $ as the nmos
Nlate2_n    ck_late  ck_mid   vss      vss  nmos_lvt   nfin=2    $ drives two evaluate and two reset gates
Nlate2_p    ck_late  ck_mid   vdd      vdd  pmos_lvt   nfin=2    $ as the nmos
Cwire_ck_mid  ck_mid  vss     {0.15f*wire_scale*cap_scale}
Cwire_ck_late ck_late vss     {0.3f*wire_scale*cap_scale}           $ runs to both paths

* DFE path, starved by vrx_p
* The TIA rails on long runs of the long channel (vrx up to +-300 mV a side), which cuts the
* starved footer off. A weak always-on bleeder keeps every edge inside its phase.
Ndfe_upl    dfe_rst  ck_late  vdd      vdd  pmos_slvt  nfin=6    $ holds the reset until ck_late falls
Ndfe_up     dfe_slow ck       dfe_rst  vdd  pmos_slvt  nfin=4    $ reset edge, not starved; isolates dfe_rst while evaluating
Ndfe_ck     dfe_slow ck       dfe_foot vss  nmos_slvt  nfin=6    $ 1.5x the footer, so the footer sets the current
Ndfe_ckl    dfe_slow ck_late  dfe_foot vss  nmos_slvt  nfin=3    $ keeps the evaluation on until the reset
Ndfe_foot   dfe_foot vrx_p    vss      vss  nmos_slvt  nfin=4    $ slvt still conducts at 0.25 V at ss; 4 fins for mismatch
Ndfe_bleed  dfe_foot vdd      vss      vss  nmos_sram  nfin=1    $ bounds the delay when vrx_p rails low: 55 ps at ss
Ndfe_on     dfe      dfe_slow vss      vss  nmos_slvt  nfin=3    $ as the pmos, for the duty cycle
Ndfe_op     dfe      dfe_slow vdd      vdd  pmos_slvt  nfin=3    $ rising edge into the next stage
Cdfe_slow   dfe_slow vss      {0.8f*cap_scale}                      $ sets the starved ramp with the reset pair's drains: 49.8 ps/V at ff
Cwire_dfe_slow dfe_slow vss   {0.15f*wire_scale*cap_scale}
Cwire_dfe_foot dfe_foot vss   {0.15f*wire_scale*cap_scale}
Cwire_dfe_rst  dfe_rst  vss   {0.15f*wire_scale*cap_scale}

* reference path, starved by vrx_n
Nref_upl    ref_rst  ck_late  vdd      vdd  pmos_slvt  nfin=6    $ as the DFE path
Nref_up     ref_slow ck       ref_rst  vdd  pmos_slvt  nfin=4    $ as the DFE path
Nref_ck     ref_slow ck       ref_foot vss  nmos_slvt  nfin=6    $ as the DFE path
Nref_ckl    ref_slow ck_late  ref_foot vss  nmos_slvt  nfin=3    $ as the DFE path
Nref_foot   ref_foot vrx_n    vss      vss  nmos_slvt  nfin=4    $ as the DFE path
Nref_bleed  ref_foot vdd      vss      vss  nmos_sram  nfin=1    $ as the DFE path
Nref_on     ref      ref_slow vss      vss  nmos_slvt  nfin=3    $ as the DFE path
Nref_op     ref      ref_slow vdd      vdd  pmos_slvt  nfin=3    $ as the DFE path
Cref_slow   ref_slow vss      {0.8f*cap_scale}                      $ as the DFE path
Cwire_ref_slow ref_slow vss   {0.15f*wire_scale*cap_scale}
Cwire_ref_foot ref_foot vss   {0.15f*wire_scale*cap_scale}
Cwire_ref_rst  ref_rst  vss   {0.15f*wire_scale*cap_scale}

.ends lrx_vcdl
