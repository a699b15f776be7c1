* ------------------------------------------------------------------------------------------
* lrx_clkbuf.sp   6 GHz clock receivers and buffers, both phases
* ------------------------------------------------------------------------------------------
.subckt lrx_clkbuf ck0_in ck180_in ck0 ck180 vdd vss

* phase 0
Np0a ck0_b ck0_in vdd vdd pmos_lvt nfin=4    $ 4 fins: 9 fF of Np0b/Nn0b at fanout 4
Nn0a ck0_b ck0_in vss vss nmos_lvt nfin=4    $ as Np0a
Np0b ck0   ck0_b  vdd vdd pmos_lvt nfin=16   $ 16 fins: 26 fF of halves, deserialiser and 30 um route
Nn0b ck0   ck0_b  vss vss nmos_lvt nfin=16   $ as Np0b

* phase 180, matched to phase 0
Np1a ck180_b ck180_in vdd vdd pmos_lvt nfin=4    $ as Np0a
Nn1a ck180_b ck180_in vss vss nmos_lvt nfin=4    $ as Nn0a
Np1b ck180   ck180_b  vdd vdd pmos_lvt nfin=16   $ as Np0b
Nn1b ck180   ck180_b  vss vss nmos_lvt nfin=16   $ as Nn0b

* wire loads
Cw0a ck0_in   vss {0.15f*wire_scale*cap_scale}
Cw1a ck180_in vss {0.15f*wire_scale*cap_scale}
Cw0b ck0_b    vss {0.15f*wire_scale*cap_scale}
Cw1b ck180_b  vss {0.15f*wire_scale*cap_scale}
.ends lrx_clkbuf
