* ------------------------------------------------------------------------------------------
* lrx_deser.sp   1:8 deserialiser for data and error decisions
* ------------------------------------------------------------------------------------------

* ------------------------------------------------------------------------------------------
* TSPC flip-flop, rising edge, Q = D
* ------------------------------------------------------------------------------------------
* qb, x and y are dynamic and have no DC path in one clock phase or the other. The BSIM-CMG
* models add no gmin across them, so a deck with this cell needs .option rshunt=1e9 for its
* operating point (0.7 nA, under 1 mV on a held node over one 1.5 GHz phase).
.subckt lrx_deser_flop d ck q vdd vss

* input stage
Np1 a1 d  vdd vdd pmos_lvt nfin=2   $ 2 fins: falling-D setup 14 ps at ss, about 20 ps with 1 fin
Np2 x  ck a1  vdd pmos_lvt nfin=2   $ matches Np1 in the series pair
Nn1 x  d  vss vss nmos_lvt nfin=1   $ 1 fin: single pulldown, already faster than the pair
Cw1 a1 vss {0.15f*wire_scale*cap_scale}
Cw2 x  vss {0.15f*wire_scale*cap_scale}

* precharge and evaluate
Np3 y  ck vdd vdd pmos_lvt nfin=1   $ 1 fin: precharge has the whole low phase
Nn2 y  x  b2  vss nmos_lvt nfin=2   $ 2 fins: y must fall before the output stage turns on
Nn3 b2 ck vss vss nmos_lvt nfin=2   $ 2 fins: as Nn2
Cw3 y  vss {0.15f*wire_scale*cap_scale}
Cw4 b2 vss {0.15f*wire_scale*cap_scale}

* output stage
Np4 qb y  vdd vdd pmos_lvt nfin=1   $ 1 fin: drives one inverter
Nn4 qb ck b3  vss nmos_lvt nfin=1   $ 1 fin: kept weak so that the early dip on qb stays small
Nn5 b3 y  vss vss nmos_lvt nfin=1   $ 1 fin: as Nn4
Cw5 qb vss {0.15f*wire_scale*cap_scale}
Cw6 b3 vss {0.15f*wire_scale*cap_scale}

* output inverter
Np5 q  qb vdd vdd pmos_lvt nfin=1   $ 1 fin: isolates the dynamic qb from the next stage
Nn6 q  qb vss vss nmos_lvt nfin=1   $ 1 fin: as Np5
.ends lrx_deser_flop

* ------------------------------------------------------------------------------------------
* inverter
* ------------------------------------------------------------------------------------------
.subckt lrx_deser_inv a y vdd vss nfin=1
Np1 y a vdd vdd pmos_lvt nfin={nfin}   $ size set per instance
Nn1 y a vss vss nmos_lvt nfin={nfin}   $ size set per instance
.ends lrx_deser_inv

* ------------------------------------------------------------------------------------------
* deserialiser
* ------------------------------------------------------------------------------------------
.subckt lrx_deser da_a ea_a da_b ea_b ck0 ck180
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 clk_1g5 vdd vss

* divide by 4 on rising ck180
* The divider counts on rising ck180, which is the falling edge of ck0, so half A loads
* midway between its own shift edges. A two-bit Johnson counter has no state outside its
* cycle, so it starts by itself from any power-up state. That state sets the word phase, and
* a bench fixes it with .ic on the qb nodes of Xdiv1 and Xdiv2 (both at vdd gives word
* phase 0).
Xdiv1 div1_d ck180 div1 vdd vss lrx_deser_flop
Xdiv2 div1   ck180 div2 vdd vss lrx_deser_flop
Xdivn div2 div1_d vdd vss lrx_deser_inv nfin=1   $ 1 fin: one flop input

* retimed copy for half B on rising ck0 (falling ck180)
Xret  div1 ck0 ret vdd vss lrx_deser_flop

