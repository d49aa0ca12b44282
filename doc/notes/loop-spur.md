# Reference spur from the model's steady state

The reference spur is measured by the loop bench in a third run beside the settling run and the
transistor run. Every block is on transistors and the RTL loop core runs in Icarus. Since the loop
filter's set point moved to a code edge and FINE is dithered (the design review, R18 and R28), the
loop no longer sits on a carry in a fixed cycle, so the run starts from the steady state that the
model gives at the corner instead of being forced onto the worst carry.

## The spur run

The bench first runs the noiseless model (model/loop.py) on the DCO bench's fine table about the lock
code, at the corner's t_inv, TDC offset and G, for 16 fractions of the way across the code below the
lock code, 4096 REF cycles each after 1024 to settle, and keeps the fraction with the largest idle
tone. The steady state is the last cycle of that record whose FINE is the code nearest the lock point,
with its FB phase. The probe run then measures the deck's DCO at that code over one FB period, and REF
is set so that N f_REF sits at the chosen fraction on the deck's own DCO. When that code is the
transistor run's FINE (at tt and ss in the runs so far) the two runs would probe the same deck, so the
spur run takes the transistor run's probe and counts none of its CPU. The run starts with FINE
preset to that code and the first REF sample placed at the model's FB phase, with the tracking gains
from the start, as once locked. The integrator starts from zero, as after any LOAD of the RTL. The
first 2 REF cycles settle and the next 8 are measured on CLKOUT at the far end of the spine.

The spur comes from the rising edges of those 8 cycles, with a straight line and the tones at
k f_REF / 8 (k = 1 to 8) fitted together, so the record resolves tones at multiples of 31.25 MHz and
`spur_dbc` is the worst of them. The model's own record gives the slower tones, printed beside it as
`spur_model_tone_dbc`, and the model of the same 10 cycles is printed under the run's FINE and TDC
errors.

| Figure | Meaning |
|---|---|
| `spur_dbc`, `spur_offset_mhz` | worst tone of the 8 measured cycles, and its offset |
| `spur_resolution_mhz` | f_REF / 8, the record's frequency resolution |
| `spur_model_tone_dbc`, `spur_model_tone_mhz` | worst idle tone of the noiseless model over the FINE fraction |
| `spur_fine_fraction` | the fraction at which the run sits |
| `spur_ref_mhz` | REF of the spur run |
| `spur_count_errors`, `spur_split_errors` | FB periods miscounted from the RST release |

## Results of this revision

A hand run of `benches/loop.py` at ss on 2026-12-24 (schematic, `SIGNOFF_CORNER=ss`) chose fraction
0.875 across 266 → 267 and started at FINE 267 with the FB edge 0.77 ps ahead of the set point. FINE
ran 267 267 268 267 267 266 267 267 267 267 and the model from the same start 267 267 268 267 267
266 267 266 266 267. The tones were −40.8 dBc at 31.24 MHz, −49.1 dBc at 62.5 MHz and below −54 dBc
above, so `spur_dbc` is −40.75 dBc against the specification's −35 dBc. The model's slower tones
reached −41.3 dBc at 30.4 MHz. The spur run took 1214 CPU seconds. The hand run at ff of the same day
chose fraction 0.938 across 254 → 255, ran FINE 255 255 255 254 255 254 255 254 254 255 and gave
−48.59 dBc at 31.25 MHz, with the model's slower tones at −43.0 dBc (15.3 MHz). At tt it chose 0.562 across 208 → 209, ran
FINE 209 209 209 208 209 208 209 208 208 208 and gave −46.87 dBc at 31.25 MHz, the model's slower
tones −46.5 dBc at 31.5 MHz.

A later hand run at ff on the same day (`SIGNOFF_CORNER=ff benches/loop.py`, schematic), with the DCO
bench's table up to 0.3 MHz a code away from the one above and the loop decks on KLU with the merged
netlist, chose fraction 0.562 across 254 → 255 and REF 250.0268 MHz, ran FINE 255 255 255 254 255 254
255 254 254 254 as the model did, and gave −48.30 dBc at 31.25 MHz, the model's slower tones −45.2 dBc
at 31.23 MHz. The spur run with its probe took 1120 CPU seconds against 1606 in the sign-off run of
the earlier revision at ff.

