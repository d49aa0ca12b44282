# Loop did not acquire from a start off lock

Once the settling run started away from lock, about 15 TDC codes off the set point with FINE preset 17
codes from the lock code, the loop with the coefficients used so far (alpha 37, beta 12) no longer
locked within the 40 REF cycles.

## Cause

The integral path is too slow for the start. To remove a FINE error of ΔF codes the integrator must
collect a sum of TDC errors of ΔF · 4096 / (G · beta) code-cycles, because each REF cycle adds error
· G · beta / 4096 FINE codes. At tt (G = 5.55) a 17-code error needs about 1050 code-cycles at beta
12, so even an error held at the TDC's full scale of 24 codes would take 44 cycles. Until the
integrator has caught up, the proportional path holds the phase error near 17 / (G · alpha / 256),
about 21 codes at alpha 37 (the run below peaked at -18). The closed-loop response H = L / (1 + L)
of the normalised loop, with L(z) = (alpha/256 + (beta/4096) z^-1 / (1 - z^-1)) z^-2 / (1 - z^-1)
for the RTL's PI filter and its one REF cycle of latency, puts this pair at about 8.5 MHz of
bandwidth, close to the specification's 8 MHz.

## Fix

The closed-loop runs load an acquisition pair, alpha 88 and beta 112. The same sum then drops to
about 110 code-cycles, and the same response gives about 32 MHz of bandwidth with 2.3 dB of peaking.
The tracking pair stays the one the bandwidth and peaking rows are judged with, so the logic must
load the acquisition pair for TRACK and switch to the tracking pair once lock asserts. The RTL has no
such switch yet.

| Run (schematic, tt, N = 20) | alpha, beta | locked | lock_cycle | Lock asserted | Last error (codes) |
|---|---|---|---|---|---|
| hand run of the loop bench, `--alpha 37 --beta 12` | 37, 12 | 0 | none | never | -13 |
| hand run of the loop bench, defaults | 88, 112 | 1 | 21 | 32 | 0 |

Both runs started 16 codes off the set point with FINE 16.6 codes from the lock code. With the
tracking pair the error peaked at -18 codes and was still -13 at cycle 40, so lock never asserted.
The first row is kept as the case that must fail the lock figure.
