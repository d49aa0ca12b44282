# Logic bench and plant model

The start-up logic (`pll_logic`) is checked by closing its loops around a Python model of the analog
blocks. Icarus simulates the RTL, and cocotb lets the model drive the RTL's input pins from its
outputs: REF at 250 MHz, FB, I_COUNT and K_COUNT, the prescaler clock and the 48-bit TDC word. We use
cocotb rather than a SystemVerilog plant because the plant is the same model (model/plant.py) that the
phase-domain loop model and its noise budget build on. The logic and the loop are then judged against
one set of blocks fitted to the block benches, and a change to a fit reaches both.

`make logic` (the `logic` bench of the sign-off) runs every case of tests/cases/logic_cases.toml in one
simulation, then the Icarus reset test of the whole logic (`make -C rtl reset`). It prints a line for
every case and its outcome, and then `cases`, `failures` (failed checks, over all cases) and
`reset_unknown`. A case that misses a check is listed under its line with the check and what was seen,
and it stays in the case file. A case that runs past its REF-cycle limit, a crash of the simulator,
a missing tool or an unreadable result stops the bench with a non-zero exit and no figures.

## Plant model

Each block is a few lines of the model, written as its equations.

| Block | Model |
|---|---|
| DCO | The period of each band is linear in FINE between the DCO bench's frequencies at FINE 0 and 511, as the bench itself interpolates. The phase in cycles is integrated piecewise between code changes, a rising CKL edge at every whole cycle. With dco_en low the ring rests with CKL low. |
| FDCC | A phase lasts `ceil(a f_CK / I + b)` CK cycles, with I = `units(code)` × IREF in coarse units and a, b fitted separately for charge and discharge. The packet charge falls as 1/f_CK, which is why f_CK is in the formula. FB rises the resynchroniser's delay after the CK edge that ends the charge phase and falls after the discharge phase. FDCC_RST holds FB low and restarts a charge phase on the first CK edge after its release. Without IREF no phase ends. |
| Step counter | I_COUNT and K_COUNT load 1.5 CK cycles after their phase ends, saturate at 15 and count only the cycles since CNT_EN rose, so the first count after enabling can be short. FDCC_RST clears them. |
| TDC | At a REF rising edge t, bit j (Q0 first) is the level of FB, or CKL with tdc_sel high, at t − offset − (j + 1) t_inv. The offset is the TDC bench's latency, negative because the window closes after the edge enters the chain. A falling FB edge in range gives the inverted word, as the transistors do. |
| Prescaler | CKL / 4 or / 8 from the first CK edge after enable, low while prescale_en is low. |

The phase length is fixed when the phase starts, from the codes and DCO frequency at that moment. The
DCO follows a code at the REF edge where the logic changes it, with no settling, and nothing in the
plant is noisy.

### Parameters at each corner

tests/cases/plant_tt.toml, plant_ss.toml and plant_ff.toml hold the figures, each naming the run it
came from. All are from the schematic, in hand runs of the block benches at the corner.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| DCO bands, GHz at FINE 0 and 511 | 2.513 to 7.602 | 1.931 to 5.967 | 3.077 to 9.051 | DCO bench |
| t_inv (ps) | 7.008 | 9.459 | 5.460 | TDC bench |
| TDC offset (ps) | −467.4 | −624.8 | −360.9 | TDC bench |
| CK to FB rise / fall (ps) | 15.5 / 26.1 | 19.7 / 34.5 | 12.8 / 20.4 | FDCC bench check run, read by model/bench_figures.py |
| FDCC window, i = k = 10 at 5 GHz | trim of the FDCC bench | | | FDCC bench |
| FDCC window, i = k = 7 at 3.5 GHz | `fdcc.trim` at that split | | | FDCC bench's trim |
| Worst high window edge of the fit against the bench (%) | 0.6 | 2.4 | 1.0 | fit through both low edges |

The FDCC bench prints only where the charge and discharge windows overlap. model/bench_figures.py
reads both windows, the codes and the CK-to-FB delays from a trim's check run with the bench's own
functions, for example:

    SIGNOFF_CORNER=ss python3 model/bench_figures.py RUN_FOLDER 10 10

The count model is fitted through the low current edge of both windows, so a and b come from two
splits at two clock frequencies. The high edges it then predicts lie within 0.6 % (tt), 2.4 % (ss) and
1.0 % (ff) of the bench's, and tests/test_plant.py holds each corner to its stated figure.

## Pins and timing

The bench drives REF itself and fires the plant's events (FB edges, count updates, prescaler edges)
between REF edges in time order.

| Step | Time after the REF rising edge |
|---|---|
| logic outputs read and applied to the plant | 1 ps, and again 1 ps after the falling edge |
| TDC word driven, a bus write or read address set | 1.5 ns |
| REF falling edge, where the logic captures the word and its ones count | 2 ns |

Registers are written one REF cycle before the edge that takes them and read back one cycle after the
address, as the register block does. After reset the bench starts its write of N and its split one
REF cycle after the release, so that it lands on the third REF edge after rst_n rises, the first edge
at which the register block takes a write.

## Cases

