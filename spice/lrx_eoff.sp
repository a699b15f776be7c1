* ------------------------------------------------------------------------------------------
* lrx_eoff.sp   error offset stage, 8-bit bank
* ------------------------------------------------------------------------------------------
.subckt lrx_eoff in out e0 e1 e2 e3 e4 e5 e6 e7 vdd vss

* stretched evaluate
* ev rises with in and falls only after in_late has fallen, so the bank keeps discharging for
* about 18 ps after a short input pulse ends (at ss, -700 mV, the slow input is high for only
* 63 ps). The low time is shorter by the same amount, which the plate precharge makes up.
Nlate1_n    in_mid   in       vss      vss  nmos_slvt  nfin=1    $ minimum: the stretch, 14 ps at ss
Nlate1_p    in_mid   in       vdd      vdd  pmos_slvt  nfin=1    $ as the nmos
Nlate2_n    in_late  in_mid   vss      vss  nmos_slvt  nfin=1    $ as the first stage
Nlate2_p    in_late  in_mid   vdd      vdd  pmos_slvt  nfin=1    $ as the first stage
Nhold_na    hold_b   in       vss      vss  nmos_slvt  nfin=5    $ the timed edge; 16 fins on the data PD input in all
Nhold_nb    hold_b   in_late  vss      vss  nmos_slvt  nfin=2    $ holds hold_b low through the stretch
Nhold_pa    hold_s   in       vdd      vdd  pmos_slvt  nfin=9    $ series pair, releases when both inputs are low
Nhold_pb    hold_b   in_late  hold_s   vdd  pmos_slvt  nfin=9    $ as the upper device
Nev_p       ev       hold_b   vdd      vdd  pmos_slvt  nfin=14   $ drives the evaluate, reset and precharge gates
Nev_n       ev       hold_b   vss      vss  nmos_slvt  nfin=10   $ starts the reset and precharge
Cwire_in_mid  in_mid  vss     {0.15f*wire_scale*cap_scale}
Cwire_in_late in_late vss     {0.15f*wire_scale*cap_scale}
Cwire_hold_b  hold_b  vss     {0.15f*wire_scale*cap_scale}
Cwire_hold_s  hold_s  vss     {0.15f*wire_scale*cap_scale}
Cwire_ev    ev       vss      {0.6f*wire_scale*cap_scale}           $ spans the bank, 3 um

* delay stages
Nmid_n      mid      ev       vss      vss  nmos_slvt  nfin=8    $ 8 fins with 0.04 fF units: +-25 ps a stage at ss
Nmid_p      mid      ev       vdd      vdd  pmos_slvt  nfin=14   $ recharges mid and the small bits within the low time at ss
Nout_p      out      mid      vdd      vdd  pmos_slvt  nfin=4    $ rising output edge into the next stage
Nout_n      out      mid      vss      vss  nmos_slvt  nfin=4    $ as the pmos, for the duty cycle
Cwire_mid   mid      vss      {1.2f*wire_scale*cap_scale}           $ spans the eight switches, 6 um

* The switch gate nets are loaded in proportion to the weight, as the bit nets are, so
* the Cgs kick from mid costs every bit the same fraction and the bank stays monotonic.
* Bits 3 to 7 are precharged from vdd through a fin for every 8 units, because mid alone
* cannot recharge the whole bank in the low time at ss. The drain and gate overlap of that
* fin add about 14 % to a unit, so bits 0 to 2, which have none, get larger capacitors.

* bit 0
Ngate0_n    gate0    e0       vss      vss  nmos_slvt  nfin=1    $ static, minimum
Ngate0_p    gate0    e0       vdd      vdd  pmos_slvt  nfin=1    $ as the nmos
Nsw0        bit0     gate0    mid      vdd  pmos_slvt  nfin=1    $ 1 unit; pmos tracks mid from vdd
Cbit0       bit0     vss      {1*0.06f*cap_scale}     $ 1 x 0.06 fF, for the missing precharge fin
Cwire_bit0  bit0     vss      {1*0.05f*wire_scale*cap_scale}  $ 1 cell pitch of 0.25 um
Cwire_gate0 gate0    vss      {1*0.05f*wire_scale*cap_scale}  $ along 1 switch fin, as the bit net

* bit 1
Ngate1_n    gate1    e1       vss      vss  nmos_slvt  nfin=1    $ static, minimum
Ngate1_p    gate1    e1       vdd      vdd  pmos_slvt  nfin=1    $ as the nmos
Nsw1        bit1     gate1    mid      vdd  pmos_slvt  nfin=2    $ 2 units; pmos tracks mid from vdd
Cbit1       bit1     vss      {2*0.06f*cap_scale}     $ 2 x 0.06 fF, for the missing precharge fin
Cwire_bit1  bit1     vss      {2*0.05f*wire_scale*cap_scale}  $ 2 cell pitches of 0.25 um
Cwire_gate1 gate1    vss      {2*0.05f*wire_scale*cap_scale}  $ along 2 switch fins, as the bit net

