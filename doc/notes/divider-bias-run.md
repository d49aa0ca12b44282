# Divider bias run stalled at power-up

The divider bench's first bias run (the FDCC with RST held and the CKL tap's ring node at rest, a 50 ps
step cap so the DAC reference can settle for 30 ns at little cost) stopped at 37 ps with "timestep too
small, trouble with node ring" (tt, schematic, 2026-12-23). A 10 ps cap stopped the same way, and only a
2 ps cap went through, which costs as much as holding RST in every probe.

## Cause

The supplies rose in 20 ps and the step grew past 10 ps while they did. The ring node, 100 Ω into
200 fF, then lost convergence, under gear as well as trap.

## Fix

The bias run ramps its supplies over 100 ps with a breakpoint every 2 ps, which keeps the step short
while they rise, and holds the ring node with its source alone. The run then takes 839 steps and about
7 CPU seconds, and every probe and check starts with the IREF node preset to where it settled.

## Still open

At ss (`SIGNOFF_CORNER=ss python3 benches/divider.py`, 2026-12-23) the bias run of nominal devices
stalled again, at 116 ps, with the trouble at the CKL tap's inner node (xtap.mid). The 50 ps step
after the ramp is still too long there; a shorter step for the first nanosecond or a longer, finer
ramp is the next thing to try.
