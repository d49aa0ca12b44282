# Settling alignment circled round its target at ss

In a hand run of the loop bench at ss (N = 20), the short runs that place the first REF sample 15
codes below the set point never settled. With REF moved one stage delay (9.46 ps) at a time, the
first sample read 10 and 8 in turn and never 9, so the bench stopped after eight attempts.

## Cause

Code 9 held less than one stage delay of REF placement in that deck, so a step of one t_inv jumped
over it. The FB edge there reaches the TDC about 0.55 ns after REF, late in the sampling window. The
TDC bench's own sweep at ss reports a largest DNL of 0.15 LSB, so the wide code appears only with the
loop's REF and FB drivers, and the cause inside the TDC is not known yet.

## Fix

The alignment accepts a first sample within one code of its target, and the settling run still
checks that the first error is at least 3 × LOCK_TOL codes. The next hand run at ss read 0, 21 and 10
and went on with a start error of -14 codes. The wide code itself is left open for the TDC.
