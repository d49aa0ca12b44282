# CPU of the divider and DAC benches

The divider bench cost 55, 52 and 92 CPU minutes at tt, ss and ff in the sign-off run of 50a708c and
the DAC bench 15, 14 and 17. Every lever below was first measured on one deck, by hand on 2026-12-24
(schematic, ff), with the machine shared by three other engineers' runs and a sign-off run, so the
steps and Newton iterations are the firmer figures.

## Kept

| Lever | Deck | Before | After | Figures |
|---|---|---|---|---|
| KLU | nominal probe, 7 + 7, 3 ns at 2 ps | 14.6 s, 1520 steps, 4068 iterations | 13.2 s, 1520 steps, 4069 iterations | CK edges equal to 1 fs |
| KLU | seed 11 probe, 7 + 7, 3 ns at 2 ps | 18.4 s, 1520 steps, 4091 iterations | 15.9 s, 1520 steps, 4091 iterations | every edge equal |
| KLU and merged copies | nominal probe, 7 + 7, 3 ns at 2 ps | 14.6 s | 7.4 s, 1520 steps, 4068 iterations | CK edges equal to 1 fs |
| KLU and merged copies | nominal probe, 7 + 7, whole 14 ns at 2 ps | 7020 steps, 18999 iterations (old run) | 35.9 s, 7020 steps, 19001 iterations | CK and FB edges within 0.5 fs of the old run |
| merged copies | DAC alone, 50 codes, nominal | 28.1 s | 7.0 s | currents within 1.7e-6, fine steps within 1e-4 % |
| merged copies | bias run, nominal | 25 s in the old notes | 5.5 s, 1186 steps | IREF node 0.1508006 V in both |

The merge removes 319 FinFET lines of the corner netlist and 262 of the DAC section. Seeded samples
keep their copies, because each copy draws its own offset.

Whole runs after the change: the divider bench at ff took 3296 CPU s with every figure as before
(doc/divider.md), and the DAC bench at ff (`SIGNOFF_CORNER=ff python3 benches/dac_currents.py`) took
514 CPU s against 978 in its last hand run, with the same worst figures (fine step 0.749 and 1.465 %,
coarse gap 5.429 %, reach 1.020, range 6.94).

## Tried and not kept

- KLU on the bias run (gear): 5.7 s against 5.5 s with the same steps, so the bias run keeps the default
  solver.
- KLU on the DAC's operating points: on the unmerged section four of the 50 operating points failed
  after source stepping and the run took 127672 Newton iterations against 18810; merged it took 7.6 s
  and 14768 iterations against 7.0 s and 13111.
- `.option noopiter` on the DAC's operating points, which skips the plain Newton attempt before gmin
  stepping (every code falls back to gmin stepping): 5.3 s against 7.0 s nominal and 38 s against 52 s
  for seed 11, but seed 11 then landed on another solution at some code (a current 7.7e4 times off).
  The DAC's operating point depends on the path to it, so the bench keeps the default.
- Running the check on from the second probe where both are at the same codes. A probe run can be
  paused with `stop when` and resumed in ngspice's pipe mode, and the IREF ramp that starts 0.5 ns
  before the end of the check's second period leaves its windows unchanged (nominal, 7 + 7 at ff:
  −8.905, +6.611, −9.954 and +8.492 % both ways). But in the ff run not one of the twelve second
  searches ended on its probe's codes (each moved by one or two fine steps), so there was no run to
  continue and nothing was built.
- Breakpoints at CK's edges against the stall at 4 ps at ff (doc/notes/divider-step-stall.md).
- The DAC table read along one DC sweep of an index through the codes (by hand, 2026-12-25, schematic),
  where a code took one operating point solved from nothing, ending in gmin stepping (216 Newton
  iterations a code nominal, 482 with seed 11, at tt). Each code pin followed its bit from code to code
  over 16 sweep points, 80 % of them in the middle 3/7 of the swing, so each point started from its
  neighbour's solution. On the DAC bench's 250 codes at tt this took 10.5 CPU s against 42.5 nominal,
  and 39 s against 185 for seed 11 with a source a pin. It was also closer to the answer: code 1118 of
  the nominal discharge DAC read 2.612115e-5 A along the sweep and 2.613002e-5 A by its operating
  point, against 2.612116e-5 A at a tolerance of 1e-6, so the operating point's 3.4e-4 error had put
  the least fine step at 0.786 % where the sweep gives 0.820 %. In the bench, with one source a bit
  driving both DACs' pins, the ss run took 101 CPU s against 462 in the sign-off run of 2d3bd18, with
  every figure within 0.012 points of it; at ff both seeds' sweeps stopped between codes 2112 and 2143
  (fine 0 to 31 with all five fine bits at mid-supply: gmin stepping, source stepping and the
  transient operating point all failed, ngspice naming the IREF node) and seed 11's again between 3872
  and 3903, and with a new sweep from the first code not read the figures came out as in the sign-off
  run for 491 CPU s against 570. At tt the same bench's seeds then took over 9 CPU minutes each, with
  20 to 23 failed gmin steppings, against 185 s by operating points, and were stopped. Nudging one bit at
  a time between codes took three times the points and failed more often (37 s nominal at tt), and 8
  points a step stopped short. The DAC has more than one operating point at some codes (the noopiter
  trial above), and a sweep follows its branch until the branch ends, so its CPU hangs on the path and
  the corner; the bench keeps one operating point a code.
