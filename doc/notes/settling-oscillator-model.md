# Behavioural oscillator of the settling run

## Settling run stopped at FB edges

With the TDC swapped to transistors, the settling run stopped with "timestep too small" at a random FB
edge (35 ns into one run, 61 ns into another, 29 ns with gear integration).

### Cause

The behavioural DCO and divider were B-sources: a phase integrator fed by a FINE-dependent current and
an FB output shaped by a steep tanh of the phase. The FINE code was formed with step functions of the
bit voltages, so the integrator's current jumped while a bit crossed mid-supply, and ngspice could not
resolve the steep FB edge against the transistor TDC at some of those points. Smoothing the steps moved
the failure but did not remove it.

### Fix

The behavioural DCO and divider moved into the cosimulation (benches/behavioural/dco_divider_model.sv).
It takes FINE from the loop core directly, works out each DCO period from the fitted frequency, and
drives FB through a DAC bridge and two kit inverters into the TDC, so the analog solver sees only
ordinary kit-cell edges. The settling run then completed its 40 cycles at tt.

## Oscillator straight in FINE across the carries

The behavioural DCO of the settling run was a straight line in FINE through the DCO bench's preset
code, with the 32-code K_dco as its slope. The fine DAC's single steps are far from even, so the line
missed the carries the settling run crosses. At tt on band 16 the steps from code 184 to 232 run from
1.29 to 1.72 MHz between carries, but 2.66 MHz at the carry into code 192, 2.33 MHz into 224 and
2.11 MHz into 208, next to the lock code of 207.8 (first row of the table below).

### Fix

The loop bench now measures the DCO at every code from the lock code minus 24 to plus 24, at the band
it uses, before the settling run, and the behavioural DCO takes its frequency from that table code by
code. The table is written as `fine_table.txt` (a code and its frequency in Hz a line) into each run
folder of the cosimulation, and the model reads it at time zero. Beyond the table's ends the model
goes on from the nearer end with K_dco. The acquisition carries FINE beyond the table in the second
to fourth cycles at tt (up to 38 codes above the lock code with the binary DAC and 43 with the
redesigned one), so there the model is still a straight line. A missing table, a gap between codes or an unreadable line stops the model, so the run
logs no cycles and the bench fails. The lock code and the time of the first FB edge used to place the
settling run's first REF sample come from the same table.

| Run (tt, band 16, schematic) | Code span | Frequencies (GHz) | Single steps (MHz) | Lock code from the table |
|---|---|---|---|---|
| binary fine DAC of revision f43bee6 | 184 to 232 | 5.03842 to 4.96258 | 1.29 to 2.66 | 207.79 |
| redesigned fine DAC | 201 to 249 | 5.03395 to 4.96798 | 1.16 to 1.50 | 225.36 |

Both rows come from the loop bench's own DCO runs in hand runs of `benches/loop.py --modulus 20
--split 10 10` at tt on 2026-12-22. The settling run locked in both, with lock from cycle 16,
asserted at cycle 30 and a last error of 0 codes, as with the straight line before.

The table comes from the DCO bench's `fine_table`, one DCO bench run a code, and costs about 49 runs
at the start of the loop bench, which run beside the DCO bench's carry search for the spur run.
