* ------------------------------------------------------------------------------------------
* lrx_ramp.sp   ramp-lock replica with its slow-node bank
* ------------------------------------------------------------------------------------------
.subckt lrx_ramp ck0 ck180 vrx_p vrx_n r0 r1 r2 r3 r4 r5 slow slow_b vdd vss

* fold
* One starved stage of lrx_vcdl with five times its slow-node capacitance (fixed part, bank
* and bank parasitics) is raced from ck0 against ck180, so at lock its ramp is about half a
* period over five. The stage's own devices and the node's wire are not multiplied, as in
* the one-stage bank that lrx_vcdl carries. Trial replicas with plain capacitors and folds of
* 6 and 7 locked the slow corner near 0.72 fF a node, under code 0.

* common-mode sense
Rcm_p       vrx_p    vcm      {250k*res_scale}                      $ 125 kohm with Rcm_n, 12.5 ns with Ccm, 121 UI at ff
Rcm_n       vrx_n    vcm      {250k*res_scale}
Ccm         vcm      vss      {100f*cap_scale}
Cwire_vrx_p vrx_p    vss      {0.15f*wire_scale*cap_scale}
Cwire_vrx_n vrx_n    vss      {0.15f*wire_scale*cap_scale}
Cwire_vcm   vcm      vss      {0.15f*wire_scale*cap_scale}

* late clock
Nlate1_n    ck_mid   ck0      vss      vss  nmos_lvt   nfin=1    $ as lrx_vcdl
Nlate1_p    ck_mid   ck0      vdd      vdd  pmos_lvt   nfin=1    $ as lrx_vcdl
Nlate2_n    ck_late  ck_mid   vss      vss  nmos_lvt   nfin=4    $ 33 gate fins against 18 on 2 fins in lrx_vcdl, about the same load a fin
Nlate2_p    ck_late  ck_mid   vdd      vdd  pmos_lvt   nfin=4    $ as the nmos
Cwire_ck0     ck0     vss     {0.15f*wire_scale*cap_scale}
Cwire_ck180   ck180   vss     {0.15f*wire_scale*cap_scale}
Cwire_ck_mid  ck_mid  vss     {0.15f*wire_scale*cap_scale}
Cwire_ck_late ck_late vss     {0.3f*wire_scale*cap_scale}

* starved stage
Nrst_l      rst      ck_late  vdd      vdd  pmos_slvt  nfin=6    $ as lrx_vcdl
Nrst        ramp     ck0      rst      vdd  pmos_slvt  nfin=4    $ as lrx_vcdl
Nck         ramp     ck0      foot     vss  nmos_slvt  nfin=6    $ as lrx_vcdl
Nck_l       ramp     ck_late  foot     vss  nmos_slvt  nfin=3    $ as lrx_vcdl
Nfoot       foot     vcm      vss      vss  nmos_slvt  nfin=4    $ as lrx_vcdl, gated by the averaged vrx
Nbleed      foot     vdd      vss      vss  nmos_sram  nfin=1    $ as lrx_vcdl
Nout_n      out      ramp     vss      vss  nmos_slvt  nfin=3    $ as lrx_vcdl
Nout_p      out      ramp     vdd      vdd  pmos_slvt  nfin=3    $ as lrx_vcdl
Cwire_rst   rst      vss      {0.15f*wire_scale*cap_scale}
Cwire_foot  foot     vss      {0.15f*wire_scale*cap_scale}
Cwire_out   out      vss      {0.15f*wire_scale*cap_scale}

* precharge of the folded node
* The crossing at lock falls on the falling edge of ck0, so this pair has its ck0 device at
* vdd and its ck_late device at the slow node. Charge on pre then reaches the node only after
* ck_late falls, and never at the instant that is being timed.
Npre        pre      ck0      vdd      vdd  pmos_slvt  nfin=16   $ 4x the reset pair: the node starts within 17 mV of vdd at code 63 at ss
Npre_l      ramp     ck_late  pre      vdd  pmos_slvt  nfin=24   $ as Npre
Cwire_pre   pre      vss      {0.15f*wire_scale*cap_scale}