* bit 2
Ngate2_n    gate2    e2       vss      vss  nmos_slvt  nfin=1    $ static, minimum
Ngate2_p    gate2    e2       vdd      vdd  pmos_slvt  nfin=1    $ as the nmos
Nsw2        bit2     gate2    mid      vdd  pmos_slvt  nfin=4    $ 4 units; pmos tracks mid from vdd
Cbit2       bit2     vss      {4*0.06f*cap_scale}     $ 4 x 0.06 fF, for the missing precharge fin
Cwire_bit2  bit2     vss      {4*0.05f*wire_scale*cap_scale}  $ 4 cell pitches of 0.25 um
Cwire_gate2 gate2    vss      {4*0.05f*wire_scale*cap_scale}  $ along 4 switch fins, as the bit net

* bit 3
Ngate3_n    gate3    e3       vss      vss  nmos_slvt  nfin=1    $ static, minimum
Ngate3_p    gate3    e3       vdd      vdd  pmos_slvt  nfin=1    $ as the nmos
Nsw3        bit3     gate3    mid      vdd  pmos_slvt  nfin=8    $ 8 units; pmos tracks mid from vdd
Npre3       bit3     ev       vdd      vdd  pmos_slvt  nfin=1    $ precharge, 1 fin a switch fin per 8
Cbit3       bit3     vss      {8*0.04f*cap_scale}           $ 8 x 0.04 fF
Cwire_bit3  bit3     vss      {8*0.05f*wire_scale*cap_scale}  $ 8 cell pitches of 0.25 um
Cwire_gate3 gate3    vss      {8*0.05f*wire_scale*cap_scale}  $ along 8 switch fins, as the bit net

* bit 4
Ngate4_n    gate4    e4       vss      vss  nmos_slvt  nfin=2    $ static; 1 fin a switch fin per 8
Ngate4_p    gate4    e4       vdd      vdd  pmos_slvt  nfin=2    $ as the nmos
Nsw4        bit4     gate4    mid      vdd  pmos_slvt  nfin=16   $ 16 units; pmos tracks mid from vdd
Npre4       bit4     ev       vdd      vdd  pmos_slvt  nfin=2    $ precharge, 1 fin a switch fin per 8
Cbit4       bit4     vss      {16*0.04f*cap_scale}          $ 16 x 0.04 fF
Cwire_bit4  bit4     vss      {16*0.05f*wire_scale*cap_scale}  $ 16 cell pitches of 0.25 um
Cwire_gate4 gate4    vss      {16*0.05f*wire_scale*cap_scale}  $ along 16 switch fins, as the bit net

* bit 5
Ngate5_n    gate5    e5       vss      vss  nmos_slvt  nfin=4    $ static; 1 fin a switch fin per 8
Ngate5_p    gate5    e5       vdd      vdd  pmos_slvt  nfin=4    $ as the nmos
Nsw5        bit5     gate5    mid      vdd  pmos_slvt  nfin=32   $ 32 units; pmos tracks mid from vdd
Npre5       bit5     ev       vdd      vdd  pmos_slvt  nfin=4    $ precharge, 1 fin a switch fin per 8
Cbit5       bit5     vss      {32*0.04f*cap_scale}          $ 32 x 0.04 fF
Cwire_bit5  bit5     vss      {32*0.05f*wire_scale*cap_scale}  $ 32 cell pitches of 0.25 um
Cwire_gate5 gate5    vss      {32*0.05f*wire_scale*cap_scale}  $ along 32 switch fins, as the bit net

* bit 6
Ngate6_n    gate6    e6       vss      vss  nmos_slvt  nfin=8    $ static; 1 fin a switch fin per 8
Ngate6_p    gate6    e6       vdd      vdd  pmos_slvt  nfin=8    $ as the nmos
Nsw6        bit6     gate6    mid      vdd  pmos_slvt  nfin=64   $ 64 units; pmos tracks mid from vdd
Npre6       bit6     ev       vdd      vdd  pmos_slvt  nfin=8    $ precharge, 1 fin a switch fin per 8
Cbit6       bit6     vss      {64*0.04f*cap_scale}          $ 64 x 0.04 fF
Cwire_bit6  bit6     vss      {64*0.05f*wire_scale*cap_scale}  $ 64 cell pitches of 0.25 um
Cwire_gate6 gate6    vss      {64*0.05f*wire_scale*cap_scale}  $ along 64 switch fins, as the bit net

* bit 7
Ngate7_n    gate7    e7       vss      vss  nmos_slvt  nfin=16   $ static; 1 fin a switch fin per 8
Ngate7_p    gate7    e7       vdd      vdd  pmos_slvt  nfin=16   $ as the nmos
Nsw7        bit7     gate7    mid      vdd  pmos_slvt  nfin=128  $ 128 units; pmos tracks mid from vdd
Npre7       bit7     ev       vdd      vdd  pmos_slvt  nfin=16   $ precharge, 1 fin a switch fin per 8
Cbit7       bit7     vss      {128*0.04f*cap_scale}         $ 128 x 0.04 fF
Cwire_bit7  bit7     vss      {128*0.05f*wire_scale*cap_scale}  $ 128 cell pitches of 0.25 um
Cwire_gate7 gate7    vss      {128*0.05f*wire_scale*cap_scale}  $ along 128 switch fins, as the bit net

.ends lrx_eoff
