# CPU of the closed-loop decks, and the two-run form

The plan asked for 40 REF cycles of the whole loop on transistors at every corner. The deck with every
block on transistors costs more than the specification's 30 minutes a corner (about two CPU hours
on the default solver, and still 68 minutes at ff with the levers below), so the loop bench uses the
specification's two-run form at every corner. A settling run with a behavioural DCO and divider,
fitted to the DCO and FDCC benches at that corner, runs the 40 cycles with the transistor TDC and the
RTL loop filter. A transistor run with every block on transistors
starts on the set point and runs 10 REF cycles, long enough to show the phase step of 0.15 T_dco
corrected in the right direction and every FB period counted from the RST release. `locked` is 1 only
when both runs pass. The 40-cycle transistor deck stays available as the last stage of `make swaps`.

## Solver, merged netlist and one probe

Every loop deck runs on KLU (`.option klu`). The transistor, probe and spur decks include the corner's
netlist with the parallel copies of each FinFET joined into one line with their fins added
(`ngrun.merged`, 319 lines at present, 262 of them in the FDCC). The loop runs carry no mismatch, so
the merged deck is the same circuit. The settling deck keeps the netlist as drawn, because its only
transistor block is the TDC, where merging changed nothing (below). When the spur run's preset is the
transistor run's FINE, as at tt and ss, both runs take their DCO edges from one probe run, and the bench
prints that it did so. The step caps are unchanged.

We measured each lever at tt on the bench's own decks (`transistor_deck` and `settling_deck` built from
the tt presets of 2026-12-24 and run through `ngrun.run`, schematic), with the same probe, RST release
and REF edges for every form, so that steps and Newton iterations compare as well as CPU. The first
table is the transistor deck's first 10.6 ns (release at 3.0 ns and the first REF sample), all four
forms at once beside other benches.

| Transistor deck, first 10.6 ns | CPU | Steps | Newton iterations | CPU a step |
|---|---|---|---|---|
| netlist as drawn, default solver (before) | 231.4 s | 4672 | 19,590 | 49.5 ms |
| KLU | 202.0 s (−13 %) | 4670 | 19,584 | 43.3 ms |
| merged netlist | 200.2 s (−13 %) | 4669 | 19,593 | 42.9 ms |
| KLU and merged netlist (now) | 165.7 s (−28 %) | 4671 | 19,594 | 35.5 ms |

Every CK, FB and CLKOUT edge of the window stayed within 0.26 ps of the old form's, and CK within
0.06 ps at its end, with the mean CK period within 2 ppm. The DCO does not drift, as it did by 600 ppm
in a trial with a 4 ps cap. The TDC word and the supply power (5137.1 µW) were the same in every
form. The whole transistor run (10 REF cycles, the same start for both forms) then took 1161.7 s,
21,830 steps and 92,600 iterations before and 850.1 s, 21,825 steps and 92,508 iterations now
(−27 %), with the same core log, FB phases, TDC errors and FINE, FB edges within 0.12 ps and power
5.1801 mW both times.

The settling deck's first 3.25 REF cycles took 57.9 s, 5338 steps and 14,000 iterations on the default
solver and 52.2 s (−10 %), 5338 steps and 13,933 iterations on KLU, with FB and TDC edges within 0.01 fs.
The merged netlist gave the same steps and iterations as the drawn one there, so the settling deck does
not use it.

## Figures of the present bench

A hand run of the whole bench at ff (`SIGNOFF_CORNER=ff SIGNOFF_DIR=/tmp/loopcpu/ff-after nice -n 5
python3 benches/loop.py`, schematic, 2026-12-24, with the shared run slots and other benches on the
machine) against the sign-off run of revision 50a708c at ff, made on the same day under a heavier load:

| Part at ff | 50a708c | Now | Steps of the run, before and now | Newton iterations, before and now |
|---|---|---|---|---|
| presets (`setup_cpu_s`) | 237.1 s | 132.4 s | | |
| DCO table (`table_cpu_s`) | 423.0 s | 248.0 s | | |
| settling run with its three alignment runs | 1054.3 s | 786.3 s | 72,875, 72,913 | 223,517, 210,841 |
| transistor run with its probe | 1653.4 s | 1144.0 s | 24,534, 24,548 | 109,512, 109,616 |
| spur run with its probe | 1606.3 s | 1119.9 s | 24,487, 24,472 | 109,133, 108,886 |
| whole bench (`total_cpu_min`) | 82.9 min | 57.2 min | | |
| 40-cycle deck on transistors, estimate | 97.0 min | 68.0 min | | |

The presets and the DCO table come from the block benches, which run fewer decks now. The bench
printed every figure of the settling and transistor runs as before (lock, lock and assertion cycles,
errors, FINE, FB phases, every period counted, power 5.978 mW). The DCO in the transistor and spur
probes ran within 3 ppm of the old probes at the same codes. The DCO bench's table itself moved by up
to 0.3 MHz a code, so the model's inputs moved: `agree_pct` went from 2.95 to 0.00 (the deck's DCO
+0.03 MHz from the table at FINE 256 instead of +0.19 MHz), and the model's worst idle fraction from
0.938 to 0.562, which moved the spur run's start and REF (250.0078 to 250.0268 MHz). The spur run
from that start gave −48.30 dBc at 31.25 MHz against −48.59 dBc before.

