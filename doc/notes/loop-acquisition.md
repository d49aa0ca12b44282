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

The loop filter now runs an acquisition gear until the lock detector declares lock, in the logic
(pll_logic) and in the loop core of the closed-loop decks alike: α and β are shifted left by the
shifts in register 3, by default 1 and 4, which turns the tracking pair 37, 12 into 74, 192. Once lock
asserts the tracking pair takes over, and the bandwidth and peaking rows are judged with it. A first
trial with the fixed pair 88, 112 throughout also locked (table below), but it left the loop at about
32 MHz of bandwidth with 2.3 dB of peaking for good. The shifts were chosen on the all-behavioural loop
in Icarus (the RTL core with the behavioural oscillator, divider and TDC), over G from 0.8 to 1.25
times its value at each corner and starts of 15 codes with FINE 17 codes off, both signs: shifts of 1
and 4 locked every case by cycle 33, and 1 and 3 by cycle 39, while no shift locked none.

| Run (schematic, N = 20) | α, β until lock | then | locked | lock_cycle | Lock asserted | Last error (codes) |
|---|---|---|---|---|---|---|
| hand run of the loop bench at tt, `--alpha 37 --beta 12`, first bench | 37, 12 | 37, 12 | 0 | none | never | -13 |
| hand run of the loop bench at tt, first bench | 88, 112 | 88, 112 | 1 | 21 | 32 | 0 |
| hand run of the loop bench at tt, logic's gear | 74, 192 | 37, 12 | 1 | 16 | 30 | 0 |
| hand run of the loop bench at ss, logic's gear | 74, 192 | 37, 12 | 1 | 16 | 30 | 0 |
| hand run of the loop bench at ff, logic's gear | 74, 192 | 37, 12 | 1 | 16 | 30 | -1 |
| hand run of the loop bench at tt, logic's gains with `--alpha-shift 0 --beta-shift 0`, 2026-12-22 | 37, 12 | 37, 12 | 0 | none | never | -13 |

The first row started 16 codes off the set point with FINE 16.6 codes from the lock code. With the
tracking pair alone the error peaked at -18 codes and was still -13 at cycle 40, so lock never
asserted. The last row repeats that case on the present bench, with the same start (16 codes, FINE
17.2 codes from the lock code): the error fell to -19 codes by cycle 18 and was -13 at cycle 40,
lock never asserted and `locked` was 0, while the rest of the bench (counts, first period,
correction sign) passed. It is kept as the case that must fail the lock figure.

Why the tracking pair is slow to acquire: after the frequency error has been taken out, the phase
error left behind decays through the integral path alone, at about β/α of the error a REF cycle,
(12/4096)/(37/256) = 0.020, a time constant of some 50 cycles. The last run's tail, -18 to -13 codes
over cycles 14 to 40, is 0.013 a cycle. The gear raises β/α to 0.16 until lock, which is why the
runs with it settle by cycle 16.
