* ------------------------------------------------------------------------------------------
* lrx_tap.sp   signed tap stage, complementary 6-bit bank
* ------------------------------------------------------------------------------------------
.subckt lrx_tap in out x x_b w0 w1 w2 w3 w4 w5 vdd vss

* delay stages
Nmid_n      mid      in       vss      vss  nmos_slvt  nfin=10   $ fast stage for the tap-1 loop; 4.39 ps of range left at ff
Nmid_p      mid      in       vdd      vdd  pmos_slvt  nfin=10   $ reset edge as fast as the data edge keeps the duty cycle
Nout_p      out      mid      vdd      vdd  pmos_slvt  nfin=6    $ rising output edge into the PD, fast for the tap-1 loop
Nout_n      out      mid      vss      vss  nmos_slvt  nfin=6    $ as the pmos, for the duty cycle
Cwire_mid   mid      vss      {0.8f*wire_scale*cap_scale}           $ spans the six switches, 4 um

* The decision and its complement come straight from the PD's outputs, with no buffer, so
* that the bank switches early enough for the other half's next edge (tap-1 loop). Each gate
* net is driven by x_b when w_k is set and by x when it is clear, so a set bit loads mid
* with x high and a clear bit with x low. The bit 5 mux is oversized
* because its switch kicks the gate through Cgs and would otherwise lose about 7 % of
* its weight, which leaves the 31 to 32 step near zero at ff.

* bit 0
Nwb0_n      wb0      w0       vss      vss  nmos_slvt  nfin=1    $ static select
Nwb0_p      wb0      w0       vdd      vdd  pmos_slvt  nfin=1    $ static select
Nset0_n     gate0    w0       x_b      vss  nmos_slvt  nfin=1    $ mux, 1 fin against 1 fin of Cgs
Nset0_p     gate0    wb0      x_b      vdd  pmos_slvt  nfin=1    $ as the nmos
Nclr0_n     gate0    wb0      x        vss  nmos_slvt  nfin=1    $ as the set side
Nclr0_p     gate0    w0       x        vdd  pmos_slvt  nfin=1    $ as the set side
Nsw0        bit0     gate0    mid      vdd  pmos_slvt  nfin=1    $ 1 unit; half a fin a unit keeps d's load low
Cbit0       bit0     vss      {1*0.02f*cap_scale}                   $ 1 x 0.02 fF
Cwire_bit0  bit0     vss      {1*0.05f*wire_scale*cap_scale}        $ 1 cell pitch of 0.25 um
Cwire_wb0   wb0      vss      {0.15f*wire_scale*cap_scale}
Cwire_gate0 gate0    vss      {0.15f*wire_scale*cap_scale}

* bit 1
Nwb1_n      wb1      w1       vss      vss  nmos_slvt  nfin=1    $ static select
Nwb1_p      wb1      w1       vdd      vdd  pmos_slvt  nfin=1    $ static select
Nset1_n     gate1    w1       x_b      vss  nmos_slvt  nfin=1    $ mux, 1 fin against 2 fins of Cgs
Nset1_p     gate1    wb1      x_b      vdd  pmos_slvt  nfin=1    $ as the nmos
Nclr1_n     gate1    wb1      x        vss  nmos_slvt  nfin=1    $ as the set side
Nclr1_p     gate1    w1       x        vdd  pmos_slvt  nfin=1    $ as the set side
Nsw1        bit1     gate1    mid      vdd  pmos_slvt  nfin=1    $ 2 units; half a fin a unit keeps d's load low
Cbit1       bit1     vss      {2*0.02f*cap_scale}                   $ 2 x 0.02 fF
Cwire_bit1  bit1     vss      {2*0.05f*wire_scale*cap_scale}        $ 2 cell pitches of 0.25 um
Cwire_wb1   wb1      vss      {0.15f*wire_scale*cap_scale}
Cwire_gate1 gate1    vss      {0.15f*wire_scale*cap_scale}

