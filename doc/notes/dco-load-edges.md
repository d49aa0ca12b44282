# DCO bench stopped on "timestep too small"

The first DCO bench runs stopped with a time step of 1.5 to 4.7 ps, and ngspice named kit-cell nodes
that had nothing to do with the ring.

## Cause

The bench's load inverters drove only their cw, so their outputs switched in under 1 ps. ngspice's
step control doubled the step straight through such an edge, and trap integration rang until Newton
failed.

## Fix

Each load inverter in the DCO bench drives 1 fF, which stands for its own fan-out, and the DCO decks
cap the step at 2.5 ps. Any bench whose loads are bare inverters can meet the same failure.
