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

## The stall at ff

At ff every clocked deck stalls at the 4 ps cap, so every ff run is made at 2 ps. The trials below were
made on the nominal sample's probe deck at ff, 7 + 7 (3.5 GHz), 14 ns, with KLU and the merged netlist,
by hand on 2026-12-24 (schematic), against the same deck at 2 ps (7020 steps, 19001 Newton iterations).

With `set ngdebug` the log shows, for every retry after the last accepted point, "non-convergence, node
ring is nan". The Newton solution is NaN in every node, and ring is named only because it is the first
node of the matrix. Once an iterate is NaN the smaller steps do not recover, which fits the collapse to
5e-24 s under every tolerance in the CI-time note.

In each stall the last accepted 4 ps step crossed most of a fast edge:

| Deck | Stall | Last accepted step |
|---|---|---|
| 4 ps cap | 150.57 ps | CK falls from 0.74 to 0.27 V; the stack nodes of the CK-clocked flip-flops (`xsync.b`, `xfbdff.b`) reach −58 mV against −35 mV in the 2 ps run |
| breakpoints at the ring node's mid-crossings | 149.80 ps | as above, the CK edge lags the ring crossing by 8 to 10 ps |
| breakpoints 4 ps before CK's falling edges | 2.867 ns | CK rises from 0.06 to 0.55 V (the rising edge had its breakpoint after it) |
| breakpoints 4 ps and 0 ps before both CK edges | 4.879 ns | CK's rise is taken in 0.3 to 1.3 ps steps, then FB rises from 0.10 to 0.40 V in one 4 ps step |
| breakpoints 3 ps before both CK edges | 4.881 ns | as above |

The breakpoint times came from the ring source's period and the tap delay read from the 2 ps run (CK
rises 8.6 ps and falls 150.1 ps into each period). A breakpoint holds the step short on CK's own edge,
but FB and the FDCC's inner nodes switch 5 to 15 ps after CK, where the step has grown back to 4 ps.
So breakpoints would have to cover every edge that CK launches, which costs most of what the 4 ps cap
saves.

The same deck also stalled at exactly 150.571 ps with `itl4` of 4 and 6 and with `.option newtrunc`.
ff therefore kept the 2 ps step.

## A finer first cap at ff

The twelve check decks of the sign-off run of 2d3bd18 at ff (three samples, four splits, 28 to 29 ns
each, KLU, merged netlist for the nominal sample) were run again by hand on 2026-12-25 with only the
cap changed. At 3.5 ps every one stalled, between 0.44 and 6.6 ns. At 2.5 ps every one ran to its end,
in 71 to 77 CPU s nominal and 124 to 153 s with a seed, against 79 to 93 and 144 to 161 s in the
sign-off run at 2 ps (whose figures include each sample's stalled 4 ps attempt). So a clocked run at
ff now starts at 2.5 ps, finer than the 4 ps of the other corners, and a run that still stalls is made
again at 2 ps as before. The windows read at 2.5 ps lie between those at 2 ps and the 4 ps that reads
within 0.2 % of 2 ps at tt.

The remaining lead is the NaN itself. ngspice's OSDI load routine evaluates every BSIM-CMG instance at
the previous Newton iterate in every mode, where ngspice's own MOSFET models take the first iterate of
a retried step from their stored states. A step that diverges to NaN would then leave the retries
starting from NaN, which fits what is seen. This was read in the ngspice source and not tested here,
and ngspice itself is outside the project.