* ramp node
Cfixed      ramp     vss      {5*0.17f*cap_scale}                   $ 0.8 fF a node at code 0 with the off bank's 0.62 fF
Cwire_ramp  ramp     vss      {0.3f*wire_scale*cap_scale}           $ stage and folded bank, 1.5 um

* bank
* Bit k adds about 5 x 0.036 x 2^k fF when its switch is on. An off bit loads the node with
* its capacitor in series with the plate's stub and the switch's drain, and the stub is a
* larger share of the small bits. The small bits are drawn larger than binary so that the
* weights are binary at half the wire load, and every carry then rises at any larger load.
* Each switch is an lvt nmos from its plate to vss. An off plate follows the node down and
* conducts in reverse only near the bottom of the ramp, well below the inverter's trip, and
* lvt leaks less charge off the floating plate between ramps than slvt.
Nsw0        plate0   r0       vss      vss  nmos_lvt   nfin=5    $ 5 x 1 fin: 0.42 ps of RC at ss
Csw0        ramp     plate0   {5*0.063f*cap_scale}
Cwire_plate0 plate0  vss      {5*0.05f*wire_scale*cap_scale}        $ 1 cell pitch a copy
Nsw1        plate1   r1       vss      vss  nmos_lvt   nfin=10   $ 5 x 2 fins: 0.37 ps of RC at ss
Csw1        ramp     plate1   {5*0.110f*cap_scale}
Cwire_plate1 plate1  vss      {5*0.05f*wire_scale*cap_scale}        $ 1 cell pitch a copy
Nsw2        plate2   r2       vss      vss  nmos_lvt   nfin=15   $ 5 x 3 fins: 0.44 ps of RC at ss
Csw2        ramp     plate2   {5*0.197f*cap_scale}
Cwire_plate2 plate2  vss      {5*0.05f*wire_scale*cap_scale}        $ 1 cell pitch a copy
Nsw3        plate3   r3       vss      vss  nmos_lvt   nfin=30   $ 5 x 6 fins: 0.42 ps of RC at ss
Csw3        ramp     plate3   {5*0.374f*cap_scale}
Cwire_plate3 plate3  vss      {5*0.05f*wire_scale*cap_scale}        $ 1 cell pitch a copy
Nsw4        plate4   r4       vss      vss  nmos_lvt   nfin=60   $ 5 x 12 fins: 0.41 ps of RC at ss
Csw4        ramp     plate4   {5*0.726f*cap_scale}
Cwire_plate4 plate4  vss      {5*0.05f*wire_scale*cap_scale}        $ 1 cell pitch a copy
Nsw5        plate5   r5       vss      vss  nmos_lvt   nfin=120  $ 5 x 24 fins: 0.40 ps of RC at ss
Csw5        ramp     plate5   {5*1.430f*cap_scale}
Cwire_plate5 plate5  vss      {5*0.05f*wire_scale*cap_scale}        $ 1 cell pitch a copy
Cwire_r0    r0       vss      {0.15f*wire_scale*cap_scale}
Cwire_r1    r1       vss      {0.15f*wire_scale*cap_scale}
Cwire_r2    r2       vss      {0.15f*wire_scale*cap_scale}
Cwire_r3    r3       vss      {0.15f*wire_scale*cap_scale}
Cwire_r4    r4       vss      {0.15f*wire_scale*cap_scale}
Cwire_r5    r5       vss      {0.15f*wire_scale*cap_scale}

* race
* slow is 1 when ck180 reaches the arbiter first. A replica that has not crossed by the
* reset leaves b low, and the arbiter grants ck180 alone, so a code far too large reads slow.
xpd         ck180    out      slow     slow_b   vdd  vss  lrx_pd
Cwire_slow   slow     vss       {0.15f*wire_scale*cap_scale}
Cwire_slow_b slow_b   vss       {0.15f*wire_scale*cap_scale}

.ends lrx_ramp
