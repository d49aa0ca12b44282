# CPU of the closed-loop decks, and the two-run form

The plan asked for 40 REF cycles of the whole loop on transistors at every corner. The deck with every
block on transistors costs more than the specification's 30 minutes a corner, so the loop bench uses
the specification's two-run form at every corner. A settling run with a behavioural DCO and divider,
fitted to the DCO and FDCC benches at that corner, runs the 40 cycles with the transistor TDC and the
RTL loop filter. A transistor run with every block on transistors starts on the set point and runs 10
REF cycles, long enough to show the phase step of 0.15 T_dco corrected in the right direction and
every FB period counted from the RST release. `locked` is 1 only when both runs pass. The 40-cycle
transistor deck stays available as the last stage of `make swaps`.

## Figures

Each figure below is the loop bench's own print (`*_cpu_s`, `*_ms_per_step`) in the hand runs of the
loop bench at N = 20 (schematic) that closed the loop at each corner. The settling figure includes its
alignment runs, and the transistor figure includes its probe run.

| Part | tt | ss | ff |
|---|---|---|---|
| presets: DCO, TDC transit and FDCC trim at the split | 527 s | 506 s | 489 s |
| settling run, 40 REF cycles | 1125 s | 922 s | 1726 s |
| settling run, steps and time a step | 59,824, 17.3 ms | 45,588, 18.8 ms | 75,071, 20.4 ms |
| transistor run, 10 REF cycles | 1419 s | 1214 s | 1871 s |
| transistor run, steps and time a step | 23,329, 56.5 ms | 21,544, 52.6 ms | 26,353, 66.8 ms |
| whole bench (`total_cpu_min`) | 51.2 min | 44.0 min | 68.1 min |
| 40-cycle deck on transistors, estimate (`full_deck_cpu_min`) | 88 min | 76 min | 117 min |

The whole bench is over the 35 CPU minutes a corner that CI can afford, most of all at ff. Two things
set the cost. The step cap follows the stage delay (the note on the ff start-up), so the ff decks take
2.46 ps steps where the earlier loop took 5 ps in the settling deck and 2 ps in the transistor deck.
The time a step on this machine is also about twice what the first loop recorded for the same decks
(9.6 ms a step for the settling deck and 33.9 ms for the transistor deck at tt). With the earlier
step caps and step counts, the earlier bench would have cost about 47 CPU minutes at tt here, which
is an estimate from its step counts and the times a step above, not a run.

## Where CPU can still be won

- The FDCC trim ends with a check run of eight FB periods at the trimmed codes, about half of the
  presets, which the transistor run repeats with its own count from the RST release.
- The FDCC is the dearest block a step (384 FinFETs, 230 of them in the step counter, which is off in
  the loop), so a leaner counter lowers the transistor run.
- The settling and transistor runs do not depend on each other once the alignment has run, so a
  corner's bench could run them side by side on two cores.