| Case | Plant | Checks |
|---|---|---|
| cold start, N = 14 (7 + 7), 17 (7 + 10 and 10 + 7), 20 (10 + 10) | tt, ss and ff | LOCKED within 10 µs of the reset release, out_en low outside LOCKED, every FDCC phase of 24 REF cycles after lock equal to i or k, FINE in the middle half (128 to 383), the first TDC word in TRACK a rising edge within 2.5 codes of the set point, the edge between codes 24 and 25 (\|2p − 49\| ≤ 5 for p ones), the first charge and discharge phases after ALIGN's release equal to i and k |
| IREF absent | tt, IREF 0 | FAIL with cause 5 |
| window beyond the DAC | tt with IREF × 0.1 or × 6, ss with C1 × 4 | FAIL with cause 6 |
| wrong window | ss, locked at 8 + 9, then 7 + 10 written | re-lock within 10 µs with every phase 7 and 10 |
| band gap | tt scaled so 5 GHz moves from the middle of band 16 to that of band 17 in 16 steps | lock, the nearer band kept to within 15.6 MHz, FINE in the middle half |
| zero FLL residual | ff, N = 14, the band retuned on entry to TDCNORM so the FLL code runs at exactly 3.5 GHz | T_dco / t_inv within 2 % and G within 5 % of the plant's t_inv / (T_dco K_dco T_ref) at the FLL code |
| refused writes | tt, locked at N = 20 | N = 14 alone and 6 + 8 refused: state, codes and out_en unchanged for 32 cycles, register 0 kept, `refused` set |
| lock after a step | tt, ss and ff, N = 20, LOCK_COUNT = 16, the DCO phase stepped by ±0.15 cycle on entry to TRACK | LOCKED within 24 REF cycles of the step |
| TDC jump | tt, locked, the DCO phase stepped by −0.7 cycle | out_en low within 3 REF cycles, lock lost, re-lock within 10 µs |
| FDCC miscount | tt, locked, one FDCC phase a cycle short | the same |

The band search decides between neighbours with two counts at ÷4 over 128 REF cycles (7.8125 MHz of
DCO a count), each up to one count off, so "nearer" is checked to two counts (15.6 MHz). The middles
of bands 16 and 17 at tt are 138 MHz apart and the sweep moves the target by 8.6 MHz a step, so the
difference of the two distances changes by 17 MHz a step. Only steps 8 and 9, next to the midpoint,
fall inside the resolution, and a search that always kept the band below the target would miss the
check at steps 10 to 16. A copy of the band search changed to keep the lower of its two counted bands
was run once through the 16 band-gap cases (model, the same plant) and missed the check at steps 10
to 15. At step 16 band 17 runs only 4 MHz above the target and its fine count read the target itself,
so the copy's two candidates there were bands 17 and 18. The copy is not kept in the project.

## Results

Every figure below is from the model, the plant fitted to the schematic benches, around the RTL in
Icarus, in the logic bench run of this revision (`make logic`, about 50 s of CPU on one core).

| Case | tt | ss | ff |
|---|---|---|---|
| Lock time, N = 14 (µs) | 5.349 | 5.329 | 5.341 |
| Lock time, N = 17, 7 + 10 (µs) | 5.285 | 5.285 | 5.293 |
| Lock time, N = 17, 10 + 7 (µs) | 5.309 | 5.289 | 5.325 |
| Lock time, N = 20 (µs) | 5.289 | 5.277 | 5.305 |
| First TDC code in TRACK (set point between 24 and 25), N = 14, 17 (7 + 10), 17 (10 + 7), 20 | 25, 24, 25, 25 | 25, 25, 25, 24 | 24, 24, 25, 25 |
| FINE after lock, N = 20 | 223 | 225 | 235 |
| REF cycles from a 0.15 T_dco step to LOCKED, FB earlier / later | 17 / 17 | 17 / 17 | 20 / 19 |

The longest cold start, 5.35 µs, leaves 4.65 µs to the specification's 10 µs. The fine band counts
take about 1.1 µs of it and ALIGN's drift measurements about 0.1 µs.

| Case | Result |
|---|---|
| IREF absent | FAIL, cause 5, after 4.61 µs |
| window beyond the DAC | FAIL, cause 6, after 4.50 to 5.31 µs |
| wrong window, re-lock after 7 + 10 is written | 5.15 µs |
| band gap | band 16 kept for steps 1 to 8 and band 17 for 9 to 16, FINE 213 to 298 |
| zero FLL residual | G 4.406 against 4.350 (+1.3 %), T_dco / t_inv 52.61 against 52.33 (+0.5 %) |
| TDC jump, FDCC miscount | out_en low after 2 and 3 REF cycles, re-lock in 5.17 µs each |
| every case | 44 cases, 0 failures, reset_unknown 0 |

The step cases lock 16 REF cycles after the sample is back within the lock window, 4.5 codes either
side of the set point, plus one cycle for the sequencer. At tt and ss the 0.15 T_dco step (4.3 and
3.2 stages) leaves the sample inside the window or takes one cycle to get there. At ff the same step
is 5.5 stages, and the proportional path in the acquisition gear takes 2 or 3 cycles to bring it
inside, hence 19 and 20 cycles.