* load clocks
* Every driver sees a fanout of about 5, taking 0.25 fF for a flop's clock pin and 0.09 fF
* for one fin pair at tt, so the three load clocks keep the same delay behind their sources.
Xlda1 div1 lda_b vdd vss lrx_deser_inv nfin=2   $ 2 fins: Xlda2, Xclk1 and 0.15 fF, 0.9 fF at fanout 4.9
Xlda2 lda_b lda  vdd vss lrx_deser_inv nfin=6   $ 6 fins: four flops and 10 um, 3.0 fF at fanout 5.4
Xldb1 ret  ldb_b vdd vss lrx_deser_inv nfin=2   $ 2 fins: Xldb2 and 0.15 fF, 0.9 fF at fanout 4.9
Xldb2 ldb_b ldb  vdd vss lrx_deser_inv nfin=8   $ 8 fins: eight flops and 10 um, 4.0 fF at fanout 5.4
Xlde1 div2 lde_b vdd vss lrx_deser_inv nfin=2   $ 2 fins: Xlde2 and 0.15 fF, 0.7 fF at fanout 3.8
Xlde2 lde_b lde  vdd vss lrx_deser_inv nfin=6   $ 6 fins: four flops and 10 um, 3.0 fF at fanout 5.4

* word clock to the logic, inverted from the load clock of half A
Xclk1 lda_b clk_mid vdd vss lrx_deser_inv nfin=2   $ 2 fins: Xclk2 and 0.15 fF, 0.9 fF at fanout 4.9
Xclk2 clk_mid clk_1g5 vdd vss lrx_deser_inv nfin=8   $ 8 fins: 4 fF of 20 um route at fanout 5.4, before the logic's clock root

* half A data shift on rising ck0
Xsda0 da_a ck0 sda0 vdd vss lrx_deser_flop
Xsda1 sda0 ck0 sda1 vdd vss lrx_deser_flop
Xsda2 sda1 ck0 sda2 vdd vss lrx_deser_flop
Xsda3 sda2 ck0 sda3 vdd vss lrx_deser_flop

* half B data shift on rising ck180
Xsdb0 da_b ck180 sdb0 vdd vss lrx_deser_flop
Xsdb1 sdb0 ck180 sdb1 vdd vss lrx_deser_flop
Xsdb2 sdb1 ck180 sdb2 vdd vss lrx_deser_flop
Xsdb3 sdb2 ck180 sdb3 vdd vss lrx_deser_flop

* error shift on the other phase
* Error decisions land up to 200 ps after their launch at ss, after the next launch edge of
* their own phase, so each half's error bits are captured one phase later. Half A's error
* bit n then sits beside half B's data bit n+1 and loads with ldb. Half B's error bit sits
* beside half A's data bit two places later, so it loads one clock period after lda (lde,
* from div2).
Xsea0 ea_a ck180 sea0 vdd vss lrx_deser_flop
Xsea1 sea0 ck180 sea1 vdd vss lrx_deser_flop
Xsea2 sea1 ck180 sea2 vdd vss lrx_deser_flop
Xsea3 sea2 ck180 sea3 vdd vss lrx_deser_flop
Xseb0 ea_b ck0 seb0 vdd vss lrx_deser_flop
Xseb1 seb0 ck0 seb1 vdd vss lrx_deser_flop
Xseb2 seb1 ck0 seb2 vdd vss lrx_deser_flop
Xseb3 seb2 ck0 seb3 vdd vss lrx_deser_flop

* ------------------------------------------------------------------------------------------
* output registers
* ------------------------------------------------------------------------------------------
* dq[k] and eq[k] are the k-th bits of the word in time order, even k from half A and odd k
* from half B (dq0 the earliest). Half A's data loads on the falling edge of clk_1g5, half B's
* data and half A's errors one clock phase (83 ps) later, and half B's errors one clock period
* (167 ps) later, so every output changes within 170 ps after the falling edge and holds
* until the next one. The logic must sample dq and eq on the next rising edge of clk_1g5.
Xhda3 sda3 lda dq0 vdd vss lrx_deser_flop
Xhda2 sda2 lda dq2 vdd vss lrx_deser_flop
Xhda1 sda1 lda dq4 vdd vss lrx_deser_flop
Xhda0 sda0 lda dq6 vdd vss lrx_deser_flop
Xhea3 sea3 ldb eq0 vdd vss lrx_deser_flop
Xhea2 sea2 ldb eq2 vdd vss lrx_deser_flop
Xhea1 sea1 ldb eq4 vdd vss lrx_deser_flop
Xhea0 sea0 ldb eq6 vdd vss lrx_deser_flop
Xhdb3 sdb3 ldb dq1 vdd vss lrx_deser_flop
Xhdb2 sdb2 ldb dq3 vdd vss lrx_deser_flop
Xhdb1 sdb1 ldb dq5 vdd vss lrx_deser_flop
Xhdb0 sdb0 ldb dq7 vdd vss lrx_deser_flop
Xheb3 seb3 lde eq1 vdd vss lrx_deser_flop
Xheb2 seb2 lde eq3 vdd vss lrx_deser_flop
Xheb1 seb1 lde eq5 vdd vss lrx_deser_flop
Xheb0 seb0 lde eq7 vdd vss lrx_deser_flop