## Figures of 2026-12-22

Each figure below is the loop bench's own print (`*_cpu_s`, `*_ms_per_step`, `total_cpu_min`,
`full_deck_cpu_min`) in the hand runs of `benches/loop.py` at N = 20 = 10 + 10 on the schematic, with
the logic's own gains and acquisition gear, made on 2026-12-22 with the three corners started side by
side (each corner's bench runs two ngspice runs at once, so 6 to 9 threads shared the 8 cores). The
settling figure includes its alignment runs, and the transistor figure includes its probe run. Each
run's CPU is read from wait4 on that ngspice process alone, so runs side by side do not count each
other.

| Part | tt | ss | ff |
|---|---|---|---|
| presets: DCO, TDC transit and FDCC trim at the split, three runs side by side | 513 s | 487 s | 496 s |
| settling run, 40 REF cycles | 1517 s | 1213 s | 2359 s |
| settling run, steps and time a step | 64,236, 23.6 ms | 48,395, 25.1 ms | 84,252, 28.0 ms |
| transistor run, 10 REF cycles | 2023 s | 1746 s | 2375 s |
| transistor run, steps and time a step | 25,218, 80.2 ms | 23,160, 75.4 ms | 28,496, 83.4 ms |
| whole bench (`total_cpu_min`) | 67.5 min | 57.4 min | 87.2 min |
| 40-cycle deck on transistors, estimate (`full_deck_cpu_min`) | 125 min | 108 min | 147 min |
| wall time of the corner's bench | 46.7 min | 41.6 min | 55.1 min |

The step counts are the CPU over the time a step, both printed by the bench. The times a step are
about 40 % above those of the single-corner runs before the gear (17.3 ms and 56.5 ms at tt), which
ran with fewer runs beside them; the step counts moved little. The settling run now starts 14 to 16
codes off lock, so it takes more steps than a run that starts on the set point.

## What sets the wall time

The bench now runs the three preset benches side by side, then the settling run and the transistor
run side by side, so a corner's wall time is about its presets plus the longer of its two runs,
about 40 to 55 minutes with all three corners on the machine at once. The sign-off runs the three
corners of the loop bench together with the block benches, so the loop bench sets the time of the
whole of CI. The last landed CI run took 2889 s. The `.ci/run` of revision 6c07ab3 took 2933 s, its loop bench
56.3, 50.4 and 69.0 CPU minutes at tt, ss and ff, with the block benches beside it rather than the
other corners' hand runs.

## Where CPU can still be won

- The FDCC is still the dearest block a step after the merge (196 FinFET lines of the 458 drawn,
  most of them in the step counter, which is off in the loop), so a leaner counter lowers the
  transistor and spur runs.
- The settling run runs at its step cap all the way (72,913 steps for 162 ns at ff), so the cap sets
  its cost. The cap follows the stage delay (the note on the ff start-up); a cap set per run from the
  measured edges would let its behavioural blocks take longer steps, but it needs a before-and-after
  comparison of the settling figures at every corner, ff above all.
- Each probe repeats the first 3 ns of its run before the RST release (about an eighth of the run).
  The run's release and REF edges come from the probe's edges, and ngspice in batch mode cannot go on
  from the end of a run with new sources, so the probe stays a run of its own.

## The spur run and the FDCC's bias

The loop bench now makes a third run beside the settling and transistor runs, the spur run
(doc/notes/loop-spur.md), and measures the DCO's code table and worst carry before them. In the hand
runs of `benches/loop.py` at N = 20 on 2026-12-22 with the FDCC before its DAC redesign, the bench took
53.7 CPU minutes at tt and 48.5 at ss in all, about 30 minutes of wall time a corner: the DCO table and
carry search 551 and 576 s, the FDCC trim at the carry 161 and 158 s, and the spur run 666 and 572 s.

The rebuilt FDCC DACs hold about 100 fF of unit gates on the IREF node, which takes some 10 ns to
settle from power-up. The FDCC bench therefore holds RST for 10 ns, and so do the loop's transistor and
spur runs, which adds about 9 ns of the whole deck on transistors to each (doc/notes/loop-fdcc-start.md).
With the resistor-referenced DACs the release is back at 3 ns, the loop's two FDCC trims skip their
check runs, and the DCO table and carry search ran two codes at a time each (doc/notes/ci-time.md);
they now read their codes stepped in place in two transients a table (the note on the block benches' CPU).
Hand runs at N = 20 on 2026-12-23, with other benches beside them: 54.3 CPU minutes at ss and 80.4 at
ff, of which the DCO table and carry search 657 and 857 s, the settling run 448 and 932 s, the
transistor run 1052 and 1585 s and the spur run 733 and 1072 s.
