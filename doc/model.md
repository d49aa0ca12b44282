# Loop model

model/loop.py is the PLL's loop in the phase domain, one step a REF cycle. Its state is the time of the
FB rising edge against the REF edge it belongs to. The DCO is a table of measured frequencies by FINE
code, the TDC is a quantiser with the TDC bench's stage delay and offset, and the loop filter and lock
detector are copies of the RTL's arithmetic, bit for bit. Noise enters as the DCO's phase noise, the
jitter of the TDC's sampling window and the FDCC's retiming jitter. Everything is numpy and plain
Python, and a record of 4096 REF cycles takes about 20 ms of CPU.

## The loop, cycle by cycle

REF edge k comes at k T_ref plus any modulation the caller puts on REF. FINE changes a core delay
(65 ps) after each REF edge, and the DCO runs at the table's frequency for the code in force. The model
integrates the DCO phase over each stretch between code changes, so an FB period that straddles a
change runs partly on the old code and partly on the new one. The FB edge sits at the set point
about 300 ps after REF (292 ps at tt, 388 ps at ss, 224 ps at ff), so 4 to 8 % of every FB period
already runs on the code set at the REF edge inside it.

The TDC follows the logic bench's convention: bit j is the level of FB at t_ref − offset − (j + 1) t_inv,
with the offset negative. The ones count is therefore

    x = (t_ref − offset − t_fb) / t_inv,    p = clamp(ceil(x) − 1, 0, 48)

An FB edge earlier than the set point gives more ones, a positive error and a higher FINE, which slows
the DCO. The set point is the edge between codes 24 and 25 (x = 25), so the filter sees the half-code
error e = 2p − 49. For example, at tt an FB edge 3.5 ps early gives x = 25.5, p = 25 and e = +1.

At every REF rise the filter takes the count of the previous sample, e, and the error before it, e_reg:

    d = 0 if the last update clipped high with e_reg > 0 or low with e_reg < 0, else e_reg · KI
    S = (e · KP << 4) + A + d,   FINE = clamp(S >> 21, 0, 511)
    I = I + d,   A = I + (base << 21) + (u << 13),   u the low byte of the LFSR after 8 more steps

The LFSR is x^16 + x^14 + x^13 + x^11 + 1 in Fibonacci form from 0xACE1, so u is a uniform dither of
the whole P + I sum in steps of 1/256 of a FINE code, and the floor then rounds without a dead zone.
KP = G α and KI = G β are registers, so a change of gear reaches the sum one REF cycle late. Before
lock α and β are shifted up by the acquisition gear (×2 and ×16, held at 255). FINE at REF k + 1
holds the proportional term of sample k and the integral of the samples up to k − 1, as the RTL has
it. A load leaves A at base << 21, so the first update after it is not dithered. `filter_update`
holds this arithmetic and nothing else.

The lock detector is that of the RTL: lock after LOCK_COUNT samples in a row within 4 codes of the
code edge (|2p − 49| ≤ 9, codes 20 to 29), and loss on four saturated samples, a jump of the integer
error p − 24 by more than half a DCO period between samples, or FINE outside 32 to 479 before the edge.

## Noise sources

| Key | Meaning | How it enters |
|---|---|---|
| dco_pn_1mhz_dbc | DCO phase noise at 1 MHz, dBc/Hz, falling 20 dB a decade | white FM, a phase step of variance L(1 MHz) (1 MHz)² T_ref cycles² every REF cycle |
| dco_flicker_corner_hz | corner below which the DCO falls 30 dB a decade | flicker FM added to the white FM |
| window_white_ps | white jitter of the TDC window a sample, ps rms | moves every sample instant |
| window_flicker_ps | flicker of the window, ps rms of a 1/f spectrum over 10 kHz to 100 MHz | as above |
| supply_ps_per_mv, supply_noise_mv | window sensitivity to supply and a supply noise (mV rms, white) | their product, as white window jitter |
| fdcc_jitter_ps | FB edge jitter from the FDCC's retiming, ps rms | moves each FB edge on its own |

