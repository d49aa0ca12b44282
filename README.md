# arkclockdiv

arkclockdiv is an all-digital PLL that clocks the cores of a many-core accelerator at N × 250 MHz,
N from 14 to 20 (3.5 to 5.0 GHz). A banded three-stage ring DCO is divided by an FDCC, a relaxation
capacitor whose charge and discharge are counted in DCO cycles, and an inverter-chain TDC compares the
FDCC output with the 250 MHz reference. A PI loop filter in SystemVerilog, clocked by the reference,
closes the loop through the DCO's fine capacitor DAC. Start-up logic picks the band, measures the DCO
gain, normalises the TDC, trims the FDCC's current DACs, aligns FB with the TDC and gates the output
until lock. The design is pre-layout, on the ASAP7 low-threshold FinFET models at 0.70 V ±5 %, −40 to
125 °C.

```
 REF 250 MHz ──► TDC (48 stages, sampled by REF) ──Q[47:0]──► loop filter ──FINE[8:0]──┐
                  ▲ SEL: FB (track) or CKL (period)   (PI, gear until lock) BAND[4:0]─┤
                  │                                                                     ▼
   FB ◄── FDCC ◄──┴──────────── CKL ◄───────────── DCO (3-stage ring) ──CKO──► output buffer ──► clock spine
     │    ICHG, IDIS (IREF DACs), step counter    │                            (OUT_EN until lock)
     └──► I_COUNT, K_COUNT ──┐                    └──CKL──► prescaler ÷4 or ÷8 ──► counter
                             ▼                                                      │
   start-up logic: sequencer, band search, FLL and K_dco, TDCNORM, divider trim,   ◄┘
   ALIGN, lock detect, registers (REF domain) ──► BAND, FINE, ICHG, IDIS, SEL, RST, OUT_EN
```

## Results

