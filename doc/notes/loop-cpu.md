# CPU of the closed-loop decks, and the two-run form

The plan asked for 40 REF cycles of the whole loop on transistors at every corner. We measured the
decks at tt before choosing how CI runs the loop.

| Deck (schematic) | Run | tt | ss |
|---|---|---|---|
| every block on transistors, 10 REF cycles and the start-up probe | sign-off run, loop bench, transistor run | 965 s, 33.9 ms a step | 853 s, 31.7 ms a step |
| behavioural DCO and divider, TDC on transistors, 40 REF cycles, with the alignment runs | sign-off run, loop bench, settling run | 377 s, 9.6 ms a step | 390 s, 9.9 ms a step |
| the 40-cycle deck with every block on transistors | estimate from the transistor run (`full_deck_cpu_min`) | 61 min | 54 min |
| behavioural DCO, divider and TDC, 40 REF cycles | hand run of the first swap | 45 s, 1.1 ms a step | |
| DCO alone, one frequency point | DCO bench | 3.7 to 5.6 s | |
| FDCC alone, 8 FB periods | FDCC bench | 191 s, 10.2 ms a step | |

The 40-cycle transistor deck would cost about an hour a corner, twice the 30-minute budget. The ff
loop run stopped at start-up in the same sign-off run (see the note on the ff start-up), so it has no
figures yet; the block benches ran about as fast at ff as at tt.

## Choice

The loop bench therefore uses the specification's two-run form at every corner. A settling run with a
behavioural DCO and divider, fitted to the DCO and FDCC benches at that corner, runs the 40 cycles with
the transistor TDC and the RTL loop filter. A transistor run with every block on transistors starts on
the set point and runs 10 REF cycles, long enough to show the phase step of 0.15 T_dco corrected in the
right direction and every FB period counted at exactly 20 DCO cycles. `locked` is 1 only when both
runs pass. The 40-cycle transistor deck stays available as the last stage of `make swaps`.

The FDCC is the dearest block per step (10 ms a step alone at tt, 384 FinFETs, 230 of them in the
step counter), so a leaner counter is the first place to win CPU back.
