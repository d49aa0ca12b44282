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
| REF falling edge, where the logic captures the word | 2 ns |

Registers are written one REF cycle before the edge that takes them and read back one cycle after the
address, as the register block does. After reset the bench waits four REF cycles, for the logic's reset
synchroniser, before it writes N and its split.

## Cases

| Case | Plant | Checks |
|---|---|---|
| cold start, N = 14 (7 + 7), 17 (7 + 10 and 10 + 7), 20 (10 + 10) | tt, ss and ff | LOCKED within 10 µs of the reset release, out_en low outside LOCKED, every FDCC phase of 24 REF cycles after lock equal to i or k, FINE in the middle half (128 to 383), the first TDC word in TRACK a rising edge within range, the first charge and discharge phases after ALIGN's release equal to i and k |
| IREF absent | tt, IREF 0 | FAIL with cause 5 |
| window beyond the DAC | tt with IREF × 0.1 or × 6, ss with C1 × 4 | FAIL with cause 6 |
| wrong window | ss, locked at 8 + 9, then 7 + 10 written | re-lock within 10 µs with every phase 7 and 10 |
| band gap | tt scaled so 5 GHz moves from the middle of band 16 to that of band 17 in 16 steps | lock, the nearer band kept, FINE in the middle half |
| zero FLL residual | ff, N = 14, the band retuned on entry to TDCNORM so the FLL code runs at exactly 3.5 GHz | T_dco / t_inv within 2 % and G within 5 % of the plant's t_inv / (T_dco K_dco T_ref) at the FLL code |
| refused writes | tt, locked at N = 20 | N = 14 alone and 6 + 8 refused: state, codes and out_en unchanged for 32 cycles, register 0 kept, `refused` set |
| lock after a step | tt, ss and ff, N = 20, LOCK_COUNT = 16, the DCO phase stepped by ±0.15 cycle on entry to TRACK | LOCKED within 24 REF cycles of the step |
| TDC jump | tt, locked, the DCO phase stepped by −0.7 cycle | out_en low within 3 REF cycles, lock lost, re-lock within 10 µs |
| FDCC miscount | tt, locked, one FDCC phase a cycle short | the same |

The band search compares two counts at ÷8 over 32 REF cycles (62.5 MHz of DCO a count), each up to one
count off, so "nearer" is checked to two counts (125 MHz). The middles of bands 16 and 17 at tt are
only 138 MHz (2.2 counts) apart, so this check cannot tell the nearer band from the one below. FINE in
the middle half is the requirement that holds either way: a band kept two counts wrong still leaves
FINE within about 85 codes (130 MHz at 1.53 MHz a code) of the middle at tt. The same reasoning shows
that a DCO at the architecture's limit of 50 % overlap would not keep FINE in the middle half, because
the count's resolution adds up to 125 MHz to the half band step.

## Results

Every figure below is from the model, the plant fitted to the schematic benches, around the RTL in
Icarus, in the logic bench run of this revision (`make logic`, about 65 s of CPU on one core).

| Case | tt | ss | ff |
|---|---|---|---|
| Lock time, N = 14 (µs) | 4.12 | 4.12 | 4.13 |
| Lock time, N = 17, 7 + 10 (µs) | 4.11 | 4.11 | 4.11 |
| Lock time, N = 17, 10 + 7 (µs) | 4.13 | 4.13 | 4.17 |
| Lock time, N = 20 (µs) | 4.11 | 4.08 | 4.15 |
| First TDC code in TRACK, N = 20 (set point 24) | 16 | 24 | 16 |
| FINE after lock, N = 20 | 223 | 225 | 234 |
| REF cycles from a 0.15 T_dco step to LOCKED, FB earlier / later | 18 / 29 | 17 / 17 | 18 / 28 |

| Case | Result |
|---|---|
| IREF absent | FAIL, cause 5, after 3.53 µs |
| window beyond the DAC | FAIL, cause 6, after 3.42 to 4.21 µs |
| wrong window, re-lock after 7 + 10 is written | 3.97 µs |
| band gap | band 16 kept for steps 1 to 10 and band 17 for 11 to 16, FINE 203 to 287 |
| zero FLL residual | G 4.398 against 4.350 (+1.1 %), T_dco / t_inv 52.70 against 52.33 (+0.7 %) |
| TDC jump, FDCC miscount | out_en low after 2 and 3 REF cycles, re-lock in 3.93 and 3.95 µs |
| every case | 44 cases, 2 failures, reset_unknown 0 |

## Open misses

Two cases miss and stay listed. The step that moves FB later locks 29 REF cycles after it at tt and
28 at ff, against 24. A hand run of the same cases with the TDC error logged at every REF cycle
(model, plant fitted to the schematic benches) shows why. ALIGN hands over with FB 8 codes later than
the set point at N = 20 (tt and ff), half of the 16 codes a REF cycle that FB walks during ALIGN,
and the step adds 4 to 5 more. The proportional path then closes the error by about 1 code a cycle, and it also carries
the FLL's residual frequency error as a standing error of 2 to 3 codes, because the integral path
(β = 10) takes that over only in hundreds of cycles. The error stays above the lock tolerance of
4 codes for 11 (tt) and 10 (ff) cycles before the 16-cycle count can start. The step that moves FB
earlier cancels half of the hand-over error and locks in 17 to 18 cycles.
