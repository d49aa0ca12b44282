# FDCC trim over its time budget

In the trim testbench trim_tb (behavioural FDCC at 5 GHz, every split from 7 to 10), the first trim
took up to 172 REF cycles (0.69 µs) against 0.45 µs in the plan's cold-start budget.

## Cause

Each reading waited four REF cycles before counting FB edges, then took its two samples in two more
states after the third edge, so a reading cost about 12 REF cycles.

## Fix

The holdoff is now three REF cycles, which still drops every edge the FB monitor can report from
before the change, and the samples are compared as they come in the same state, so a settled reading
is taken in the cycle after the third edge. The worst split now takes 126 REF cycles (0.50 µs,
14 readings), still 0.05 µs over the plan, and the whole cold start in pll_logic_tb takes 4.09 µs
against the plan's 3.9 µs.
