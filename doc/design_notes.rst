..
   ------------------------------------------------------------------------------------------
   design_notes.rst   design failures met, with cause and fix
   ------------------------------------------------------------------------------------------

LifelineRx design notes
=======================

Each note below is a failure met while designing, with its cause and the fix that was made.
Figures are from schematic simulation in ngspice on the ASAP7 models, at the corner named.

1. Front end
------------

1.1 CTLE bank switches
   A bank bit of 2^k single fins put about 5 kohm in series with each unit capacitor, which at
   6 GHz swamps any useful degeneration capacitor. Each bit now has one switch between the two
   side capacitors, at the virtual ground, of 16 x 2^k fins for a 56 fF unit, so the branch
   corner is about 18 GHz. Capacitors, switches and wire loads still scale as 2^k.

1.2 Servo offset
   With a 4-fin mirror load the servo amplifier's output sat about 100 mV from its diode node,
   which gave 4.5 mV of systematic offset, 13 mV of vrx error and 7 uA into the TIA. A 1-fin
   mirror keeps the two levels close and brings the error to 2.6 mV at tt.

1.3 Too little peaking at ss
   With 400 ohm of degeneration and a 32 fF unit, code 15 gave only 5.5 dB at ss because the
   peak sat at 12.6 GHz. 700 ohm and a 56 fF unit move the zero down, for 7.6 dB at ss with
   2.97 V/V left at code 0.

1.4 Peaking at code 0
   The wire loads on the plates of the switched-off bank add capacitance at the source nodes and
   lifted code 0 by about 0.12 dB at 6 GHz. A 3 fF feedback capacitor across each TIA resistor
   (a 26 GHz pole) brings code 0 to between -0.3 and -0.6 dB over the corners.

1.5 Plate bias corner
   With 50 kohm on the bottom plates the bias corner sat near 7 MHz, so the 10 MHz reference of
   the peaking measurement lay on a slope. 500 kohm moves it below 1 MHz.

1.6 Supply step through the replica
   The replica gate followed the bias divider within nanoseconds while the real gates follow it
   with the 2 us coupling constant, so a 20 mV supply step left 16 to 23 mV of vrx error. The
   replica gate is now filtered with 1 Mohm into 2 pF.

1.7 Pad-node load above its budget
   150 fF of pad and 100 fF of coupling bottom plate already exceed the 245 fF budget, and the
   clamps, 20 um of wire and the CTLE gate bring the pad node to 260 fF at tt. Return loss still
   meets the specification with 1.07 dB to spare at ss (11.07 dB), so the budget, not the
   limit, is missed. It stays open in signoff/pending.
