# CI time with the divider bench in the sign-off and the third FDCC DACs

## Failure

The landing CI of 3c5e966 failed after 7141 s (exit 2, `SIGNOFF FAIL`, the spec group failed); the part
of its output on record does not name the failing item. A `.ci/run` of 7931a8f on this machine
(2026-12-23, 8 cores) was still in its sign-off after 102 minutes, the loop bench unfinished at every
corner. The machine was busy all the while: the benches' own CPU was about 730 CPU minutes, or 91
minutes of the 8 cores with no gap, against the 75 minutes asked of the whole run.

| Bench, CPU a corner (tt, ss, ff), run of 7931a8f | CPU minutes |
|---|---|
| divider | 78, 58, 122 (the stalled 4 ps attempts not counted) |
| loop (hand run at tt on 2026-12-23, same design) | 88 |
| DCO | 32, 31, 33 |
| TDC | 19, 19, 17 |
| FDCC | 17, 17, 15 |
| DAC | 15, 13, 17 |
| prescaler | 5, 5, 5 |

So the fault was the CPU, not the order of the runs: every minute of it has to come out of the benches.

## Cause by bench

- Divider bench: a sample's DAC table read whole fine sweeps (224 to 320 codes at about 1.1 CPU s a
  code, one operating point each) where the logic's searches read about ten codes each; three of the
  four probes a sample were too short for two whole periods and were run again twice as long; every
  bias run stalled at its 50 ps step just after the supply ramp and was run again at 5 ps (75 s
  instead of 12); at ff every clocked run stalled at the 4 ps cap and was run again at 2 ps.
- Loop bench: both FDCC trims (at the split and at the carry's frequency) ended with a check run of
  8 (i + k) + 2 cycles, which the transistor and spur runs repeat with their own count of every
  period; the transistor and spur decks held RST for 10 ns after power-up, although their IREF node
  starts preset.
- DAC bench: the crossing (ss devices at −40 °C and 0.665 V, both seeds) was read by each corner's run,
  three times the same.

## Fix

- Divider bench: the DAC table is read along the searches' paths (50 to 75 codes a sample); the probe
  runs 2.6 (i + k) + 4 cycles, as the FDCC bench's read run; the bias run holds breakpoints every 5 ps
  up to 0.5 ns and then takes its 50 ps step; once a clocked run of a sample stalls at 4 ps, the
  sample's later clocked runs start at 2 ps; a stalled attempt's CPU is counted with its replacement.
  The bench then gave the same codes and figures as the sign-off run of 7931a8f at ff (margin 2.94 %,
  seed 29, 10 + 7, every period counted) in 3575 CPU s instead of 7298.
- Loop bench: the loop's trims skip the check run (its windows at the codes are predicted from the
  read run and printed as such); RST is released 3 ns after power-up; the DCO table and the carry search
  run two codes at a time each. Hand runs of `benches/loop.py` at N = 20 (2026-12-23, schematic, other
  benches beside them): ff locked, spur −40.5 dBc, 80.4 CPU minutes; ss locked, spur −42.3 dBc, 54.3
  CPU minutes; the tt run before these changes locked with spur −41.5 dBc in 87.7 CPU minutes.
- DAC bench: the crossing is read by its ss run alone.

The divider bench then gained a second probe a split (doc/divider.md, how a split is trimmed): hand runs
of 2026-12-23 took 2489, 2377 and 3997 CPU s at tt, ss and ff (41, 40 and 67 CPU minutes), against 4702,
3460 and 7298 in the sign-off run of 7931a8f.

## The run after the fix

`.ci/run` on 1751e52 in a fresh clone with an empty HOME (8 cores, 2026-12-23) passed in 5213 s (87
minutes), its sign-off 5164 s, with `SIGNOFF OPEN` and every open item on signoff/pending. The benches'
CPU a corner in that run (tt, ss, ff). The CPU of a step moves with how full the machine is: the
divider bench took about a quarter more here than in its hand runs, and the unchanged DCO bench 24 CPU
minutes a corner here against 32 in the run of 7931a8f.

| Bench | CPU minutes |
|---|---|
| loop | 71.7, 63.7, 83.7 |
| divider | 53.1, 50.9, 82.6 |
| DCO | 23.8, 23.3, 24.6 |
| TDC | 16.8, 17.2, 15.9 |
| FDCC | 15.1, 15.6, 14.4 |
| DAC | 13.4, 12.2, 14.3 |
| prescaler | 5.0, 4.8, 5.3 |