* bit 2
Nwb2_n      wb2      w2       vss      vss  nmos_slvt  nfin=1    $ static select
Nwb2_p      wb2      w2       vdd      vdd  pmos_slvt  nfin=1    $ static select
Nset2_n     gate2    w2       x_b      vss  nmos_slvt  nfin=1    $ mux, 1 fin against 4 fins of Cgs
Nset2_p     gate2    wb2      x_b      vdd  pmos_slvt  nfin=1    $ as the nmos
Nclr2_n     gate2    wb2      x        vss  nmos_slvt  nfin=1    $ as the set side
Nclr2_p     gate2    w2       x        vdd  pmos_slvt  nfin=1    $ as the set side
Nsw2        bit2     gate2    mid      vdd  pmos_slvt  nfin=2    $ 4 units; half a fin a unit keeps d's load low
Cbit2       bit2     vss      {4*0.02f*cap_scale}                   $ 4 x 0.02 fF
Cwire_bit2  bit2     vss      {4*0.05f*wire_scale*cap_scale}        $ 4 cell pitches of 0.25 um
Cwire_wb2   wb2      vss      {0.15f*wire_scale*cap_scale}
Cwire_gate2 gate2    vss      {0.15f*wire_scale*cap_scale}

* bit 3
Nwb3_n      wb3      w3       vss      vss  nmos_slvt  nfin=1    $ static select
Nwb3_p      wb3      w3       vdd      vdd  pmos_slvt  nfin=1    $ static select
Nset3_n     gate3    w3       x_b      vss  nmos_slvt  nfin=2    $ mux, 2 fins against 8 fins of Cgs
Nset3_p     gate3    wb3      x_b      vdd  pmos_slvt  nfin=2    $ as the nmos
Nclr3_n     gate3    wb3      x        vss  nmos_slvt  nfin=2    $ as the set side
Nclr3_p     gate3    w3       x        vdd  pmos_slvt  nfin=2    $ as the set side
Nsw3        bit3     gate3    mid      vdd  pmos_slvt  nfin=4    $ 8 units; half a fin a unit keeps d's load low
Cbit3       bit3     vss      {8*0.02f*cap_scale}                   $ 8 x 0.02 fF
Cwire_bit3  bit3     vss      {8*0.05f*wire_scale*cap_scale}        $ 8 cell pitches of 0.25 um
Cwire_wb3   wb3      vss      {0.15f*wire_scale*cap_scale}
Cwire_gate3 gate3    vss      {0.15f*wire_scale*cap_scale}

* bit 4
Nwb4_n      wb4      w4       vss      vss  nmos_slvt  nfin=1    $ static select
Nwb4_p      wb4      w4       vdd      vdd  pmos_slvt  nfin=1    $ static select
Nset4_n     gate4    w4       x_b      vss  nmos_slvt  nfin=4    $ mux, 4 fins against 16 fins of Cgs
Nset4_p     gate4    wb4      x_b      vdd  pmos_slvt  nfin=4    $ as the nmos
Nclr4_n     gate4    wb4      x        vss  nmos_slvt  nfin=4    $ as the set side
Nclr4_p     gate4    w4       x        vdd  pmos_slvt  nfin=4    $ as the set side
Nsw4        bit4     gate4    mid      vdd  pmos_slvt  nfin=8    $ 16 units; half a fin a unit keeps d's load low
Cbit4       bit4     vss      {16*0.02f*cap_scale}                  $ 16 x 0.02 fF
Cwire_bit4  bit4     vss      {16*0.05f*wire_scale*cap_scale}       $ 16 cell pitches of 0.25 um
Cwire_wb4   wb4      vss      {0.15f*wire_scale*cap_scale}
Cwire_gate4 gate4    vss      {0.15f*wire_scale*cap_scale}

* bit 5
Nwb5_n      wb5      w5       vss      vss  nmos_slvt  nfin=1    $ static select
Nwb5_p      wb5      w5       vdd      vdd  pmos_slvt  nfin=1    $ static select
Nset5_n     gate5    w5       x_b      vss  nmos_slvt  nfin=12   $ mux, 12 fins against 32 fins of Cgs
Nset5_p     gate5    wb5      x_b      vdd  pmos_slvt  nfin=12   $ as the nmos
Nclr5_n     gate5    wb5      x        vss  nmos_slvt  nfin=12   $ as the set side
Nclr5_p     gate5    w5       x        vdd  pmos_slvt  nfin=12   $ as the set side
Nsw5        bit5     gate5    mid      vdd  pmos_slvt  nfin=16   $ 32 units; half a fin a unit keeps d's load low
Cbit5       bit5     vss      {32*0.02f*cap_scale}                  $ 32 x 0.02 fF
Cwire_bit5  bit5     vss      {32*0.05f*wire_scale*cap_scale}       $ 32 cell pitches of 0.25 um
Cwire_wb5   wb5      vss      {0.15f*wire_scale*cap_scale}
Cwire_gate5 gate5    vss      {0.15f*wire_scale*cap_scale}

.ends lrx_tap
