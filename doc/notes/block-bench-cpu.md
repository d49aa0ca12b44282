# CPU of the DCO, TDC, FDCC and prescaler benches

The block benches spent most of their CPU on transistor decks that ran again and again with one code
changed, and on parallel FinFET copies that a run without mismatch can carry as one device. Every
figure below is from the schematic, in hand runs at tt on 2026-12-24 with four other benches sharing
the machine, so CPU seconds are inflated and runs are compared by time steps and Newton iterations
(`rusage totiter`) as well. The runs of the old revision are those of the sign-off of 50a708c.

## DCO fine tables

A fine table is now read with the codes stepped in place. One transient holds a share of the codes
in order, each for its own window, and the bits that change are driven by a PWL through a kit INVx1
(bits that step alike share one inverter, bits that hold stay on the tie cells). A window is sized
for 19 cycles at 8 % under the guess. Its frequency is the straight-line fit to exactly 16 CKL periods
after the first two rising edges (four in the first window, which starts from rest, as before). A
window that holds too few edges is read again in a run of its own. The step stays at the table's
2.5 ps. Runs without mismatch carry merged copies, the seeded runs keep the copies as drawn.

### The settling after a step

The period that holds the code step is off, and the next one is not. With codes 127, 128, 143, 144,
200, 201, 255 and 256 stepped in place at band 16 (hand runs of `dco.readings` with two settling edges
more than now, in both orders), the first period after the step into 128 was 195.173 ps against 195.110
to 195.114 ps for the next ones, and the first after the step into 127 was 195.146 ps against 195.060
to 195.071 ps. From the second period on the periods follow the same pattern as a run of their own
from rest. Two edges are therefore dropped after every step, one more than needed. The unit test
`test_window_readings_drop_the_slow_cycles_after_a_step` holds the reading to a known answer with a
slow first cycle, and shows that counting from the step pulls it down.

### Resolution of a reading

A 2.5 ps step against a period of about 200 ps samples every edge at a phase that walks along the step
grid, so the periods beat with a cycle of 2 to 50 periods and an amplitude of about 0.03 ps. A 16 to
19 period fit then lands up to about 0.15 MHz from the frequency of a long run, and a single step
(the difference of two readings) up to about 0.3 MHz. Separate runs all start at the same phase, so
their errors are fixed but no smaller. Codes read three ways at band 16, tt (MHz, the long runs are
hand runs of `dco.frequency` over 150 periods after 4):

| Run, FINE | 150 periods, own run | old bench, own run | stepped in place |
|---|---|---|---|
| nominal, 127 | 5126.546 | 5126.593 | 5126.609 |
| nominal, 128 | 5125.022 | 5125.129 | 5124.948 |
| nominal, 335 | 4821.918 | 4821.827 | 4822.047 |
| nominal, 336 | 4820.765 | 4820.810 | 4820.773 |
| nominal, 383 | 4760.005 | 4760.110 | 4760.144 |
| nominal, 384 | 4758.810 | 4758.719 | 4758.937 |
| seed11, 127 | 5198.765 | 5198.768 | 5198.616 |
| seed11, 128 | 5197.189 | 5197.336 | 5197.340 |
| seed11, 383 | 4817.965 | 4817.839 | 4818.044 |
| seed11, 384 | 4816.741 | 4816.828 | 4816.733 |

| Step (MHz) | long runs | old bench | stepped in place |
|---|---|---|---|
| nominal, 127 | 1.524 | 1.465 | 1.662 |
| nominal, 335 | 1.154 | 1.016 | 1.274 |
| nominal, 383 | 1.195 | 1.392 | 1.206 |
| seed11, 127 | 1.576 | 1.432 | 1.277 |
| seed11, 383 | 1.224 | 1.011 | 1.311 |

Neither way is the better one. Each misses the long runs by up to 0.3 MHz a step, so the old and the
new tables differ within the resolution that both share. Moving the old deck's enable by half a step
(1.25 ps) moved its steps at 335 and 383 by 85 and 25 kHz. A finer figure needs a longer reading or
edges interpolated along more than two points, which we have not tried. The limit on the largest
step (2 MHz) is about 0.3 MHz above the largest reading at tt.

### Whole bench at tt

| Figure | 50a708c (sign-off log) | now |
|---|---|---|
| f_low_ghz, f_high_ghz | 2.537, 7.567 | 2.537, 7.567 |
| overlap_pct, fine_range_pct | 68.28, 13.77 | 68.28, 13.77 |
| fine_step_mhz, power_mw | 1.491, 1.938 | 1.491, 1.938 |
| 5 GHz preset | band 16, FINE 209, 4.9989 GHz | the same |
| fine_step_max_mhz | 1.665 (nominal, 159) | 1.713 (seed11, 159) |
| fine_step_min_mhz | 1.011 (seed11, 383) | 1.122 (seed29, 335) |
| fine_reversals, worst_carry_code | 0, 159 | 0, 159 |
| cpu_s | 1317 | 921.5 |

Every tuning-curve line printed the same. The run was `SIGNOFF_CORNER=tt python3 benches/dco.py`.
The 60 single steps moved by up to 0.3 MHz, within the resolution above.

### Cost

| Runs at tt | 50a708c | now |
|---|---|---|
| Tuning curves and preset (68 runs, merged now) | 74,720 steps | 74,720 steps |
| One fine table, 40 codes | 40 runs, 79,840 steps, 281,237 iterations | 2 runs, 66,824 steps, 239,525 iterations |

