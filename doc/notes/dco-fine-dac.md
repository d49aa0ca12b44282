# Fine DAC steps at the carries

The first fine DAC, NMOS gate capacitors switched to ground and spread over all three ring nodes,
had a step of 6 MHz (+2.9 LSB) at the MSB carry.

## Cause

With a bit's switch off, its capacitor floats in series with the cw of its bottom plate, which takes
about the same capacitance off every bit. Spreading the DAC over three nodes halved the LSB on each
node and doubled that error. The FINE driver also coupled into the plate through the switch's gate
capacitance, so the tie cell and an INVx1 gave frequencies 0.14 % apart.

## Fix

The DAC sits on one node (r3) as PMOS gate capacitors switched to VDD, each bit carries one extra fin
for its plate's cw, and each bit has a local driver sized with its switch. The mean step at 5 GHz is
1.55 to 1.58 MHz at the three corners, but single steps at the large carries reach 2.5 MHz at tt and
3.1 MHz at ss (DCO bench, schematic), above the plan's 2 MHz aim. The correction can't be centred for
every corner at once because cw is fixed while the gate capacitance moves with the corner.
