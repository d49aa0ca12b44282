# Lock after a step missed 24 cycles at tt and ff

In the logic bench (model, plant fitted to the schematic benches), the cases that step the DCO phase
by −0.15 T_dco on entry to TRACK, with LOCK_COUNT 16, locked 29 (tt) and 28 (ff) REF cycles after the
step, against 24.

## Cause

ALIGN handed over on the first rising FB edge in range while FB still slewed at 16 stages a cycle, so
the first sample in TRACK sat anywhere from 1 to 16 stages past the first in-range one (16 at N = 20
at tt and ff, 8 late of the set point). On top of that the FLL leaves up to a count (7.8 MHz) of
frequency error, and the proportional path carries it as a standing error of 2 to 3 codes that
β = 10 removes only over hundreds of cycles. The error stayed above the lock tolerance of 4 codes for
10 to 11 cycles before the 16-cycle count could start.

## Fix

ALIGN now lands the edge on the set point with one cycle of FINE computed from the first in-range
sample, allowing for the one-cycle latency, then holds the centre code and measures the drift over 8
and then 16 cycles. Each measurement moves the centre by the frequency error it shows and lands the
edge again, and the loop filter is preset to the corrected centre. The loop gains are unchanged.

| Figure | Before | After |
|---|---|---|
| First TDC code in TRACK at tt, N = 14, 17 (7 + 10), 17 (10 + 7), 20 | 24, 23, 20, 16 | 24, 25, 24, 24 |
| The same at ss | 26, 24, 17, 24 | 23, 24, 24, 24 |
| The same at ff | 28, 26, 22, 16 | 24, 24, 24, 24 |
| REF cycles from the step to LOCKED, FB earlier / later, tt | 18 / 29 | 17 / 17 |
| The same at ss | 17 / 17 | 17 / 17 |
| The same at ff | 18 / 28 | 20 / 21 |

Both columns are logic bench runs (`make logic`, model), before and after this change.