About 630 CPU minutes in all. The 75 minutes asked of the whole run need about 100 CPU minutes more
out of the benches, most of it from the loop bench's transistor and spur decks and the divider bench's
checks at ff; that part is not done.

## What was tried and not kept

The DAC table by one DC sweep of an index through the codes (a PWL B-source a pin) read 50 coarse
levels in 1.2 CPU s against 52 s, within 2e-5 of the operating points, but on fine sweeps every point
fell back to gmin stepping, so 256 codes took 213 CPU s (730 with a larger iteration limit). At ff the
clocked divider decks stall at the 4 ps cap with gear, at a 3 ps cap, with 60 Newton iterations a step
and with a larger gmin as well, so ff keeps the 2 ps step. On the nominal sample's probe deck at ff,
7 + 7 (2026-12-23, 2 ns of the deck), the step collapses to 5e-24 s at 150.6 ps, as CK's first falling edge
leaves the tap (0.71 to 0.11 V in 4 ps in the 2 ps run) with the ring node at 0.24 V, and ngspice names the ring node. The same
stall came back at 149 to 295 ps with trapezoidal damping (xmu 0.4), a 4 ps print step, a 1 TΩ shunt
on every node, trtol 1, tighter chgtol and abstol, a looser vntol, gear of order 2 with trtol 1, 200
Newton iterations a step, reltol 1e-4 and with the temperature at −39 °C; a 3.5 ps and a 2.5 ps cap
ran the 2 ns through. A collapse to 5e-24 s under every tolerance is no truncation limit but a point
the device equations do not solve from, and the step cap only decides whether a run lands on it.

## The landing run of 37c3a7e: a bench's wall-clock fence

The landing CI of 37c3a7e (the benches of 1751e52 with a tidy-up) failed after 5250 s with `SIGNOFF
FAIL`, the spec group failed; the part of its output on record does not name the item, so the cause
below is the likely one, not a shown one. Each bench of the sign-off configuration has a fence on its
wall-clock time (`minutes`), past which its run is a time-out and its rows fail. In the passing run of
1751e52 above, the wall time of each bench, from its folder's creation to its log's last write, came
close to its fence on a machine busy with twelve sign-off slots:

| Bench | wall seconds (tt, ss, ff), run of 1751e52 | fence before | fence now |
|---|---|---|---|
| DCO | 2317, 2244, 2390 | 40 min (2400 s) | 90 min |
| FDCC | 2927, 3016, 2855 | 60 min | 100 min |
| DAC | 1077, 1149, 1274 | 40 min | 75 min |
| TDC | 1352, 1380, 1255 | 30 min (1800 s) | 75 min |
| prescaler | 838, 746, 801 | 20 min (1200 s) | 45 min |
| divider | 3591, 3481, 4635 | 115 min | 115 min |
| loop | 4935, 4746, 5164 | 118 min | 118 min |

The DCO bench at ff ended 10 s inside its 40 minutes, so a machine a percent slower times it out. A
fence is the sign-off's patience with a bench on a full machine, not a bound on the design, and each
now stands at about twice the wall time seen; the whole run stays inside CI's 120 minutes by its CPU
(above), not by the fences.

Leaving out the divider bench's second probe where the first sat within 2 or 3 % of its codes, with
the seeds' first probes aimed at the nominal sample's currents, saved a sixth of the bench's CPU at tt
and a sixteenth at ff, and moved a seed's code up to 1.5 % off its window's centre (doc/divider.md, how
a split is trimmed): not kept. The 75 minutes stay unmet; the run's time and CPU a bench are in the
records of each sign-off run.

## The landing run of 7731129 and the third attempt

The landing CI of 7731129 (the loop at every modulus on the present circuits) passed in 5959 s (99
minutes) with `SIGNOFF OPEN`. The benches' CPU a corner in that run (tt, ss, ff), from each bench's
log, about 700 CPU minutes in all:

| Bench | CPU minutes |
|---|---|
| loop | 79.1, 68.4, 91.5 |
| divider | 60.4, 57.8, 88.5 |
| DCO | about 28 a corner |
| TDC | about 17 a corner |
| FDCC | about 17 a corner |
| DAC | about 14 a corner |
| prescaler | about 5 a corner |