* ------------------------------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------------------------------

* load clocks, 8 flops over 10 um each
Clda lda vss {2.0f*wire_scale*cap_scale}
Cldb ldb vss {2.0f*wire_scale*cap_scale}
Clde lde vss {2.0f*wire_scale*cap_scale}

* routes to the logic, 20 um each
Cclk clk_1g5 vss {4.0f*wire_scale*cap_scale}
Cdq0 dq0 vss {4.0f*wire_scale*cap_scale}
Cdq1 dq1 vss {4.0f*wire_scale*cap_scale}
Cdq2 dq2 vss {4.0f*wire_scale*cap_scale}
Cdq3 dq3 vss {4.0f*wire_scale*cap_scale}
Cdq4 dq4 vss {4.0f*wire_scale*cap_scale}
Cdq5 dq5 vss {4.0f*wire_scale*cap_scale}
Cdq6 dq6 vss {4.0f*wire_scale*cap_scale}
Cdq7 dq7 vss {4.0f*wire_scale*cap_scale}
Ceq0 eq0 vss {4.0f*wire_scale*cap_scale}
Ceq1 eq1 vss {4.0f*wire_scale*cap_scale}
Ceq2 eq2 vss {4.0f*wire_scale*cap_scale}
Ceq3 eq3 vss {4.0f*wire_scale*cap_scale}
Ceq4 eq4 vss {4.0f*wire_scale*cap_scale}
Ceq5 eq5 vss {4.0f*wire_scale*cap_scale}
Ceq6 eq6 vss {4.0f*wire_scale*cap_scale}
Ceq7 eq7 vss {4.0f*wire_scale*cap_scale}

* local nets
Cdiv1  div1    vss {0.15f*wire_scale*cap_scale}
Cdiv2  div2    vss {0.15f*wire_scale*cap_scale}
Cdiv1d div1_d  vss {0.15f*wire_scale*cap_scale}
Cret   ret     vss {0.15f*wire_scale*cap_scale}
Cldab  lda_b   vss {0.15f*wire_scale*cap_scale}
Cldbb  ldb_b   vss {0.15f*wire_scale*cap_scale}
Cldeb  lde_b   vss {0.15f*wire_scale*cap_scale}
Cclkm  clk_mid vss {0.15f*wire_scale*cap_scale}
Csda0  sda0    vss {0.15f*wire_scale*cap_scale}
Csda1  sda1    vss {0.15f*wire_scale*cap_scale}
Csda2  sda2    vss {0.15f*wire_scale*cap_scale}
Csda3  sda3    vss {0.15f*wire_scale*cap_scale}
Csea0  sea0    vss {0.15f*wire_scale*cap_scale}
Csea1  sea1    vss {0.15f*wire_scale*cap_scale}
Csea2  sea2    vss {0.15f*wire_scale*cap_scale}
Csea3  sea3    vss {0.15f*wire_scale*cap_scale}
Csdb0  sdb0    vss {0.15f*wire_scale*cap_scale}
Csdb1  sdb1    vss {0.15f*wire_scale*cap_scale}
Csdb2  sdb2    vss {0.15f*wire_scale*cap_scale}
Csdb3  sdb3    vss {0.15f*wire_scale*cap_scale}
Cseb0  seb0    vss {0.15f*wire_scale*cap_scale}
Cseb1  seb1    vss {0.15f*wire_scale*cap_scale}
Cseb2  seb2    vss {0.15f*wire_scale*cap_scale}
Cseb3  seb3    vss {0.15f*wire_scale*cap_scale}
.ends lrx_deser
