# CPU of the closed-loop decks, and the two-run form

The plan asked for 40 REF cycles of the whole loop on transistors at every corner. We measured the
decks at tt before choosing how CI runs the loop.

| Deck (tt, schematic) | Run | CPU | ms a step |
|---|---|---|---|
| every block on transistors, 10 REF cycles and the start-up probe | `make loop`, transistor run | 1,085 s | 38.3 |
| behavioural DCO and divider, TDC on transistors, 40 REF cycles, with the alignment runs | `make loop`, settling run | 352 s | 9.0 |
| behavioural DCO, divider and TDC, 40 REF cycles | hand run of the first swap | 45 s | 1.1 |
| DCO alone, one frequency point | DCO bench | 3.7 to 5.6 s | 3.1 to 5.0 |
| FDCC alone, 8 FB periods | FDCC bench | 191 s | 10.2 |

The transistor deck needs about 2,400 steps a REF cycle, so the 40-cycle deck comes to about 69 CPU
minutes at tt (the bench prints this estimate as `full_deck_cpu_min`), more than twice the 30-minute
budget. An earlier hand run of the same deck, on a machine loaded by other runs, took 56 ms a step. The loop bench prints the same CPU figures at ss and ff in every sign-off run.

## Choice

The loop bench therefore uses the specification's two-run form at every corner. A settling run with a
behavioural DCO and divider, fitted to the DCO and FDCC benches at that corner, runs the 40 cycles with
the transistor TDC and the RTL loop filter. A transistor run with every block on transistors starts on
the set point and runs 10 REF cycles, long enough to show the phase step of 0.15 T_dco corrected in the
right direction and every FB period counted at exactly 20 DCO cycles. `locked` is 1 only when both
runs pass. The 40-cycle transistor deck stays available as the last stage of `make swaps`.

The FDCC is the dearest block per step (10 ms a step alone at tt, 384 FinFETs, 230 of them in the
step counter), so a leaner counter is the first place to win CPU back.