The third attempt went at the two largest items, the divider bench at ff and the loop bench's
transistor and spur decks.

Divider bench at ff. A hand run of the nominal sample at ff, 7 + 7 (2026-12-23, schematic), took
488.9 CPU s: the first probe 101, the second probe 96, the check 184 (at the 2 ps cap), the DAC tables
about 65, the bias run 25 and the trip runs 9. The check is most of it because every clocked deck at ff
runs at 2 ps after the stall at the 4 ps cap (above). Three trials on the probe deck at ff moved the
stall and did not remove it: breakpoints every 2 ps moved it to 1.29 ns, 1 Ω in series at the ring
node to 130.6 ps, and 2 fF more on the ring node to 702.6 ps. The CKL tap alone, with a 10 fF load in
place of the FDCC, ran 14 ns at the 4 ps cap, so the stall needs the FDCC on the tap. The second probe
moved the nominal sample's codes by +1.6 % on both DACs, so the check cannot stand in for it: the check
has to run at the codes the second probe gives, and a check at the first probe's codes would leave them
that far off their windows' centres. Not kept; the divider bench is unchanged.

Loop bench. The settling, swap and transistor runs stopped 1.6 REF periods after the REF edge that logs
their last cycle; the core logs a cycle on the REF edge after its sample, so a quarter of a period is
enough, and the runs now stop there. The spur run's probe fitted a line to 24 DCO cycles after the RST
release; it now takes the mean frequency over one whole FB period (N DCO cycles) from 1 ns, when the
probe's divider has run since its early release, and the probe is six cycles longer than the first FB
edge after the release, against 24. Hand runs with these changes (2026-12-23, schematic, revision
7731129 and the change, four loop runs side by side): `SIGNOFF_CORNER=ff python3 benches/loop.py
--modulus 20 --split 10 10` locked with spur −40.43 dBc at 64.1 MHz and every period counted, in 69.3
CPU minutes (transistor run 1440 s, spur run 980 s), against −40.5 dBc and 80.4 CPU minutes by hand
before the change and 91.5 in the landing run; the three N = 17 cases in the record of the loop at
every modulus took 37.2, 31.9 and 46.0 CPU minutes at tt, ss and ff. The hand runs had a half-full machine and the landing run a
full one, so part of the difference is the load, not the change. A tail of 1.35 REF periods less is
about an eighth of the ten-cycle transistor run and a thirtieth of the settling run, a few CPU minutes
a corner.

So the third attempt takes a few CPU minutes a corner off the loop bench and nothing off the divider
bench, less than the spread between two runs of the same benches (below), and the run stays above the
75 minutes asked: the benches' CPU is about 650 to 700 minutes, which on 8 cores is
80 minutes or more with no gap. The figure stands unmet on the pending list (`ci_time`), with the time
of each sign-off run in its records. What is left is the divider bench's check at ff, which cannot
leave the 2 ps step until the stall of the FDCC on the tap is found, and the loop bench's transistor
decks, which are ten REF cycles with every block on transistors at about 52 ms a step.

`.ci/run` on 9823269 (these loop changes, the divider bench unchanged) in a fresh clone with an empty
HOME, 8 cores and nothing else running (2026-12-23), passed in 4985 s (83 minutes), its sign-off 4940 s,
with `SIGNOFF OPEN`. The benches' CPU a corner (tt, ss, ff), from each bench's log, about 590 CPU
minutes in all:

| Bench | CPU minutes |
|---|---|
| loop | 68.4, 58.8, 81.6 |
| divider | 48.4, 45.8, 79.1 |
| DCO | 20.5, 20.2, 21.2 |
| TDC | 17.5, 18.1, 16.8 |
| FDCC | 13.7, 14.4, 13.2 |
| DAC | 11.3, 10.4, 12.4 |
| prescaler | 5.0, 4.8, 5.2 |

A second `.ci/run`, on 4a1906f (the same benches; the sign-off prints its open items first), made the
same way right after it, passed in 5698 s (95 minutes) with `SIGNOFF OPEN` and the same figures
(schematic; divider margins 4.98, 4.66 and 4.13 %, no miscount; the loop locked at every corner with spurs of
−41.73, −42.29 and −40.43 dBc), but every bench took 10 to 25 % more CPU, about 680 CPU minutes in all:

