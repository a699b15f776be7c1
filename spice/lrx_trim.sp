* ------------------------------------------------------------------------------------------
* lrx_trim.sp   delay trim stage, 8-bit bank
* ------------------------------------------------------------------------------------------
.subckt lrx_trim in out t0 t1 t2 t3 t4 t5 t6 t7 vdd vss

* range and step
* The stage is used in pairs, the data trim at code t and the balance stage at 255 - t, so
* the PD time difference moves by two units a code. It must reach 5 sigma of the offset at
* vrx on either side of mid code with a step of at most 1.9 mV at vrx. Sigma is that of the
* offset bench over 24 halves, untrimmed, at vrx, with the 11-fin delay stage that this one
* replaced; with 19 fins the stage's own mismatch falls and sigma is 29.3, 28.7 and 33.1 mV.
*
*   corner   sigma    5 sigma   reach    step
*            (mV)     (mV)      (mV)     (mV)
*   tt       36.3     182       220      1.83
*   ss       37.1     186       196      1.67
*   ff       39.8     199       240      2.23
*
* ss sets the reach and ff the step, so 8 bits cannot give both at ff, and the reach is kept.

* input buffer
* The buffer drives the delay stage and the precharge gates from one net, so the precharge
* is off exactly when the discharge starts and never fights it.
Nbuf_n      in_b     in       vss      vss  nmos_slvt  nfin=6    $ timed edge; light load on the previous stage
Nbuf_p      in_b     in       vdd      vdd  pmos_slvt  nfin=4    $ reset edge
Nev_p       ev       in_b     vdd      vdd  pmos_slvt  nfin=19   $ timed edge into 27 delay fins and 31 precharge fins
Nev_n       ev       in_b     vss      vss  nmos_slvt  nfin=12   $ starts the reset and precharge
Cwire_in_b  in_b     vss      {0.15f*wire_scale*cap_scale}
Cwire_ev    ev       vss      {1.2f*wire_scale*cap_scale}           $ spans the bank, 6 um

* delay stages
Nmid_n      mid      ev       vss      vss  nmos_slvt  nfin=19   $ 0.08 ps a unit at ss: +-196 mV at vrx for the pair, the least corner
Nmid_p      mid      ev       vdd      vdd  pmos_slvt  nfin=8    $ the precharge fins help the reset edge
Nout_p      out      mid      vdd      vdd  pmos_slvt  nfin=4    $ rising output edge into the next stage
Nout_n      out      mid      vss      vss  nmos_slvt  nfin=4    $ as the pmos, for the duty cycle
Cwire_mid   mid      vss      {1.2f*wire_scale*cap_scale}           $ spans the eight switches, 6 um

* The switch gate nets are loaded in proportion to the weight, as the bit nets are, so
* the Cgs kick from mid costs every bit the same fraction and the bank stays monotonic.
* Bits 3 to 7 are precharged from vdd through a fin for every 8 units while ev is low, because
* mid alone cannot recharge the whole bank in the low time at ss. Bits 0 to 2 have no
* precharge fin, and their capacitors are set so that a carry into bit 3 or above moves the
* time difference by about one code's step (0.8 to 0.9 of it at ss and ff).

* bit 0
Ngate0_n    gate0    t0       vss      vss  nmos_slvt  nfin=1     $ static, minimum
Ngate0_p    gate0    t0       vdd      vdd  pmos_slvt  nfin=1     $ as the nmos
Nsw0        bit0     gate0    mid      vdd  pmos_slvt  nfin=1     $ 1 unit; pmos tracks mid from vdd
Cbit0       bit0     vss      {1*0.016f*cap_scale}                     $ 1 x 0.016 fF, for the missing precharge fin
Cwire_bit0  bit0     vss      {1*0.05f*wire_scale*cap_scale}          $ 1 cell pitch of 0.25 um
Cwire_gate0 gate0    vss      {1*0.05f*wire_scale*cap_scale}          $ along 1 switch fin, as the bit net

* bit 1
Ngate1_n    gate1    t1       vss      vss  nmos_slvt  nfin=1     $ static, minimum
Ngate1_p    gate1    t1       vdd      vdd  pmos_slvt  nfin=1     $ as the nmos
Nsw1        bit1     gate1    mid      vdd  pmos_slvt  nfin=2     $ 2 units; pmos tracks mid from vdd
Cbit1       bit1     vss      {2*0.016f*cap_scale}                     $ 2 x 0.016 fF, for the missing precharge fin
Cwire_bit1  bit1     vss      {2*0.05f*wire_scale*cap_scale}          $ 2 cell pitches of 0.25 um
Cwire_gate1 gate1    vss      {2*0.05f*wire_scale*cap_scale}          $ along 2 switch fins, as the bit net

