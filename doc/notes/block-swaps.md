# Closing the loop one block at a time

The loop was first closed on behavioural blocks and then each block was swapped to transistors in turn,
at tt, N = 20, with the 0.15 T_dco phase step at cycle 3 and LOCK_COUNT = 16. Each stage is a hand run
of the loop bench's own decks on the schematic with the presets of the loop bench at tt (band 16, FINE 210, ICHG 3440,
IDIS 3408, t_inv 6.98 ps). Stages 3 and 4 ran 10 REF cycles, because 40 cycles of stage 4 cost about
69 CPU minutes. `make swaps` repeats the sequence with 40 cycles in every stage.

| Stage | Blocks on transistors | Result |
|---|---|---|
| 1 | none (behavioural DCO, divider and TDC, RTL filter) | locked at cycle 19, last error 0 codes |
| 2 | TDC | locked at cycle 17, last error 0 codes |
| 3 | TDC and FDCC, DCO behavioural | 10 cycles: every FB period 20 DCO cycles, error -4 codes after the step back to -2 by cycle 10 with FINE moving down first |
| 4 | every block | 10 cycles: every FB period 20 DCO cycles, error -4 codes after the step back to -2 by cycle 10 with FINE moving down first |

Stage 2 first failed when the oscillator model was a SPICE B-source (see the note on the settling run
oscillator model). No other swap broke the loop.