| Bench | CPU minutes, run of 4a1906f |
|---|---|
| loop | 78.7, 68.4, 91.5 |
| divider | 57.8, 54.5, 90.1 |
| DCO | 25.2, 24.8, 26.1 |
| TDC | 19.6, 19.9, 18.7 |
| FDCC | 16.6, 17.1, 15.7 |
| DAC | 14.0, 12.6, 15.0 |
| prescaler | 5.5, 5.3, 5.7 |

Unchanged benches moving by 10 to 25 % between two runs of one revision on one machine show that a
run's CPU follows the machine's state as much as the benches, so the loop bench's figures do not show
the change's saving, which is smaller than that spread. CI took 83 and 95 minutes against the 75 asked.


## Run slots and cheaper decks (revision 82da934)

The benches now share one ngspice run slot a core (`ARKCLOCKDIV_RUN_SLOTS`, set by `make signoff`),
every bench run starts at once, and the loop and divider benches' runs take a free slot ahead of the
others. The machine therefore carries about eight simulations at a time instead of 30 to 40, which
took 10 to 25 % off the CPU of the same decks in the runs above. Every bench prints `bench_cpu_s` as
it ends (its own process and every child it waited for), and benches/cpu_sum.py prints each bench
run's CPU and wall time and their sum after the verdict.

Inside the benches, no row, corner, sample, split or modulus left the sign-off and no step cap was
changed. The levers, measured on single decks in hand runs of 2026-12-24 (schematic, a machine loaded
to about 30 runs, so steps and Newton iterations are the fair comparison):

| Lever | Where | Measured on one deck |
|---|---|---|
| `.option klu` | every loop deck, the divider's clocked decks, the FDCC, TDC and prescaler decks | loop transistor deck at tt, first 10.6 ns, −13 %; settling deck −10 %; divider probe at ff −10 % nominal and −14 % seeded; FDCC trim deck −8 %; TDC −4 %; prescaler −3 %; the same steps and iterations each time. Not kept on the DCO (2 %) and the output buffer (none) |
| Parallel copies merged, runs without mismatch | loop transistor, probe and spur decks (319 lines fewer); divider nominal sample, bias run and DAC tables; FDCC; nominal DCO and prescaler runs | loop transistor deck −13 % alone and −28 % with KLU (10-cycle run 1161.7 s to 850.1 s, edges within 0.12 ps); divider nominal probe at ff 14.6 s to 7.4 s with KLU; DAC table of 50 codes 28.1 s to 7.0 s; divider bias run about 25 s to 5.5 s; FDCC trim deck 123.8 s to 78.5 s |
| Codes stepped in place | DCO fine tables, in the DCO, loop and model benches | 79,840 to 66,824 steps a table (each code read over 16 periods after two dropped edges) |
| A run folded into the one before it | FDCC power read on the check run's tail; the loop's spur probe shared with the transistor probe at one code | 38,994 to 35,177 steps for the FDCC's two runs; one probe run less at tt and ss |
| Run sized to the corner | prescaler low end at each corner's own DCO floor | 25,177 to 15,799 steps |

The notes on the loop's CPU, on the block benches' CPU and on the divider and DAC benches' CPU hold
each trial. Two levers were tried and not kept. The divider's clocked decks at ff still stall at the
4 ps cap (breakpoints at CK's edges only moved the stall, see the note on the divider's step stall),
so ff keeps the 2 ps step. The divider check cannot continue the second probe's run, because in
every sample at ff and tt the second search moved the codes by one or two fine steps from the
probe's.

### CPU by bench

CPU minutes a corner (tt, ss, ff). Before is the fresh-clone run of 50a708c with 12 sign-off slots;
after is `.ci/run` of 82da934 in a fresh clone with an empty HOME on 8 cores with nothing else
running (2026-12-24), as benches/cpu_sum.py printed it, wall minutes from the bench's start.

| Bench | before | after | after, wall minutes |
|---|---|---|---|
| loop | 76, 65, 95 | 48.6, 41.7, 59.2 | 31.1, 44.6, 37.8 |
| divider | 55, 52, 92 | 38.6, 33.6, 57.3 | 23.3, 33.4, 34.0 |
| DCO | 23, 23, 24 | 16.1, 15.8, 16.7 | 59.2, 58.6, 59.7 |
| TDC | 24, 24, 22 | 15.3, 15.3, 14.5 | 49.2, 53.6, 49.7 |
| FDCC | 17, 18, 17 | 7.2, 7.5, 6.9 | 51.4, 49.8, 48.4 |
| DAC | 15, 14, 17 | 7.4, 8.0, 8.7 | 48.0, 41.1, 48.6 |
| model | 8, 8, 8 | 7.8, 7.8, 8.1 | 52.7 each |
| prescaler | 7, 6, 6 | 3.1, 3.4, 3.3 | 49.8, 49.4, 49.0 |
| output buffer | — | 0.3 each | 33 to 39 |
| logic (no corner) | — | 0.4 | 0.5 |
| all | 715 | 453.1 | |