Every transistor figure below comes from the schematic (pre-layout, cw = 0.15 fF on every local net),
and every logic figure from the model (the plant fitted to the block benches) around the RTL. The
last column names the bench. The DAC bench's figures are hand runs of `SIGNOFF_CORNER=C python3
benches/dac_currents.py` on 2026-12-23 with this revision's circuits, the DCO bench's at tt and the
FDCC bench's power at tt are `signoff sim signoff/arkclockdiv.toml BENCH --corner tt` runs of the same
day, and the logic bench's are `make logic` on this revision. The loop and divider figures are hand
runs of 2026-12-23 named below the table. The other DCO, FDCC and TDC figures are from 2026-12-22,
before the FDCC's resistor-referenced DACs and the resized CKL tap; the output buffer's and the
prescaler's are from revision f43bee6. A cell marked — was not run by hand on this revision; the
sign-off run prints every row at every corner, and signoff/pending lists each row it misses with its figure. Mismatch figures are the
worst over nominal devices and two seeds (11 and 29) with a 20 mV threshold sigma on every FinFET
instance of the block.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| `dco_low`: lowest DCO frequency (GHz) | ≤ 3.5 | 2.536 | 1.936 | 3.154 | DCO bench |
| `dco_high`: highest DCO frequency (GHz) | ≥ 5.0 | 7.564 | 5.938 | 9.010 | DCO bench |
| `dco_overlap`: least overlap of adjacent bands (%) | ≥ 20 | 68.27 | 69.1 | 64.9 | DCO bench |
| `dco_fine_step`: largest single FINE step over the middle half at 5 GHz, with mismatch (MHz) | ≤ 2 | 1.766 | 1.978 | 1.714 | DCO bench, hand runs of 2026-12-25 reading every step from 128 to 137 with cubic edges (5.51 at tt with cw doubled, design review R21 and R53) |
| `dco_fine_reversals`: FINE steps the wrong way, with mismatch | 0 | 0 | 0 | 0 | DCO bench |
| `dco_fine_range`: least fine range of a band (%) | ≥ 12 | 13.78 | 14.5 | 12.1 | DCO bench |
| `fdcc_count_errors`: FB periods miscounted, N = 20, trimmed | 0 | 0 | 0 | 0 | FDCC bench |
| `fdcc_first_period`: first FB period after RST (CK cycles) | 20 | 20 | 20 | 20 | FDCC bench |
| `fdcc_count_saturates`: phase count after a phase over 15 cycles | 15 | 15 | 15 | 15 | FDCC bench |
| Trimmed codes from the window's edges, low and high, nominal devices (% of current) | — | −5.25, +5.55 | −4.32, +5.86 | −5.51, +5.12 | FDCC bench |
| Schmitt hysteresis (mV) | plan ≥ 150 | 178 | 220.5 | 156.1 | FDCC bench |
| FDCC power at 5 GHz, step counter off (µW) | plan 300 | 194.6 | — | — | FDCC bench |
| `fdcc_dac_fine_step_min`, `_max`: single fine steps, with mismatch (%) | 0.5 to 1.5 | 0.776, 1.482 | 0.729, 1.506 | 0.749, 1.465 | DAC bench |
| Single fine steps, nominal devices (%) | 0.5 to 1.5 | 0.82, 1.17 | 0.79, 1.14 | 0.82, 1.18 | DAC bench |
| `fdcc_dac_fine_reversals`: fine steps that lower the current, with mismatch | 0 | 0 | 0 | 0 | DAC bench |
| `fdcc_dac_coarse_step`: largest coarse table gap, with mismatch (nominal) (%) | ≤ 6 | 5.32 (4.94) | 5.08 (4.82) | 5.43 (4.95) | DAC bench |
| `fdcc_dac_reach`: least reach of a fine sweep past the next level, with mismatch (nominal) | ≥ 1 | 1.022 (1.037) | 0.993 (1.026) | 1.020 (1.038) | DAC bench |
| `fdcc_dac_range`: top over bottom current, with mismatch (nominal) | ≥ 6 | 7.48 (9.17) | 7.61 (8.69) | 6.94 (9.16) | DAC bench |
| `divider_margin`: least distance of a trimmed code from its window's edges, extreme splits, with mismatch (% of current) | ≥ 3 | 4.68 | 5.09 | 3.94 | divider bench, hand runs of 2026-12-25, discharge read against the measured decision level |
| `divider_count`: FB periods miscounted after trim at IREF 1.00 and each DAC's current 3 % down and up, with mismatch | 0 | 0 | 0 | 0 | divider bench, hand runs of 2026-12-25 |
| `divider_reset`: first FB periods after RST released at 8 phases of CK that are not i + k, and FB moves while RST is held | 0 | 0 | 0 | 0 | divider bench, hand runs of 2026-12-25, nominal devices and seeds 11 and 29 at 7 + 10 |
| `tdc_span`: span of the 48 stages (ps) | ≥ 171 | 336.4 | 454.0 | 262.1 | TDC bench |
| `tdc_bubbles`: bubbles over the transfer sweep, with mismatch | 0 | 0 | 0 | 0 | TDC bench |
| `tdc_stage_delay_max`, `_min`: longest and shortest stage, with mismatch (LSB) | ≤ 1.5, ≥ 0.5 | 1.325, 0.853 | 1.303, 0.857 | 1.303, 0.867 | TDC bench |
| TDC stage delay, nominal mean (ps) | plan 5.5 to 10 | 7.01 | 9.46 | 5.46 | TDC bench |
| `outbuf_runts`: runt CLKOUT pulses when OUT_EN moves | 0 | 0 | 0 | 0 | output buffer bench |
| Output buffer and spine power at 5 GHz (mW) | plan 4.1 | 3.02 | 2.84 | 3.08 | output buffer bench |
| `prescaler_div4`: ÷4 periods miscounted, DCO at both ends | 0 | 0 | 0 | 0 | prescaler bench |
| `prescaler_div8`: ÷8 periods miscounted, DCO at both ends | 0 | 0 | 0 | 0 | prescaler bench |
| `prescaler_idle`: edges while EN is low | 0 | 0 | 0 | 0 | prescaler bench |
| `prescaler_top_frequency`: top input frequency over the top band (%) | ≥ 100 | 350 | 300 | 400 | prescaler bench |
| `lock_typical`, `lock_corners`: loop locked, N = 20 | 1 | 1 | 1 | 1 | loop bench, both runs |
| Settling run's start: TDC error (half codes), FINE from the lock code (codes) | ≥ 24, ≥ 16 | +31, +16.7 | −29, −17.1 | +29, +17.0 | loop bench, settling run |
| Lock cycle (error within 5 half codes to the end) | — | 17 | 17 | 16 | loop bench, settling run |
| Lock asserted (REF cycle) | by 40 | 30 | 31 | 30 | loop bench, settling run |
| Last error (half codes) | within ±5 | −1 | 1 | −1 | loop bench, settling run |
| FB periods miscounted from the RST release, first period (CK cycles) | 0, 20 | 0, 20 | 0, 20 | 0, 20 | loop bench, transistor run |
| `power`: power at 5.0 GHz (mW) | ≤ 32 at tt | 5.178 | 4.615 | 5.978 | loop bench, transistor run |
| `agreement`: model against transistors on a 12-stage phase step (%) | ≤ 20 | 4.17 | 5.10 | 0.00 | loop bench, transistor run and model, sign-off run of 82da934 |
| `spur`: reference spur from the model's steady state, 8 REF cycles (dBc) | ≤ −35 | −44.98 | −43.42 | −48.30 | loop bench, spur run, sign-off run of 82da934 |
| Slower idle tones of the same steady state (dBc) | — | −43.16 | −42.03 | −45.20 | loop bench, model, sign-off run of 82da934 |
| `bandwidth`: closed-loop bandwidth, noise on, 1 stage of REF modulation (MHz) | 5.6 to 10.4 | 7.532 | 7.728 | 8.162 | model bench, sign-off run of 82da934 |
| `peaking`: closed-loop peaking, as above (dB) | ≤ 1.5 | 0.756 | 0.846 | 0.720 | model bench, sign-off run of 82da934 |
| Bandwidth and peaking at 3 stages of modulation (MHz, dB) | — | 7.991, 0.929 | 7.943, 0.974 | 8.763, 0.864 | model bench, sign-off run of 82da934 |
| `jitter`: integrated random jitter from the DCO's and TDC's device noise, 10 kHz to 100 MHz, estimate (ps rms) | ≤ 5 at ss | 1.651 | 1.924 | 1.304 | model bench, sign-off run of 82da934 |
| DCO pushing (MHz/mV) and the supply terms beside `jitter` under 89.4 nV/√Hz white to 125 MHz: TDC window, DCO, total with both (ps rms) | — | 6.88; 0.15, 11.84, 11.96 | 7.97; 0.23, 13.52, 13.66 | 5.20; 0.08, 8.72, 8.82 | model bench, sign-off run of 82da934 |
| Supply-noise density at which the total with the supply terms reaches 5 ps and 4 ps (nV/√Hz) | — | 35.7, 27.5 | 30.5, 23.2 | 49.5, 38.8 | model bench, sign-off run of 82da934 |
| `jitter_stretch`: the same against the stretch limit (ps rms) | ≤ 4 at ss | | 1.924 | | model bench, sign-off run of 82da934 |
| Deterministic jitter of the steady state, noiseless FB excursion (ps peak to peak) | — | 8.21 | 6.94 | 6.44 | model bench, sign-off run of 82da934 |
| `cold_start`: reset to lock, band search and trim included (µs) | ≤ 10 | 5.297 | 5.289 | 5.305 | model bench (the RTL around the plant fitted at the corner) |
| `idle_tone`: worst idle tone above the local median of its neighbours, any offset and FINE fraction, noise on and off (dBc) | ≤ −35 | −47.80 | −45.56 | −45.43 | model bench, sign-off run of 82da934 |
| Supply or temperature move alone that lock survives from the lock point (mV, K) | — | 38.1, 41.7 | 40.1, 67.1 | 54.6, 36.5 | model bench |
| `logic_cases`: self-checking cases around the model | ≥ 6 | 44 | | | logic bench, no corner |
| `logic_failures`: failed cases | 0 | 0 | | | logic bench, no corner |
| `logic_reset`: outputs unknown after reset | 0 | 0 | | | logic bench, no corner |

The FDCC bench's figures at ss and ff are from the sign-off run of revision c52acb6 (2026-12-22), with
the FDCC's second DACs and the CKL tap as it was. The loop figures are hand runs of `benches/loop.py` at
N = 20 on 2026-12-24 with the retimed loop filter, and the model figures hand runs of `benches/loop.py
--model` of the same day, each with `SIGNOFF_CORNER` set and a run folder of its own. The divider figures are hand runs of `benches/divider.py` at each corner on
2026-12-25, with the second probe a split and the discharge read against the measured decision level
(doc/divider.md). Every figure is from the schematic.

The logic bench carries the tt, ss and ff plant fits in its cases, so its figures stand in the tt
column. Its cold starts lock in 5.28 to 5.35 µs from reset (model plant around the RTL). The
`cold_start` row is the model bench's, which runs the same RTL around a plant it fits from its own
block runs at the corner.

The loop bench runs the specification's two-run form, because the 40-cycle deck with every block on
transistors costs about two CPU hours a corner (doc/notes/loop-cpu.md). The settling run closes the
loop for 40 REF cycles with a behavioural DCO and divider fitted at the corner (N, its split and the
CK-to-FB delays from the FDCC trim, K_dco with its sign), the TDC on transistors and the RTL loop core
in Icarus through ngspice's d_cosim. The set point is the edge between TDC codes 24 and 25, and
errors are read as the logic's half-code error, 2p − 49 for a ones count p. The run starts 14 to 16
codes off the set point with FINE about 17 codes from the lock code, so the loop must acquire:
`locked` needs lock earned and asserted by cycle 40 and held, and the error within 5 half codes
(2.5 codes) over the last 8 cycles. The transistor run puts every block on transistors, starts on
the set point, applies a phase step of 12 TDC stages at cycle 3 and runs 10 REF cycles, counting DCO
cycles in every FB period from the RST release and checking that FINE moves the right way. The model
runs the same case from the same start (the DCO bench's table moved to the deck's own DCO, the same G
and preset), and `agree_pct` is the rms difference of the two error sequences from the step on, as a
percentage of the step (doc/model.md). `lock_cycle` is the cycle from which the settling run's error
stays within 5 half codes to the end of the run. `make loop-splits` runs every N from 14 to 20 (both splits of 17) at every corner
outside CI, without the spur run, and doc/loop-splits.md records its results: on the present circuits
every case locked, N = 14 to 19 at every corner with both splits of 17 (2026-12-23, schematic);
N = 20 is the sign-off's own loop run.

The loop filter runs an acquisition gear until lock (α and β shifted up by 1 and 4 bits) and the
tracking pair (α 37, β 12) after it. Its set point sits on a TDC code edge and an LFSR dither of up to
one FINE code is added to the whole proportional-plus-integral sum before the floor, so the locked
loop has no dead zone (the design review, R18 and R28; doc/logic.md). The ones count of the TDC word
is formed before the falling-edge register and the gain products are registered, which meets timing
at the SS and FF corners in a trial synthesis (doc/notes/logic-timing-trial.md). The tracking pair alone cannot pull the settling run's start in
within 40 cycles: the loop bench at tt with `--alpha-shift 0 --beta-shift 0`, run by hand on
2026-12-22, gave `locked` 0 with lock never asserted and a last error of −13 codes
(doc/notes/loop-acquisition.md).

The divider bench (doc/divider.md) is in the sign-off at every corner. For nominal devices and two
seeds it seeds the FDCC and the DCO's CKL tap once (the same offsets in the DAC bench), clocks the FDCC
through that tap at its real load, reads the sample's own DAC table along the searches' paths, aims one
probe staircase at each of the four extreme splits, reads each probe's discharge against the level that
copies of the trigger and FB flip-flop still follow at the next CK edge (doc/notes/fdcc-discharge-decision.md),
runs the logic's own search on the sample's table and the probe's windows, probes again at the codes found and searches again, and checks the codes in
one transient a split with IREF at 1.00 and stepped down and up by 3 % of each DAC's current (the IREF
step sized from the sample's measured level-node offsets, printed with each check). `make
divider-splits` runs all sixteen splits, `make divider-seeds` eight more seeds, `make divider-offsets`
the trigger's trip levels moved by 3 sigma, `make divider-drift` the supply and temperature drift after
trim with both seeds, `make divider-outside` a code one step past its window (which must miscount) and
`make divider-ck-offset` the trimmed codes with CK moved by ALIGN's slew.

The loop bench's third run measures the reference spur (doc/notes/loop-spur.md): every block on
transistors, started from the model's steady state at the corner's worst FINE fraction, and the spur
read from 8 REF cycles of CLKOUT at the far end of the spine, which resolve tones at multiples of
f_REF / 8. The model's own record of 4096 cycles gives the slower tones, printed beside it.

The model bench (`benches/loop.py --model`, doc/model.md) measures the blocks at the corner through
the sign-off's header and netlist: the fine table 8 codes either side of the lock code, three tuning
curves, an FDCC trim at 3.5 GHz beside the presets' one at 5 GHz, the DCO's supply and temperature
slopes, and the noise of the DCO, the TDC's sampling window and the FDCC's retiming (benches/noise.py,
estimates from charge kicks and `.noise` at bias points). It fits the plant of the logic bench and
runs the RTL's cold start around it, which gives `lock_us` and the logic's own G, and then runs the
phase-domain model (model/loop.py) with that G for the bandwidth and peaking with noise on, the idle
tone at 16 FINE fractions with noise on and off, the settling start at 5.6 and 10.4 MHz, a drift run,
and the jitter budget by source (model/budget.py). The jitter is an estimate from simulated
sensitivities and device noise with a clean reference. At ss (sign-off run of 82da934) it splits as
fine DAC dither 1.41 ps, TDC quantisation 0.86 ps, window white jitter 0.79 ps, DCO 0.57 ps, window
flicker 0.03 ps and FDCC retiming 0.04 ps. The supply terms stand beside it under one stated
allowance for the DCO and the TDC, 89.4 nV/√Hz white to 125 MHz (1 mV rms): the DCO's pushing makes
it 13.5 ps at ss against 0.23 ps from the TDC's window, which is open on the pending list as
`dco_supply_rejection`. The model bench writes phase_noise.png (phase noise by source) and the loop bench
lock_transient.png (the settling run and the transistor step against the model) into their run
folders; doc/phase_noise_ss.png and doc/lock_transient_ff.png are copies from the hand runs at ss and
ff named above.

The flow's rows are not built yet and stand on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block: dco, fdcc, tdc, prescaler, outbuf |
| rtl/ | start-up logic (`pll_logic` and its parts), loop filter, lock detector, the cosimulated loop core |
| tb/ | self-checking Icarus testbenches of the logic, the reset test, and the cocotb logic bench (tb/logic) |
| flow/ | the trial synthesis and timing of the logic at the slow and fast corners |
| model/ | the phase-domain loop model and its jitter budget, the FDCC DAC code map, the logic's trim search in Python and the plant model of the blocks that the logic bench closes its loops around |
| benches/ | block benches, the DAC and divider benches, the noise bench, the closed-loop and model bench, the logic bench, the wire-load report's generator and the behavioural blocks the loop swaps in |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | start-up logic, logic bench, design review table, loop splits and notes on design failures |
| tests/ | unit tests of the measurements, the plant model and the code map; plant fits in tests/cases |

## Commands

The closed loop at one corner and modulus, printing its figures (installs the Python packages first):

    make loop CORNER=tt MODULUS=20 SPLIT="10 10"

Everything CI checks (build, unit tests, logic tests, then the whole sign-off):

    make check

`.ci/run` installs what the checks use and then calls `make check`. On revision 8335371 (2026-12-25,
a fresh clone with an empty HOME, 8 cores, nothing else running) it passed in 65.4 minutes, the
sign-off's benches 498 CPU minutes of them, against the 30 minutes the specification aims at (pending as
`ci_time`, with the note on CI time, which gives each bench's CPU).
Before the sign-off it prints the open items of signoff/pending. `make logic` runs the logic
bench alone, `make loop-splits` the loop at every modulus, and `make splits-table`
the table of doc/loop-splits.md from their logs. `make spur-dead-zone CORNER=ss` runs the loop
bench on a scratch copy whose filter has the dead-zone set point (tests/cases/rtl_dead_zone.patch)
into build/spur-dead-zone. `python3 benches/noise.py` prints the noise figures of one corner, and
`python3 flow/trial/timing_trial.py` the trial synthesis and timing of the logic at SS and FF.
`make tap CORNER=ss` measures the DCO's CKL tap
(duty, its shift per sigma of threshold offset, edges into the loop's CKL load). `make divider`, `make divider-splits`,
`make divider-seeds`, `make divider-offsets` and `make divider-drift` run the divider bench into build/divider,
and `make divider-reset-plant` runs its reset case on a copy whose over-charge pull-down holds nothing in
reset while the trigger is high, which must count errors. `make wire-load` reruns
every bench at every corner with the wire loads doubled and writes doc/wire-load-doubling.md
(benches/wire_load.py); give it `VALUES=` the spec/values.csv of this revision's sign-off run, or it
makes the 1x runs too. The page of revision cc6e1a4 lists the rows that fail at 2x, and the pending list
says why it has to be made again.

## Sign-off

The project needs the `signoff` tool, which is installed on the project's machines. `make signoff`
runs `signoff run -j 32 signoff/arkclockdiv.toml`, whose last line is the verdict. Only SIGNOFF PASS is
signed off. Every bench run starts at once, and their ngspice runs share one run slot a core
(`ARKCLOCKDIV_RUN_SLOTS`, benches/ngrun.py), the loop, divider and DCO benches' runs first, so the machine
is never loaded past its cores. After the verdict, benches/cpu_sum.py prints each bench run's CPU and
wall time from the `bench_cpu_s` line that every bench prints as it ends, and their sum; a bench log
without that line fails `make signoff`. `python3 benches/compare_runs.py BEFORE AFTER` prints every row's figure
at each corner of two sign-off runs side by side, from their spec folders. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), which
also lists every row, block and fault of the specification that is not built yet, each with its
reason.
