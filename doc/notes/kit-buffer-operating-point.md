# No operating point with kit buffers on the FINE bits

With the FINE bits driven into the DCO through the kit's BUFx2 cells, the settling run spent minutes
before its first time step.

## Cause

ngspice finds no operating point for the kit's BUFx2 and BUFx4 cells from our netlist extraction.
Dynamic gmin, true gmin and source stepping all fail, and the transient fallback then runs very slowly
once the event-driven bridges are in the deck. The kit's inverters converge at once.

## Fix

Each FINE bit leaves the logic through a kit INVx1 and INVx2 in series, which is the same polarity
and a similar drive. Static codes use the kit's tie cells.