The run passed in 61.2 minutes (3671 s, `SIGNOFF OPEN` with the same open items as before), its
sign-off's spec group 3581 s. That is 37 % less CPU than before and 22 minutes less than the fastest
earlier run, but above the 400 CPU minutes and the 55 minutes aimed at, so `ci_time` stays open.
The loop and divider benches, which go first, were done by 45 minutes. The DCO bench went last: its
runs waited for slots behind the loop and divider benches, and its seeded fine tables, which run one
after the other, then held six of the eight cores for the last five minutes. The DCO bench
now takes the slots first with the loop and divider benches (the run of the next section). The rest has to come out of the benches'
CPU, the largest items being the loop's transistor and spur runs and settling run (now at their step
caps), the divider at ff (2 ps step), and the DCO and TDC benches' seeded runs, which cannot merge.

### The DCO bench first as well

In the run of 82da934 the DCO bench ended the sign-off, so its runs now take the slots first with the
loop and divider benches. `.ci/run` of 2d3bd18 (fresh clone, empty HOME, 8 cores, nothing else running,
2026-12-24) passed in 60.3 minutes (3621 s) with `SIGNOFF OPEN` and the same open items, for 456.0 CPU
minutes of benches, every row's figure the same as in the run of 82da934. The DCO bench was done by 45
minutes, and the model and TDC benches, whose runs now waited longest, ended the run at 58 minutes.
So the order gains about a minute. With the benches' CPU at about 455 minutes the run cannot go under
57 minutes on 8 cores, and the rest has to come out of the benches' CPU.

| Bench | CPU minutes a corner (tt, ss, ff), run of 2d3bd18 | wall minutes |
|---|---|---|
| loop | 46.6, 39.5, 57.2 | 24.2, 28.9, 35.7 |
| divider | 38.6, 34.6, 58.3 | 36.0, 33.0, 40.1 |
| DCO | 17.2, 16.5, 17.7 | 43.7, 42.8, 45.2 |
| TDC | 15.5, 16.4, 15.4 | 58.2, 55.9, 55.4 |
| FDCC | 7.5, 7.6, 7.1 | 51.4, 57.3, 55.9 |
| DAC | 7.6, 7.7, 9.5 | 54.2, 56.0, 50.5 |
| model | 7.9, 7.9, 8.1 | 58.3, 58.9, 58.2 |
| prescaler | 3.3, 3.6, 3.4 | 55.7, 55.1, 55.6 |
| output buffer | 0.3 each | 41.3, 39.4, 41.9 |
| logic (no corner) | 0.4 | 0.5 |

### The same figures

Every row's figure at each corner in the sign-off run of 50a708c (2026-12-24, run in a fresh clone on
a machine shared with development runs, `SIGNOFF OPEN`) and in the `.ci/run` above, both on the
schematic. The table was generated by `python3 benches/compare_runs.py BEFORE AFTER` from the two
runs' spec folders; the flow rows have no bench yet.

