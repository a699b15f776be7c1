* ------------------------------------------------------------------------------------------
* lrx_pd.sp   rising-edge arbiter with hold latch
* ------------------------------------------------------------------------------------------
.subckt lrx_pd a b d d_b vdd vss

* arbiter
* The reset pull-up of each side is a series pair gated by both inputs, so a granted side
* stays low until a and b are both low. A plain NAND arbiter re-grants the late-falling
* input when the winner falls first, and the trim and error offsets skew the falling edges
* by up to 20 ps. The device next to win_x is gated by the other input, so that the
* first input to fall charges only the inner node and not win_x.
Nwin_a1     win_a    win_b    foot_a   vss  nmos_slvt  nfin=4    $ regenerative pair, sets tau
Nwin_a0     foot_a   a        vss      vss  nmos_slvt  nfin=4    $ input device, as the pair
Nwin_ah     win_a    win_b    vdd      vdd  pmos_slvt  nfin=2    $ holds the losing side high
Nwin_aa     hold_a   a        vdd      vdd  pmos_slvt  nfin=1    $ reset only, minimum
Nwin_ab     win_a    b        hold_a   vdd  pmos_slvt  nfin=1    $ reset only, minimum
Nwin_b1     win_b    win_a    foot_b   vss  nmos_slvt  nfin=4    $ as the a side
Nwin_b0     foot_b   b        vss      vss  nmos_slvt  nfin=4    $ as the a side
Nwin_bh     win_b    win_a    vdd      vdd  pmos_slvt  nfin=2    $ as the a side
Nwin_bb     hold_b   b        vdd      vdd  pmos_slvt  nfin=1    $ as the a side
Nwin_ba     win_b    a        hold_b   vdd  pmos_slvt  nfin=1    $ as the a side
Cwire_win_a  win_a   vss      {0.15f*wire_scale*cap_scale}
Cwire_win_b  win_b   vss      {0.15f*wire_scale*cap_scale}
Cwire_foot_a foot_a  vss      {0.15f*wire_scale*cap_scale}
Cwire_foot_b foot_b  vss      {0.15f*wire_scale*cap_scale}
Cwire_hold_a hold_a  vss      {0.15f*wire_scale*cap_scale}
Cwire_hold_b hold_b  vss      {0.15f*wire_scale*cap_scale}

* metastability filter
Ngrant_ap   grant_a  win_a    win_b    vdd  pmos_slvt  nfin=2    $ passes a full split only; larger adds hysteresis
Ngrant_an   grant_a  win_a    vss      vss  nmos_slvt  nfin=1    $ clears the grant on reset
Ngrant_bp   grant_b  win_b    win_a    vdd  pmos_slvt  nfin=2    $ as the a side
Ngrant_bn   grant_b  win_b    vss      vss  nmos_slvt  nfin=1    $ as the a side
Nlead_ap    lead_a   grant_a  vdd      vdd  pmos_slvt  nfin=2    $ predriver for the d pull-up
Nlead_an    lead_a   grant_a  vss      vss  nmos_slvt  nfin=1    $ reset only
Nlead_bp    lead_b   grant_b  vdd      vdd  pmos_slvt  nfin=2    $ as the a side
Nlead_bn    lead_b   grant_b  vss      vss  nmos_slvt  nfin=1    $ as the a side
Cwire_grant_a grant_a vss     {0.15f*wire_scale*cap_scale}
Cwire_grant_b grant_b vss     {0.15f*wire_scale*cap_scale}
Cwire_lead_a  lead_a  vss     {0.15f*wire_scale*cap_scale}
Cwire_lead_b  lead_b  vss     {0.15f*wire_scale*cap_scale}

* hold latch and output drivers
* Each output is pulled up by its own grant and down by the other one, and a weak keeper
* holds it between decisions. The grants are exclusive, so the drivers never fight.
Nd_p        d        lead_a   vdd      vdd  pmos_slvt  nfin=8    $ drives two tap banks directly, a flip-flop and 10 um
Nd_n        d        grant_b  vss      vss  nmos_slvt  nfin=8    $ as the pmos
Nd_b_p      d_b      lead_b   vdd      vdd  pmos_slvt  nfin=8    $ as d
Nd_b_n      d_b      grant_a  vss      vss  nmos_slvt  nfin=8    $ as d
Nkeep_n     d        d_b      vss      vss  nmos_slvt  nfin=1    $ keeper, overridden by the drivers
Nkeep_p     d        d_b      vdd      vdd  pmos_slvt  nfin=1    $ keeper, overridden by the drivers
Nkeep_bn    d_b      d        vss      vss  nmos_slvt  nfin=1    $ keeper, as d
Nkeep_bp    d_b      d        vdd      vdd  pmos_slvt  nfin=1    $ keeper, as d

.ends lrx_pd
