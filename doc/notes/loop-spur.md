# Reference spur at the fine DAC's worst carry

The reference spur is measured by the loop bench in a third run beside the settling run and the
transistor run. Every block is on transistors, as in the transistor run, and the RTL loop core runs in
Icarus. The run sits in lock on the fine DAC's worst carry, because a loop that dithers FINE across a
large single-code step puts the most phase modulation on the output.

## The spur run

Before the run the loop bench asks the DCO bench, at its own corner and at the band the loop uses, for
the carry c in FINE 128 to 383 whose step c → c + 1 is largest, and for the frequencies at c and c + 1.
REF is then set so that N f_REF sits half-way between the two codes, and the FDCC is trimmed again at
that frequency, as the divider calibration would do. The TDC gain normalisation follows the new DCO and
REF periods. At tt the worst carry lies about 90 MHz above 5 GHz, so REF moves by about 2 % (table
below).

The DCO in the loop deck does not run at exactly the DCO bench's frequency, because its loads and FINE
drivers differ. The probe run that finds the DCO's edges before the run is therefore made at FINE c,
its frequency is the mean over one whole FB period (N DCO cycles) from 1 ns, once the probe's divider
runs, and REF moves by the difference between the probe's frequency and the DCO bench's. (Until
revision 7731129 the probe ran 24 DCO cycles longer and a line was fitted to its edges after the RST
release; the note on CI time gives the run that compared them.)

The run starts on the set point with FINE at c and no phase step. At c the DCO runs above N f_REF, so
the phase drifts up through the TDC's codes, and the first REF sample is placed 0.85 of a code into the
set point's code so that the drift reaches the next code within a few cycles. The loop then moves FINE
to c + 1 and back. The lock detector needs 16 cycles to assert, so the run uses the tracking gains
(α 37, β 12) from its start, as the loop does once locked. The first 2 REF cycles settle and the next 4
are measured on CLKOUT at the far end of the spine (node `spine_far`).

The spur comes from the rising edges of those 4 cycles. We fit a straight line (mean period and phase)
together with sine and cosine terms at k f_REF / 4 for k = 1 to 4, which are the REF frequency, its
subharmonics f_REF / 2 and f_REF / 4 and the tone at 3 f_REF / 4. The record holds a whole number of
periods of each, so they are independent of each other, and the joint fit keeps the line from taking
up part of the slow tones. A tone of peak phase deviation β (radians of the DCO clock) is reported as
20 log10(β / 2) dBc, and `spur_dbc` is the worst of them. For example a peak deviation of 0.02 rad at
f_REF / 4 gives −40 dBc. The figure is printed only when FINE sits on c and c + 1 (both, and nothing
else) over the 4 measured cycles, because otherwise it is not the carry's spur.

| Figure | Meaning |
|---|---|
| `spur_dbc` | worst tone at REF, its subharmonics and 3 f_REF / 4 (dBc) |
| `spur_offset_mhz` | offset of that tone from the carrier (MHz) |
| `spur_carry_code`, `spur_carry_step_mhz` | the carry c and its step f(c + 1) − f(c), from the DCO bench |
| `spur_ref_mhz` | REF of the spur run |
| `spur_count_errors`, `spur_split_errors` | FB periods miscounted from the RST release |
| `spur_cpu_s`, `spur_trim_cpu_s` | CPU of the run with its probe, and of the FDCC trim at the carry |

## Results

Every run is a hand run of `benches/loop.py --modulus 20 --split 10 10` on 2026-12-22 on the schematic
(cw = 0.15 fF), made with `SIGNOFF_CORNER` set to the corner and a run folder of its own. The first
ran, at tt, the fine DAC of revision f43bee6 (binary, floating plates) with the carry search of the
loop bench's first version, a run a code at every carry into a multiple of 16. The second (tt) and
third (ss) ran the redesigned fine DAC, in the version of the DCO netlist current at the start of the
second run, with the DCO bench's own `fine_table` and `worst_carry`, and the present spur run with the
probe's correction.

| Run | Carry, step (MHz) | REF (MHz) | FINE over the 6 cycles | `spur_dbc` at offset | CPU of the spur run and trim |
|---|---|---|---|---|---|
| first, tt (binary DAC) | 255 → 256, −3.043 | 246.340 | 255 255 256 257 257 257 | none, FINE left the carry | 610 s, 180 s |
| second, tt (redesigned DAC) | 159 → 160, −1.520 | 254.698 | 159 159 159 160 160 160 | −42.04 dBc at 63.675 MHz | 666 s, 161 s |
| third, ss (redesigned DAC) | 159 → 160, −1.586 | 254.035 | 159 159 160 160 160 160 | −37.49 dBc at 63.509 MHz | 572 s, 158 s |

In the second run the other tones were −70.1 dBc at 127.3 MHz, −61.6 dBc at 191.0 MHz and −76.0 dBc at
254.7 MHz, and in the third −47.8, −52.1 and −52.4 dBc. Every FB period counted 10 + 10 cycles in
both. The loop crossed the carry once in the measured cycles (two cycles on each code at tt, one and
three at ss), so the tone at f_REF / 4 dominates. By a hand estimate, a dither of one cycle on each
code would put about 6 dB less on a tone at f_REF / 2, so the figure is the larger case. The
specification's spur limit is −35 dBc, which the ss run meets by 2.5 dB. The run is noiseless, so the
tones are deterministic.

The whole bench took 53.7 CPU minutes and 31 minutes of wall time in the second run, of which the DCO
table and carry search took 551 s and the spur run with its trim 827 s. The third took 48.5 CPU
minutes and 28 minutes of wall time. In both the settling run locked (lock from cycle 16, asserted at
cycle 30, last error 0 codes), the transistor run counted every FB period right and corrected the step
the right way, and the power was 5.190 mW at tt and 4.628 mW at ss.

## Spur run locked beside the carry

In the first run FINE went from 255 to 257 within three cycles and stayed there, so the loop never
dithered across the carry, and no spur figure was printed.

### Cause

The DCO in the loop deck ran about 1.5 MHz above the DCO bench at FINE 255 (4.9299 GHz, from the
run's CLKOUT edges over a REF cycle, against 4.92833 GHz). That is about one code, so with REF set from
the DCO bench alone the loop settled between 256 and 257. The same record shows the floating plates
of that DAC. In the first REF cycle at 256 the DCO ran at 4.936 GHz, 6 MHz above the cycle before it,
and only then fell to 4.925 GHz.

### Fix

The spur run's probe measures the DCO in the deck at FINE c, and REF moves by its offset from the DCO
bench (+0.50 MHz in the second run). The floating plates are gone from the redesigned DAC, whose
cycles at 159 and 160 ran at 5.0947 to 5.0949 GHz and 5.0932 to 5.0934 GHz in the second run.

## Limits of the measurement

The record holds 4 REF cycles, so tones below f_REF / 4 are not resolved. Where the phase lies on the
set point's code at the start, the drift of about 0.6 ps a cycle at a 1.5 MHz carry takes several
cycles to reach the next code, which is why the first sample is placed near the code's edge. In the
second run the first crossing came in the fourth cycle.

The tt and ss figures above were made with the FDCC before its DAC redesign. The first hand run with
the rebuilt FDCC, at ff, lost its spur figure to a first FB period one cycle short
(doc/notes/loop-fdcc-start.md).
