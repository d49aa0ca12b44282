# TDC latch slow to write against its keeper

The first sampler latch had a weak 200 nm keeper. In a TDC design run at tt (schematic), its 1 + 1 fin input stack took more than 40 ps to
write against it and could leave the stored node near mid-supply.

## Fix

The keeper became a pass gate that closes the feedback loop only while the latch holds, so a write
never fights it. The input stack is 2 fins.
