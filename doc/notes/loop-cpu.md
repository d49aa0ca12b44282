# CPU of the closed-loop decks, and the two-run form

The plan asked for 40 REF cycles of the whole loop on transistors at every corner. We measured the
decks at tt before choosing how CI runs the loop.

| Deck (tt, schematic) | Run | Steps | CPU | ms a step |
|---|---|---|---|---|
| every block on transistors, 10 REF cycles | hand run of the loop bench's transistor run | 27,145 | 1,686 s | 56.1 |
| behavioural DCO and divider, TDC on transistors, 40 REF cycles | hand run of the loop bench's settling run | 38,398 | about 240 s | about 6 |
| behavioural DCO, divider and TDC, 40 REF cycles | hand run of the first swap | 39,353 | 45 s | 1.1 |

The transistor deck needs about 2,340 steps a REF cycle, so 40 cycles come to about 97,000 steps and
91 CPU minutes at tt, three times the 30-minute budget. The slow corner costs more per step in the
block benches (the FDCC's 8-period deck took 191 s at tt and 282 s at ss), so ss will be longer still.

## Choice

The loop bench therefore uses the specification's two-run form at every corner. A settling run with a
behavioural DCO and divider, fitted to the DCO and FDCC benches at that corner, runs the 40 cycles with
the transistor TDC and the RTL loop filter. A transistor run with every block on transistors starts on
the set point and runs 10 REF cycles, long enough to show the phase step of 0.15 T_dco corrected in the
right direction and every FB period counted at exactly 20 DCO cycles. `locked` is 1 only when both
runs pass. The 40-cycle transistor deck stays available as the last stage of `make swaps`.

The FDCC is the dearest block per step (10 ms a step alone at tt, 384 FinFETs, 230 of them in the
step counter), so a leaner counter is the first place to win CPU back.