| row | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| dco_low | 2.537 | 2.537 | 1.936 | 1.936 | 3.156 | 3.156 |
| dco_high | 7.567 | 7.567 | 5.94 | 5.94 | 9.016 | 9.016 |
| dco_overlap | 68.28 | 68.28 | 69.13 | 69.13 | 64.84 | 64.84 |
| divider_margin | 4.98 | 4.98 | 4.66 | 4.66 | 4.13 | 4.13 |
| divider_count | 0 | 0 | 0 | 0 | 0 | 0 |
| jitter | 1.665 | 1.651 | 1.838 | 1.924 | 1.319 | 1.304 |
| jitter_stretch | 1.665 | 1.651 | 1.838 | 1.924 | 1.319 | 1.304 |
| bandwidth | 7.625 | 7.532 | 8.363 | 7.728 | 8.803 | 8.162 |
| peaking | 0.784 | 0.756 | 0.877 | 0.846 | 0.751 | 0.720 |
| cold_start | 5.297 | 5.297 | 5.289 | 5.289 | 5.305 | 5.305 |
| lock_typical | 1 | 1 | 1 | 1 | 1 | 1 |
| lock_corners | 1 | 1 | 1 | 1 | 1 | 1 |
| spur | -46.87 | -44.98 | -40.75 | -43.42 | -48.59 | -48.30 |
| power | 5.178 | 5.178 | 4.615 | 4.615 | 5.978 | 5.978 |
| agreement | 4.17 | 4.17 | 5.10 | 5.10 | 2.95 | 0.00 |
| logic_cases | 44 | 44 | 44 | 44 | 44 | 44 |
| logic_failures | 0 | 0 | 0 | 0 | 0 | 0 |
| logic_reset | 0 | 0 | 0 | 0 | 0 | 0 |
| flow_routing | no log | no log | no log | no log | no log | no log |
| flow_setup | no log | no log | no log | no log | no log | no log |
| flow_hold | no log | no log | no log | no log | no log | no log |
| idle_tone | -44.30 | -47.80 | -40.54 | -45.56 | -42.50 | -45.43 |
| outbuf_runts | 0 | 0 | 0 | 0 | 0 | 0 |
| dco_fine_step | 1.665 | 1.713 | 1.924 | 1.909 | 1.74 | 1.669 |
| dco_fine_reversals | 0 | 0 | 0 | 0 | 0 | 0 |
| dco_fine_range | 13.77 | 13.77 | 14.53 | 14.53 | 12.11 | 12.11 |
| fdcc_count_saturates | 15 | 15 | 15 | 15 | 15 | 15 |
| fdcc_first_period | 20 | 20 | 20 | 20 | 20 | 20 |
| fdcc_count_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| fdcc_dac_fine_step_min | 0.776 | 0.776 | 0.729 | 0.729 | 0.749 | 0.749 |
| fdcc_dac_fine_step_max | 1.482 | 1.482 | 1.506 | 1.506 | 1.465 | 1.465 |
| fdcc_dac_fine_reversals | 0 | 0 | 0 | 0 | 0 | 0 |
| fdcc_dac_coarse_step | 5.317 | 5.317 | 5.08 | 5.08 | 5.429 | 5.429 |
| fdcc_dac_reach | 1.022 | 1.022 | 0.993 | 0.993 | 1.02 | 1.02 |
| fdcc_dac_range | 7.481 | 7.481 | 7.613 | 7.613 | 6.94 | 6.94 |
| tdc_span | 336.4 | 336.4 | 454.0 | 454.0 | 262.1 | 262.1 |
| tdc_bubbles | 0 | 0 | 0 | 0 | 0 | 0 |
| tdc_stage_delay_max | 1.325 | 1.325 | 1.303 | 1.303 | 1.303 | 1.303 |
| tdc_stage_delay_min | 0.853 | 0.853 | 0.857 | 0.857 | 0.867 | 0.867 |
| prescaler_div4 | 0 | 0 | 0 | 0 | 0 | 0 |
| prescaler_div8 | 0 | 0 | 0 | 0 | 0 | 0 |
| prescaler_idle | 0 | 0 | 0 | 0 | 0 | 0 |
| prescaler_top_frequency | 350 | 350 | 300 | 300 | 400 | 400 |

Every figure of the DCO, FDCC, DAC, TDC, prescaler, output buffer, divider and logic rows is the same,
as are the loop's lock, power and cold start. The figures that moved, and why:

- `dco_fine_step` (up to 0.07 MHz). The fine tables are now read with the codes stepped in place. With
  a 2.5 ps step against a period of about 200 ps, a reading of 16 to 19 periods lands up to 0.15 MHz
  from a 150-period run, so a single step carries about ±0.3 MHz in the old and the new bench alike;
  against those long runs the old steps missed by up to 0.21 MHz and the new by up to 0.30 (the note on
  the block benches' CPU). Neither is the better one; both are inside that resolution.
- `bandwidth`, `peaking` and `jitter` (model bench, ss bandwidth 8.363 to 7.728 MHz). The model's fine
  step at the lock code comes from the same table (1.55 MHz before, 1.67 MHz now at ss), so these
  figures carry the table's resolution. Rebuilt on the new table, the old model gave 7.736 MHz at ss,
  so about 0.05 MHz of the move comes from the jitter budget's change (the loop's runs now carry device
  noise alone) and the rest from the table. The `jitter` row no longer carries the TDC window's 1 mV
  supply allowance, which stands beside it now with the DCO's supply term (below).
