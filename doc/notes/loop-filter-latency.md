# Loop filter latency after the retiming

The plan for the timing fault of the loop filter (the design review, R23) was to register the
products of G with α and β and to update the integrator a cycle later from the registered error. That
second step would have put the integral of the samples up to k − 2 into FINE at REF k + 1, one cycle
more than before.

## Cause

A z-domain model of the loop and a noiseless integer copy of the planned arithmetic (the design review,
R40) showed what the extra cycle costs. The acquisition gear's peaking rose from 5.1 to 5.6 dB to 6.1
to 7.0 dB. At 0.7 of the nominal loop gain the settling start locked at cycles 36 to 46 instead of 25
to 32, two of four start signs after the transistor deck's 40 cycles. The tracking bandwidth at that
gain fell to 5.54 MHz, under the bandwidth row's 5.6 MHz.

The same review timed the planned half-cycle path alone and found that it still missed at SS by
1.11 ns with RVT cells (R39), because the ones count took 0.93 ns and the base was a second add.

## Fix

We kept the old latency and moved the work instead. The integral step of the registered error,
windup included, is formed from registers over the full cycle and enters the half-cycle sum as a
third operand, so FINE at REF k + 1 again holds the integral of the samples up to k − 1. The ones
count sits before the falling-edge register, which captures the 6-bit count, and the base, the dither
and the code edge's share of the proportional product are folded into the registered A. The timing
trial then gives +0.288 ns at SS and +0.565 ns at FF with RVT cells (doc/notes/logic-timing-trial.md).

The budget's linear loop (model/budget.py) and the model (model/loop.py) both carry this latency. With
it the z-domain loop gives 8.5 MHz and 0.92 dB at the nominal gain, and 5.6 and 10.4 MHz at 0.69 and
1.17 of it, against the 0.71 to 1.20 that R29 quoted for the later integrator. The model bench's
settling runs with G set for 5.6 MHz settle from cycles 21 and 30 at ss without noise, with lock
asserted at cycle 34 for both start signs (hand run of 2026-12-24).