The sequences are drawn by shaping Gaussian noise in the frequency domain, from a fixed seed. The
model bench runs the loop with device noise alone (supply_noise_mv = 0), and the supply allowance
enters only the jitter budget, where the DCO and the TDC window share it (see The model bench).

## Functions

| Function | Returns |
|---|---|
| `plant_from(dict)` | a `Plant`, or a `ModelError` naming the figure that is missing, not finite or of the wrong sign |
| `simulate(plant, cycles, start_phase_s, start_fine, noise, seed, modulation, gear, lock_count)` | arrays a cycle: `p`, `e`, `fine`, `phase_s`, `lock`, and `lock_cycle` |
| `tone(phase_s, f_ref, f_out)` | `tone_dbc` and `tone_mhz` of the largest tone (−inf and None without one), `floor_dbc`, and `line_dbc` and `line_mhz` of the largest line |
| `idle_tone(plant, cycles=65536, noise)` | `tone_dbc` (the row's reading), `standing_dbc`, `floor_dbc`, `line_dbc`, `tone_mhz`, `excursion_ps`, `fraction`, and each fraction's `runs` |
| `closed_loop(plant, amplitude_codes=(1, 3), noise=True)` | lists, one entry an amplitude: `bw_mhz`, `peaking_db`, `gain_scale`, `effective_gain`, `response` |
| `settle(plant, start_phase_s, start_fine_offset)` | `lock_cycle`, `locked`, `asserted`, and the errors and FINE of the 40 cycles |
| `bench_start(plant, sign)` | the loop bench's start as (`start_phase_s`, `start_fine_offset`) |
| `scaled_for_bandwidth(plant, target_mhz)` | the plant with G scaled to give the target bandwidth |
| `step_response(plant, step_s)` | the half-code error over the transistor run's 10 cycles with REF stepped at cycle 3 |
| `drift(plant, hz_per_v, hz_per_k)` | `fine_min`, `fine_max`, `margin_codes`, `locked`, and each ramp's `cases` |
| `agree_pct(model_phase, transistor_phase, step=None)` | agreement of two step responses, % |

Every figure is in SI units unless its name says otherwise. In `simulate`, entry k holds the sample at
REF k, FINE as set from it at REF k + 1, lock after that edge and `phase_s`, the FB edge minus the set
point behind REF k (positive when FB is late). `lock_cycle` counts from 1 and is the cycle on which
lock asserts, or None. `linear=True` swaps the TDC for its unquantised gain and the filter for real
arithmetic without dither or clamp, which gives a textbook loop to test against.

Note that benches/ has a `loop` module of its own, so a bench that needs both loads this one under
another name (with importlib, as tests/test_loop_model.py does).

## Figures

**Idle tone.** The lock point is put at 16 fractions of the way across the code below the lock code,
by shifting the whole table, and the loop runs 1024 REF cycles to settle and 65536 more that are kept.
The FB phase record, in radians of the output carrier, is windowed (Hann) and padded four times, so a
phase of peak β radians gives a line of 20 log10(β / 2) dBc (0.02 rad peak is −40 dBc). Lines from
0.2 MHz to f_ref / 2 are read. Slower wander is not a tone.

A line counts as a tone when it stands 15 dB over the median of its neighbours, 32 bins either side of
its own lobe. Its level is its power less the local noise, which for Gaussian noise is the median
divided by ln 2. Noise alone stands that high about once in 10⁹ bins, so a record of noise reads no
tone at any length. The floor of a record is the least level that would stand out, the worst over the
band. The reading is the larger of the worst tone and the worst floor over the fractions, so it bounds
every tone that the records could hide, and a record too short or too noisy to show a tone at the
limit reads above it. The excursion is the peak-to-peak FB edge over the kept record, the largest over
the fractions.

We chose the local median over reading the noise-off run alone, because the dither puts a floor of its
own into the noise-off record as well, and a fixed height over a local median gives a reading that
does not move with the record length once a tone stands out. The record length is what it costs: the
floor falls about 3 dB for each doubling, and 65536 cycles put it at −44 to −48 dBc with noise on
(the corner cases and the model bench's runs below), 9 to 13 dB under the limit, for about 7 s more
CPU a corner than the 4096-cycle records took. Before this, the figure was
the largest line of a 4096-cycle record, and with noise on that was the noise in one bin (about
−40 dBc, falling as the record grew).

A line at exactly f_ref / 2 and its mirror add, so it reads up to 6 dB high, never low.

**Bandwidth and peaking.** REF carries a sine of 1 or 3 TDC stages peak at 20 frequencies from 0.3 to
40 MHz, each moved to a whole number of periods in a record of at least 8192 cycles after 512 cycles
of settling, and 4 more frequencies are placed about the peak. |H| is the FB phase over the REF phase,
both correlated with the sine over the record. The bandwidth is the first −3 dB crossing, interpolated
in log f, and the peaking is the largest |H|. Noise is on unless asked otherwise, because near lock the
TDC's gain depends on the noise at its input (the design review, R29).

**Gain scale.** The z-domain model of the same loop, with the quantiser taken as linear, gives the
bandwidth as a function of the loop gain. The effective gain is the gain at which it matches the measured
bandwidth, and the gain scale is the factor on G (or on α and β together) that would bring the measured
bandwidth to the specification's 8 MHz. The same model sets G for settling runs at the ends of the
bandwidth row, 5.6 and 10.4 MHz (`scaled_for_bandwidth`, for the design review's R6).

**Settling.** `settle` runs the loop bench's settling start: the first sample 15 codes from the set point
half a stage into its code, FINE preset 17 codes from the lock code on the same side, the acquisition
gear, LOCK_COUNT 16 and 40 REF cycles. The first sample is taken but not used, as behind the loop
core's reset synchroniser, and the first update runs on the gain registers that reset leaves at zero,
so it holds the preset. `lock_cycle` is the bench's: the cycle from which the half-code error stays
within 5 (2.5 codes of the code edge). `locked` is the bench's decision: lock asserted by cycle 40 and
held, the last 8 errors within 5 half codes,
and every rise of lock preceded by 16 samples inside the lock detector's window.

**Drift.** After 512 cycles of lock, the frequency of every code moves by hz_per_v ΔV + hz_per_k ΔT along
a ramp of 20000 REF cycles to each pair of extremes (±35 mV, −40 and 125 °C from 25 °C), then holds
for 512 cycles. The margin is the distance of FINE from the lock detector's rail limits, 32 and 479.

**Agreement.** `agree_pct` is the rms difference of the model's and the transistors' responses to the
same phase step, over the REF cycles of the response from the first sample after the step, as a
percentage of the step:

    agree_pct = 100 · sqrt(mean((model − transistor)²)) / |step|

Both responses are sequences of the same length in the same unit (TDC codes or seconds). The step is
the transistor response's first sample unless it is given. Identical responses give 0, and a response
one cycle in four off by the whole step gives 50 %. The specification's row allows 20 %.

## Corner cases

tests/cases/loop_tt.toml, loop_ss.toml and loop_ff.toml hold the figures typed in from the schematic
block benches at each corner, N = 20. K_dco, the band and the lock code come from the DCO bench's
tuning curves in the plant files of the logic bench, and t_inv and the offset from the TDC bench.
The fine table is the tuning curve with the step at the lock code widened to 2 MHz, the largest the
design review allows (R14), so every figure below is taken on that step. It is not a measured table.
The noise figures and the drift sensitivities are stated round values until the noise bench and the
model bench measure them.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, lock code, K_dco (MHz a code), G | 16, 223.1, −1.561, 5.613 | 26, 224.5, −1.559, 7.582 | 10, 233.7, −1.535, 4.445 |
| t_inv, offset (ps) | 7.008, −467.4 | 9.459, −624.8 | 5.460, −360.9 |
| DCO at 1 MHz, flicker corner | −95 dBc/Hz, 200 kHz | the same | the same |
| Window white, flicker, supply | 2 ps, 1 ps, 1.5 ps/mV × 1 mV | the same | the same |
| FDCC retiming | 0.2 ps | the same | the same |
| Drift sensitivities | 5 GHz/V, −1 MHz/K | the same | the same |

## Results

Model figures on the corner cases, from `python3 model/loop.py tests/cases/loop_tt.toml
tests/cases/loop_ss.toml tests/cases/loop_ff.toml` at this revision, except the test bugs, which are the
copies patched as in tests/test_loop_model.py and run through `idle_tone` on the same cases.

| Figure (model) | tt | ss | ff |
|---|---|---|---|
| Idle tone reading, noise off / on (dBc) | −48.7 / −43.7 | −49.3 / −44.5 | −47.8 / −44.1 |
| FB excursion, noise off / on (ps p-p) | 10.4 / 19.0 | 8.7 / 18.8 | 11.6 / 17.8 |
| Bandwidth, 1 and 3 codes, noise on (MHz) | 9.38, 9.00 | 9.45, 8.75 | 10.24, 9.22 |
| Peaking, 1 and 3 codes, noise on (dB) | 1.01, 0.88 | 0.60, 0.81 | 0.70, 0.79 |
| Gain scale to 8 MHz, 1 and 3 codes | 0.88, 0.91 | 0.87, 0.93 | 0.82, 0.89 |
| z-domain model, linear quantiser (MHz, dB) | 8.36, 0.92 | 8.31, 0.91 | 8.39, 0.92 |
| Settling from the bench's start: lock_cycle, lock asserted | 16, 30 | 17, 31 | 16, 30 |
| The same with G for 5.6 MHz | 29, 34 | 30, 34 | 30, 33 |
| The same with G for 10.4 MHz | 15, 29 | 15, 29 | 15, 29 |
| Drift: FINE range, margin to the rail limits (codes) | 46 to 378, 14 | 47 to 380, 15 | 53 to 392, 21 |

With records of 32768 cycles the bandwidths at 1 code are 9.74, 9.59 and 10.32 MHz, so the figures at
8192 cycles carry a few tenths of a megahertz of scatter. The loop runs above the z-domain model's
8.4 MHz because the 2 MHz step at the lock code is 28 % more than the K_dco that G normalises, and the
noise and the dither add their own share at 1 code. Every corner meets the bandwidth and peaking rows,
ff by only 0.1 to 0.2 MHz at 1 code. The z-domain model puts 5.6 MHz at 0.70 of the nominal loop gain
and 10.4 MHz at 1.19, with 0.8 dB of peaking there. With G set for 5.6 MHz the settling run locks at
every corner without noise but only just. With noise on and the start on the early side (the bench's
sign at tt and ff) the error is still 7 to 9 half codes at cycle 33 at every corner, so the bench's rule
for the last 8 cycles fails, and at ff on the late side lock never asserts within the 40 cycles. With G
set for 10.4 MHz every start locks by cycle 30 with noise on.

| Idle tone reading, noise off / on (dBc, model) | tt | ss | ff |
|---|---|---|---|
| Dead zone: mid-code set point, FINE rounded half up | −24.9 / −39.2 | −23.1 / −39.4 | −26.6 / −41.6 |
| Code edge alone, FINE rounded half up | −27.1 / −38.2 | −31.6 / −44.4 | −26.8 / −42.1 |
| Dither alone, mid-code set point | −39.6 / −44.0 | −33.9 / −42.4 | −43.3 / −43.5 |

The test bugs tests/cases/model_dead_zone.patch, model_edge_only.patch and model_dither_only.patch make
these changes to `filter_update`. Noise off, the dead zone and the code edge alone miss −35 dBc at every
corner with tones that stand 18 dB or more over their floor (at 2 to 32 MHz), as the design review
finds (R18, R28). The dither alone misses it only at ss, and there through its floor: its wander leaves
no record of 65536 cycles able to show a tone at the limit, and its largest line is −42.0 dBc. The
review's replica had every corner between −25.7 and −30.5 dBc with a tone at 0.5 MHz. The product
clears −35 dBc by 13 to 14 dB without noise. With noise on none of the test bugs misses, because noise
blurs the limit cycles into wander. The readings with noise on were −34.4 to −40.8 dBc when the
figure was the largest line of a 4096-cycle record, which was the noise in one bin.

The excursions grew with the records (from 4096 to 65536 cycles), because a longer record holds
rarer peaks of the noise and the dither.

## CPU

| Function | CPU on one core |
|---|---|
| `simulate` | about 4 µs a REF cycle |
| `idle_tone`, 16 fractions of 66560 cycles | about 4.5 s (9 s with noise on and off) |
| `closed_loop`, two amplitudes, 8192-cycle records | 1.3 to 2.1 s (5 to 8 s at 32768) |
| `settle`, 40 cycles | under 1 ms |
| `drift`, four ramps | 0.2 to 0.4 s |

## Limits

The TDC always sees the FB edge of its own REF cycle, so an edge that moves more than the TDC's reach
saturates the count rather than slipping a cycle. The filter's integers are Python integers, so the
register widths of the RTL are not modelled and the RTL must hold the ranges that the model reaches.
The DCO follows a code change at once and its frequency does not depend on the previous code. The
REF clock is clean.

## The model bench

`benches/loop.py --model` fits the model at a corner from its own block runs and prints the rows
`bw_mhz`, `peaking_db`, `jitter_ps` and `lock_us` and the project's row `idle_tone_dbc` (README,
Results). The fine table is the DCO bench's, 8 codes either side of the lock code, G is the one the
logic computes in its own cold start around the plant fitted at the corner, and the noise figures are
the noise bench's (benches/noise.py). The jitter budget takes the quantiser's gain from the
closed-loop run and the fine DAC's step at the lock code from the table.

**Supply.** The DCO and the TDC share one VDD, and the budget gives both one supply-noise allowance,
stated once in model/budget.py as a density: 8e-15 V²/Hz (89.4 nV/√Hz), white from 0 to f_ref / 2
(125 MHz), which is 1 mV rms. The TDC window takes the allowance's rms on every sample through its
measured sensitivity (ps/mV). On the DCO a white supply density S is white FM, L(f) = K² S / (2 f²)
for a pushing of K Hz a volt, and the loop high-passes it as it does the DCO's own noise. K is the
slope that the model bench's drift run measures at the lock code. For example, 1 mV rms on a DCO
pushed 8 GHz/V gives about 13 ps on the ss loop, because the loop only removes the wander below
about 3 MHz. The `jitter` row (`jitter_ps`) holds what it held before less the window's supply term:
the simulated device noise of the DCO, the TDC and the FDCC, the TDC's quantisation and the fine
DAC's dither. The supply terms are project figures printed beside it (`jitter_window_supply_ps`,
`jitter_dco_supply_ps`, `jitter_with_supply_ps`), with the pushing (`dco_pushing_mhz_per_mv`) and the
densities at which the total with both terms reaches the 5 ps limit and the 4 ps goal
(`supply_density_at_limit_nv_rthz`, `supply_density_at_goal_nv_rthz`). The model's own runs
(bandwidth, idle tones, settling) carry the device noise alone, so neither block gets an allowance
that the other does not. At the stated density the DCO's term misses the limit at every corner
(the note on DCO supply pushing against the supply allowance).

Hand runs of 2026-12-24 on the schematic (`SIGNOFF_CORNER=tt|ss|ff SIGNOFF_DIR=/tmp/review/model-<corner>
nice -n 5 python3 benches/loop.py --model`, with the working tree's DCO bench, which reads the fine
table with the codes stepped in place) gave these model figures:

| Figure (model bench) | tt | ss | ff |
|---|---|---|---|
| Logic's G against the block benches' | 5.934 against 5.875 | 7.738 against 7.840 | 5.402 against 5.406 |
| Fine step at the lock code (MHz) | 1.58 | 1.67 | 1.32 |
| Bandwidth, peaking at 1 stage (MHz, dB) | 7.532, 0.756 | 7.728, 0.846 | 8.162, 0.720 |
| Jitter 10 kHz to 100 MHz, estimate (ps rms, the `jitter` row) | 1.651 | 1.924 | 1.304 |
| Fine DAC dither, TDC quantisation, window white, DCO (ps) | 1.36, 0.67, 0.44, 0.47 | 1.41, 0.86, 0.79, 0.57 | 1.11, 0.51, 0.26, 0.37 |
| DCO pushing (MHz/mV) | 6.88 | 7.97 | 5.20 |
| Supply terms at 89.4 nV/√Hz, TDC window and DCO (ps) | 0.15, 11.84 | 0.23, 13.52 | 0.08, 8.72 |
| Total with both supply terms (ps) | 11.96 | 13.66 | 8.82 |
| Density that brings the total to 5 ps and 4 ps (nV/√Hz) | 35.6, 27.5 | 30.5, 23.2 | 49.5, 38.8 |
| Idle tone, noise on: floor (dBc), no tone stands out | −47.8 | −45.6 | −50.9 |
| Idle tone, noise off: worst tone, floor (dBc) | −58.2, −49.6 | −60.2, −52.3 | −45.4 (15.6 MHz), −52.0 |
| Idle tone reading, the row (dBc) | −47.80 | −45.56 | −45.43 |
| Cold start (µs) | 5.297 | 5.289 | 5.305 |
| Drift alone that lock survives, supply and temperature (mV, K) | 38.2, 41.8 | 40.0, 66.9 | 54.4, 36.4 |
| Model CPU, bench CPU (s) | 9.4, 458 | 10.1, 469 | 11.4, 478 |

Against the sign-off logs of the previous revision at each corner, the jitter row moved from 1.665,
1.838 and 1.319 ps, and the idle tone from −44.30, −40.54 and −42.50 dBc, the largest line of a
4096-cycle record. Only ff shows a tone that stands out (−45.4 dBc at 15.6 MHz without noise, where the
largest line read −42.5 dBc at 15.3 MHz). The bandwidth at 1 stage moved from 7.625, 8.363 and
8.803 MHz, mostly with the fine table, whose steps about the lock code now come from one run stepped in
place (1.67 MHz at the lock code at ss against 1.55). On this run's own table at ss the model gives
7.736 MHz with the window's 1 mV supply term in its noise and 7.689 MHz with device noise alone, so the
device-noise-only runs account for about 0.05 MHz. The FB excursion grew by about 1 ps (to 9.5 to 14.6 ps)
and the noise-off excursion (`deterministic_jitter_pp_ps`) by 0.3 to 2.6 ps, because a longer record
holds rarer peaks. The model's own CPU rose from about 2.7 s to 9 to 11 s a corner
with those records.

The whole range of supply and temperature after lock moves FINE onto its rails at every corner
(about 5 to 8 MHz/K against 1.5 MHz a code), so the drift run reports lock lost, and the datasheet
states the drift that lock survives. Two runs of the model bench at ss of the previous revision gave
bandwidths of 8.340 and 8.363 MHz, so the bandwidth carries about that much scatter between runs.
