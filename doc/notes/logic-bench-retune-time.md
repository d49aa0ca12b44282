# Plant retuned behind its own history

The zero-residual case (ff, N = 14) stopped with the plant's "oscillator codes must change in time
order" in the first logic bench run of that case against pll_logic.

## Cause

The case retunes the DCO band when it first sees TDCNORM, and it used the time of that REF rising
edge. By then the bench had already applied the logic's outputs at the falling edge, 2 ns later, so
the retune would have rewritten the oscillator's past.

## Fix

The retune takes the bench's present time. The FLL code it retunes at is read back from the logic
afterwards and must match ("retuned at the FLL code").