On the single table deck at band 16, FINE 128 (1996 steps, 7060 iterations in each case) merged
copies took 5.7 s against 7.1 s. Merging moved the tuning curves by at most 4e-8 of f. KLU saved 2 %
on a seeded stepped deck (24.0 and 24.2 s against 24.6 and 24.6 s, 6862 steps and 25,168 iterations
each, two runs of each), so the DCO decks keep the default solver.

The start and the settling of a run were only about four cycles of the twenty-odd that a table code
runs, so stepping in place saves about 16 % of the table steps, not the two thirds that one run a
code first suggested. The tuning curves stay one run a point, since each band there takes its own
step (80 steps a cycle of the guess above 5 GHz) and a stepped run would give every band of a run
the finest one.

## FDCC

Every FDCC deck of the bench now runs with merged copies (274 of its 541 FinFET lines are copies),
and the clocked decks with KLU. On a 30-cycle trim deck at 5 GHz (codes 3024 and 2864, 9193 steps)
the CPU went from 123.8 s to 78.5 s merged and 71.9 s merged with KLU, with the same time points,
26,601, 26,599 and 26,597 iterations, and every waveform within 65 µV (the ramp) and 1 µA (the supply
current). The trip deck (40,521 steps) took 2.1 s merged against 5.0 s, with both trips the same to
1 µV.

The power was read in a run of its own that repeated the check run's reset and codes with the step
counter off. The check run now goes on for 100 more cycles with the counter switched off through a kit
inverter after its 162 counted cycles, and the power is read over three whole FB periods from the second
period that starts after that (two where three do not fit), as the old run read periods two to four
after the reset. A counter that is off sits in reset and its count latches hold, so the counts read at
the end are still the last counted phase's. The check and power runs took 38,994 steps and 118,356
iterations at tt, and the longer check run takes 35,177 steps and 109,060 iterations.

Both hand runs at tt (`SIGNOFF_CORNER=tt python3 benches/fdcc.py`, the first with the power run of its
own, the second continued) printed the same figures: codes 3472 and 3120, window −4.72 to 6.36 %, no
count errors, a first period of 20 cycles, counts 10 and 10, a saturated count of 15, trips of 440.9 and
263.0 mV and 194.6 µW. The sign-off run of 50a708c printed the same figures in 883.5 CPU seconds,
against 401.5 and 408.4 for the two hand runs. A third hand run, with the trip deck merged too, printed
the same in 363.1 CPU seconds. Its read run's waveforms matched ours within 0.26 mV with
the same 12,105 steps.

## Prescaler

The DCO runs carry merged copies, and every prescaler deck runs with KLU. The low end's run was sized
for band 0 at 1.8 GHz at every corner and stepped at 2 ps. It is now sized for the corner's own floor
(2.3, 1.8 and 2.2 GHz at tt, ss and ff, under the 2.5, 1.9 and 3.1 GHz that band 0 gives, and under
the 2.24 GHz of ff at 125 C and 0.665 V), and steps at the DCO bench's 2.5 ps. At tt the old low-end
deck (hand run of the bench of 50a708c) took 25,177 steps, 81,713 iterations and 113.3 s, and read
2.537285 GHz with no miscount at either ratio. The new one took 15,799 steps, 52,479 iterations and
57.9 s, and read 2.537162 GHz with no miscount. KLU on the top-end deck took 58.3 s against 60.3 s,
with 13,358 steps and the same counts and frequency, and on the power deck 4.8 s against 5.0 s for
9.2819 µW either way.

The whole bench at tt (`SIGNOFF_CORNER=tt python3 benches/prescaler.py`) printed no miscounts and no
idle toggles, the DCO at 2.537 and 7.569 GHz, f_max 34.06 GHz (350 % margin) and 9.282 µW, in 161.3 CPU
seconds. The sign-off run of 50a708c printed the same figures in 295.4 CPU seconds, 164.2 of them in
the low-end run. The f_max search runs (six, about 6000 steps each) are now a fifth of the bench.

## TDC

No FinFET of the TDC has a parallel copy, so merging gains nothing there. KLU ran the nominal transfer
sweep in 368.5 s against 383.5 s (46,299 steps, 134,889 and 134,881 iterations) and gave the same
t_inv, offset, DNL and bubbles to nine digits, so the TDC decks run with KLU.

The whole bench at tt (`SIGNOFF_CORNER=tt python3 benches/tdc.py`) took 904.3 CPU seconds. Its runs
by steps: the nominal sweep 46,299, each seed's sweep 23,510 (at 2 ps), each transit 2227, the two
window runs 1421 each, and 60 small .noise decks. The sweep is 28 REF periods at the 1 ps cap with the
chain switching through most of each period, so the TDC bench keeps most of its cost. It printed
t_inv 7.008 ps, offset −467.41 ps, span 336.4 ps, DNL 0.057 LSB, no bubbles, stage delays from 6.024
to 9.433 ps over the runs, and window jitter of 1.455 ps white and 0.01724 ps flicker with 0.4909
ps/mV of supply. The sign-off run of 50a708c printed every one of these figures the same, in 1076.6
CPU seconds with the same steps.

## Output buffer

The output buffer bench takes about 10 CPU s a corner. KLU did not help its runt deck (6.0 s against
5.8 s, 8834 steps), and it has no parallel copies, so it is unchanged.

## What is left

The three TDC window runs (the corner's supply and ±10 mV) differ by one level and could share one
transient with the supply stepped in place. The DCO table windows are sized from one guess for every
code, 8 % slack, and a guess along the measured slope would take about 5 % off the table steps. The
fine-step figures carry about 0.3 MHz of the step grid, and a reading that interpolates edges along
more points would tighten them at no cost in steps. None of these has been run.
