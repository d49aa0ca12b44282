# Mismatch seeds that drew the same sample

The first seeded decks appended their own `.option seed=N` after the corner header, and seeds 11 and 29
gave identical threshold offsets (two 1-fin NMOS sinks at 0.35 V of gate drive: 2.594 µA and 4.759 µA
with either seed, tests/test_ngrun.py on 2026-12-22).

## Cause

ngspice keeps the first `.option seed` it reads, and the corner header, ours or the sign-off tool's,
already sets one.

## Fix

`ngrun.seeded_header` copies the header without its seed and adds the bench's own. The unit test now
checks that one seed repeats its sample and the other seed draws a different one (seed 29: 5.322 µA and
3.100 µA).