A hand run of `make spur-dead-zone CORNER=ss` on 2026-12-24 ran the same bench on a copy whose filter
has the dead zone of the design review, R18 (the mid-code set point and FINE rounded half up,
tests/cases/rtl_dead_zone.patch). Its spur run started from the same steady state and gave FINE 267
267 268 268 267 267 267 267 267 267, and `spur_dbc` was −40.38 dBc at 31.24 MHz, inside the
specification's −35 dBc. So the transistor spur figure does not see the dead zone. The model puts the
dead zone's cycle at 7.8 to 11.7 MHz (doc/model.md), below the record's 31.25 MHz resolution, and the
copy's filter moved FINE by one code only once in the 10 cycles. The model's `idle_tone` row is what
catches the case (tests/cases/model_dead_zone.patch, −23.1 to −26.6 dBc without noise). A transistor
record of 32 REF cycles or more would resolve the cycle, at about 70 CPU minutes a corner at ss, and
stands on the pending list as `spur_dead_zone_case`.

## The first spur run, on the worst carry

The sections below record the earlier form of the run, which forced FINE onto the worst carry with
REF half-way across it and read 4 REF cycles.

### The carry run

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

### Results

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

### Spur run locked beside the carry

In the first run FINE went from 255 to 257 within three cycles and stayed there, so the loop never
dithered across the carry, and no spur figure was printed.

#### Cause

The DCO in the loop deck ran about 1.5 MHz above the DCO bench at FINE 255 (4.9299 GHz, from the
run's CLKOUT edges over a REF cycle, against 4.92833 GHz). That is about one code, so with REF set from
the DCO bench alone the loop settled between 256 and 257. The same record shows the floating plates
of that DAC. In the first REF cycle at 256 the DCO ran at 4.936 GHz, 6 MHz above the cycle before it,
and only then fell to 4.925 GHz.

#### Fix

The spur run's probe measures the DCO in the deck at FINE c, and REF moves by its offset from the DCO
bench (+0.50 MHz in the second run). The floating plates are gone from the redesigned DAC, whose
cycles at 159 and 160 ran at 5.0947 to 5.0949 GHz and 5.0932 to 5.0934 GHz in the second run.

### Limits of the measurement

The record holds 4 REF cycles, so tones below f_REF / 4 are not resolved. Where the phase lies on the
set point's code at the start, the drift of about 0.6 ps a cycle at a 1.5 MHz carry takes several
cycles to reach the next code, which is why the first sample is placed near the code's edge. In the
second run the first crossing came in the fourth cycle.

The tt and ss figures above were made with the FDCC before its DAC redesign. The first hand run with
the rebuilt FDCC, at ff, lost its spur figure to a first FB period one cycle short
(doc/notes/loop-fdcc-start.md).

### Spur figure 4 to 6 dB higher after the fine DAC resizing

After the DCO's fine cells were resized (plate wiring in proportion to each cell's codes), the
sign-off run of 4f09259 read the spur at −38.79, −39.66 and −42.29 dBc at tt, ss and ff, against
−44.98, −43.42 and −48.30 dBc in the run of 952127d. The limit is −35 dBc, so the least margin fell
from 8.4 to 3.8 dB. The model's tone at the worst FINE fraction barely moved (−43.16 to −43.32 dBc at
tt, from the same runs).

#### Cause

The new table moved each corner's worst fraction and lock code (tt 208/209 to 210/211, ss 266/267
to 268/269, ff 254/255 to 257/258), so each run started from a different steady state. The record is
8 REF cycles, and its lowest bin, 31.25 MHz, holds any pattern that does not repeat within the
record. In the tt run the transistor TDC read −1 where the model read +1 in the second cycle (the FB
edge started 0.14 ps from the set point) and the loop visited FINE 209 once, outside the model's
210/211 dither. At ff the run held 257 for four cycles before it dithered. Both raise the 31.25 MHz
bin, which was the worst tone at every corner in both runs.

#### What stands

The figure is the worst bin of one deterministic 8-cycle record, so a change of start state can move
it by about 6 dB. The model's tone, which averages over the FINE fraction, is the steadier measure.
A longer transistor record would resolve both (the pending row `spur_dead_zone_case` gives about
70 CPU minutes a corner at ss for 32 REF cycles), and it is not built. No circuit was changed for it.