* bit 2
Ngate2_n    gate2    t2       vss      vss  nmos_slvt  nfin=1     $ static, minimum
Ngate2_p    gate2    t2       vdd      vdd  pmos_slvt  nfin=1     $ as the nmos
Nsw2        bit2     gate2    mid      vdd  pmos_slvt  nfin=4     $ 4 units; pmos tracks mid from vdd
Cbit2       bit2     vss      {4*0.016f*cap_scale}                     $ 4 x 0.016 fF, for the missing precharge fin
Cwire_bit2  bit2     vss      {4*0.05f*wire_scale*cap_scale}          $ 4 cell pitches of 0.25 um
Cwire_gate2 gate2    vss      {4*0.05f*wire_scale*cap_scale}          $ along 4 switch fins, as the bit net

* bit 3
Ngate3_n    gate3    t3       vss      vss  nmos_slvt  nfin=1     $ static, minimum
Ngate3_p    gate3    t3       vdd      vdd  pmos_slvt  nfin=1     $ as the nmos
Nsw3        bit3     gate3    mid      vdd  pmos_slvt  nfin=8     $ 8 units; pmos tracks mid from vdd
Npre3       bit3     ev       vdd      vdd  pmos_slvt  nfin=1     $ precharge, 1 fin a switch fin per 8
Cbit3       bit3     vss      {8*0.01f*cap_scale}                     $ 8 x 0.01 fF
Cwire_bit3  bit3     vss      {8*0.05f*wire_scale*cap_scale}          $ 8 cell pitches of 0.25 um
Cwire_gate3 gate3    vss      {8*0.05f*wire_scale*cap_scale}          $ along 8 switch fins, as the bit net

* bit 4
Ngate4_n    gate4    t4       vss      vss  nmos_slvt  nfin=2     $ static; 1 fin a switch fin per 8
Ngate4_p    gate4    t4       vdd      vdd  pmos_slvt  nfin=2     $ as the nmos
Nsw4        bit4     gate4    mid      vdd  pmos_slvt  nfin=16    $ 16 units; pmos tracks mid from vdd
Npre4       bit4     ev       vdd      vdd  pmos_slvt  nfin=2     $ precharge, 1 fin a switch fin per 8
Cbit4       bit4     vss      {16*0.01f*cap_scale}                    $ 16 x 0.01 fF
Cwire_bit4  bit4     vss      {16*0.05f*wire_scale*cap_scale}         $ 16 cell pitches of 0.25 um
Cwire_gate4 gate4    vss      {16*0.05f*wire_scale*cap_scale}         $ along 16 switch fins, as the bit net

* bit 5
Ngate5_n    gate5    t5       vss      vss  nmos_slvt  nfin=4     $ static; 1 fin a switch fin per 8
Ngate5_p    gate5    t5       vdd      vdd  pmos_slvt  nfin=4     $ as the nmos
Nsw5        bit5     gate5    mid      vdd  pmos_slvt  nfin=32    $ 32 units; pmos tracks mid from vdd
Npre5       bit5     ev       vdd      vdd  pmos_slvt  nfin=4     $ precharge, 1 fin a switch fin per 8
Cbit5       bit5     vss      {32*0.01f*cap_scale}                    $ 32 x 0.01 fF
Cwire_bit5  bit5     vss      {32*0.05f*wire_scale*cap_scale}         $ 32 cell pitches of 0.25 um
Cwire_gate5 gate5    vss      {32*0.05f*wire_scale*cap_scale}         $ along 32 switch fins, as the bit net

* bit 6
Ngate6_n    gate6    t6       vss      vss  nmos_slvt  nfin=8     $ static; 1 fin a switch fin per 8
Ngate6_p    gate6    t6       vdd      vdd  pmos_slvt  nfin=8     $ as the nmos
Nsw6        bit6     gate6    mid      vdd  pmos_slvt  nfin=64    $ 64 units; pmos tracks mid from vdd
Npre6       bit6     ev       vdd      vdd  pmos_slvt  nfin=8     $ precharge, 1 fin a switch fin per 8
Cbit6       bit6     vss      {64*0.01f*cap_scale}                    $ 64 x 0.01 fF
Cwire_bit6  bit6     vss      {64*0.05f*wire_scale*cap_scale}         $ 64 cell pitches of 0.25 um
Cwire_gate6 gate6    vss      {64*0.05f*wire_scale*cap_scale}         $ along 64 switch fins, as the bit net

* bit 7
Ngate7_n    gate7    t7       vss      vss  nmos_slvt  nfin=16    $ static; 1 fin a switch fin per 8
Ngate7_p    gate7    t7       vdd      vdd  pmos_slvt  nfin=16    $ as the nmos
Nsw7        bit7     gate7    mid      vdd  pmos_slvt  nfin=128   $ 128 units; pmos tracks mid from vdd
Npre7       bit7     ev       vdd      vdd  pmos_slvt  nfin=16    $ precharge, 1 fin a switch fin per 8
Cbit7       bit7     vss      {128*0.01f*cap_scale}                   $ 128 x 0.01 fF
Cwire_bit7  bit7     vss      {128*0.05f*wire_scale*cap_scale}        $ 128 cell pitches of 0.25 um
Cwire_gate7 gate7    vss      {128*0.05f*wire_scale*cap_scale}        $ along 128 switch fins, as the bit net

.ends lrx_trim