- `idle_tone` (3 to 5 dB lower). The row now reads a tone by its height above the local median of its
  neighbouring bins in records of 65,536 cycles, where it read the one-bin noise floor of a
  4096-cycle record before (doc/model.md). The planted dead-zone case still fails it at every corner.
- `spur` (tt −46.87 to −44.98, ss −40.75 to −43.42, ff −48.59 to −48.30 dBc) and `agreement` at ff
  (2.95 to 0.00 %). The transistor runs are the same record for record (at ff every TDC error and
  FINE code of the ten cycles is unchanged). The spur run starts from the model's worst FINE fraction,
  which the new table and tone reading moved (tt 0.562 to 0.438, ss 0.875 to 0.062, ff 0.938 to
  0.562), so it is another start, not the same run made cheaper. The agreement figure is the rms
  difference of two integer sequences over eight cycles: the model's last error was 11 half codes
  against the transistors' 9 before and is 9 now, which is one step of its resolution (2.95 %).

### A finer first cap at ff, and the spread of a bench's CPU (revision 952127d)

Three more levers were tried by hand on 2026-12-24 and 2026-12-25 (schematic). Each ngspice run now
writes its own CPU into its folder (`cpu_s.txt`), so a bench's CPU can be read run by run; the hand runs
of the DAC, DCO, TDC, FDCC, prescaler and model benches at tt gave, for example, the TDC bench's two
seeded sweeps at 400 of its 832 CPU s and its nominal sweep at 352, the DCO bench's seeded fine tables
at 509 of 935, and the DAC bench's seeded operating points at 372 of 417.

