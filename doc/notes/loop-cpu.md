# CPU of the closed-loop decks, and the two-run form

The plan asked for 40 REF cycles of the whole loop on transistors at every corner. The deck with every
block on transistors costs more than the specification's 30 minutes a corner (about two CPU hours,
below), so the loop bench uses the specification's two-run form at every corner. A settling run with a
behavioural DCO and divider, fitted to the DCO and FDCC benches at that corner, runs the 40 cycles
with the transistor TDC and the RTL loop filter. A transistor run with every block on transistors
starts on the set point and runs 10 REF cycles, long enough to show the phase step of 0.15 T_dco
corrected in the right direction and every FB period counted from the RST release. `locked` is 1 only
when both runs pass. The 40-cycle transistor deck stays available as the last stage of `make swaps`.

## Figures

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

- The FDCC trim ends with a check run of eight FB periods at the trimmed codes, about half of the
  presets, which the transistor run repeats with its own count from the RST release.
- The FDCC is the dearest block a step (384 FinFETs, 230 of them in the step counter, which is off in
  the loop), so a leaner counter lowers the transistor run.
- The step cap follows the stage delay (the note on the ff start-up), so the ff decks take the
  smallest steps; a cap set per run from the measured edges would let the settling run's
  behavioural blocks take longer steps.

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
check runs, and the DCO table and carry search run two codes at a time each (doc/notes/ci-time.md).
Hand runs at N = 20 on 2026-12-23, with other benches beside them: 54.3 CPU minutes at ss and 80.4 at
ff, of which the DCO table and carry search 657 and 857 s, the settling run 448 and 932 s, the
transistor run 1052 and 1585 s and the spur run 733 and 1072 s.
