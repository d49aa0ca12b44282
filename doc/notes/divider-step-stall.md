# Divider probe stalled at a 4 ps step

In a sign-off run of the divider bench at tt (`signoff sim signoff/arkclockdiv.toml divider --corner
tt`, 2026-12-23, schematic), the probe of seed 11 at 7 + 7 stopped at 8.60 ns with "timestep too
small, trouble with node ring", on a CK rising edge that launched an FB rise.

## Cause

The bench caps the step at 4 ps, against the FDCC bench's 2 ps, to keep its CPU near 30 minutes a
corner. Trap integration then lost convergence on that edge of that sample. The same deck ran to its
end with a 3 ps and a 2 ps cap, and stopped earlier (4.60 ns) under gear at 4 ps.

## Fix

A run that stalls is made again at 2 ps, and the bench prints that beside its CPU. Every other run
keeps the 4 ps cap, which reads the windows within 0.2 % of a 2 ps one.