- The divider's clocked runs at ff start at a 2.5 ps cap instead of 4 ps (every ff run stalled at 4 ps
  and was made again at 2 ps; all twelve checks stalled at 3.5 ps, and ran through at 2.5 ps). A hand
  run of the bench at ff took 3188 CPU s against 3498 in the run of 2d3bd18, and moved `divider_margin`
  at ff from 4.13 to 4.10 % (the note on the divider's step stall and doc/divider.md). Kept.
- The DAC tables read along one DC sweep through the codes: 4 to 5 times cheaper at tt and ss where the
  sweep runs through, but at some codes the DAC has more than one operating point, and the sweep's CPU
  then hangs on the path (over 9 CPU minutes for one seed's table at tt, against 185 s by operating
  points). Not kept (the note on the divider and DAC benches' CPU).
- Solver settings on the loop's transistor deck (its 6.2 ns probe at tt, 3421 timepoints, 12432 Newton
  iterations, 95 CPU s, 87 % of it loading the devices): `bypass=1`, `abstol=1e-10`, `vntol=1e-5` and
  `trtol=3` changed neither the iterations nor the CPU; gear took 15872 iterations and 128 s, and
  `chgtol=1e-16` 34317 iterations. Not kept.

`.ci/run` of 952127d (fresh clone, empty HOME, 8 cores, nothing else running, 2026-12-25) passed in
65.0 minutes (3899 s) with `SIGNOFF OPEN` and the same open items, for 471.4 CPU minutes of benches.
Every row's figure is the same as in the run of 2d3bd18 except `divider_margin` at ff, 4.13 to 4.10 %
(`benches/compare_runs.py` against the run of 50a708c, whose table is above). The CPU of benches whose
code did not change moved from run to run by more than the lever saved: the loop bench took 51.0, 46.1
and 63.0 CPU minutes against 46.6, 39.5 and 57.2, the divider at tt 43.1 against 38.6, while the FDCC
bench at ff took 5.5 against 7.1. The same decks on the same machine therefore spread by about 10 %
between runs, and a bench's CPU in one run is good to about that.

| Bench | CPU minutes a corner (tt, ss, ff), run of 952127d | wall minutes |
|---|---|---|
| loop | 51.0, 46.1, 63.0 | 42.8, 29.6, 46.5 |
| divider | 43.1, 38.5, 56.8 | 39.6, 41.0, 42.8 |
| DCO | 17.4, 17.0, 17.8 | 52.8, 48.7, 50.6 |
| TDC | 14.7, 14.9, 14.3 | 59.4, 63.0, 59.4 |
| FDCC | 7.5, 6.7, 5.5 | 50.6, 60.6, 62.6 |
| DAC | 6.5, 7.2, 9.1 | 59.3, 57.6, 55.9 |
| model | 7.4, 7.3, 7.9 | 61.8, 61.8, 61.4 |
| prescaler | 3.5, 3.5, 3.3 | 57.7, 58.3, 56.6 |
| output buffer | 0.3, 0.3, 0.4 | 52.9, 51.9, 55.2 |
| logic (no corner) | 0.5 | 0.7 |

So the sign-off's benches stay near 450 to 470 CPU minutes and `.ci/run` near 60 to 65 minutes on 8
cores, above the 400 CPU minutes and 55 minutes asked; this is the fifth recorded attempt, and
`ci_time` stays on the pending list with these figures. What is left is in the decks that carry the
sign-off's checks: the loop's transistor, spur and settling runs at their step caps (about 95 of the
loop's 160 CPU minutes), the divider's twelve checks a corner, and the seeded runs of the DCO, TDC and
DAC benches, none of which can be merged or shortened without leaving out a check.

### The run of 4f09259, and the checks added after it

`.ci/run` of 4f09259 (fresh clone, empty HOME, 8 cores, nothing else running, 2026-12-25) passed in
61.9 minutes (3717 s) for 458.6 CPU minutes of benches, with `SIGNOFF OPEN` and the same open items.

| Bench | CPU minutes a corner (tt, ss, ff), run of 4f09259 |
|---|---|
| loop | 48.6, 42.2, 58.5 |
| divider | 43.8, 35.8, 51.6 |
| DCO | 16.1, 15.8, 16.5 |
| TDC | 15.7, 16.4, 15.2 |
| FDCC | 7.2, 7.6, 7.0 |
| DAC | 7.5, 7.7, 9.4 |
| model | 8.2, 8.1, 8.3 |
| prescaler | 3.2, 3.3, 3.4 |
| output buffer | 0.3, 0.3, 0.4 |
| logic (no corner) | 0.5 |

Two checks were added after it. The divider bench's reset case (one deck a sample, RST released at
eight phases of CK) took 142 of 333 CPU s in a hand run at ff with nominal devices at 7 + 10 alone, so
with three samples it adds about 7 to 12 CPU minutes a corner, the seeded samples running their copies
as drawn. The DCO bench reads nine more codes in each of its three fine tables, about a fifth more
table. Hand runs of the DCO bench took 1490, 1443 and 1548 CPU s at tt, ss and ff against 967 s at tt in
the run of 4f09259, on a machine that was running two other long jobs past its cores, so those runs
do not give the added codes' cost apart from the load.

The run of 18f3359 (`.ci/run` in a fresh clone with an empty HOME, 8 cores, 2026-12-25) took 67.6
minutes and 501.5 CPU minutes, with these two checks in: loop 49.6, 40.8, 59.9; divider 45.1, 41.6,
64.0; DCO 20.4, 19.2, 20.4; TDC 17.1, 17.4, 16.6; FDCC 8.2, 8.2, 7.6; DAC 8.3, 8.5, 9.4; model 9.2, 8.8,
9.2; prescaler 3.5 a corner (tt, ss, ff). It was red on a divider miscount, which the discharge decision
mended (the note on the discharge decision). The decision decks then added 24 runs of 9 to 18 CPU s to
each corner of the divider bench, 300 CPU s in a hand run at ss, and two runs to each FDCC trim, in the
FDCC bench and in the loop and model benches' presets.

### The jitter budget with the supply terms

The supply-noise allowance is stated once as 8e-15 V²/Hz (89.4 nV/√Hz) white from 0 to 125 MHz
(1 mV rms) on the supply of both the DCO and the TDC. In the `.ci/run` above (model bench, schematic
fits), at ss the `jitter` row reads 1.924 ps from device noise; the TDC window's supply term adds
0.23 ps and the DCO's, from its pushing of 7.97 MHz/mV, 13.52 ps, for 13.66 ps in all. The total
reaches the specification's 5 ps limit at 30.5 nV/√Hz and the 4 ps goal at 23.2 nV/√Hz (tt 35.7 and
27.5, ff 49.5 and 38.8 nV/√Hz). The DCO's supply rejection is open on the pending list
(`dco_supply_rejection`, the note on DCO supply pushing).
