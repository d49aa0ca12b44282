# arkclockdiv

arkclockdiv is an all-digital PLL that clocks the cores of a many-core accelerator at N × 250 MHz,
N from 14 to 20 (3.5 to 5.0 GHz). A banded three-stage ring DCO is divided by an FDCC, a relaxation
capacitor whose charge and discharge are counted in DCO cycles, and an inverter-chain TDC compares the
FDCC output with the 250 MHz reference. A PI loop filter in SystemVerilog, clocked by the reference,
closes the loop through the DCO's fine capacitor DAC. The design is pre-layout, on the ASAP7
low-threshold FinFET models at 0.70 V ±5 %, −40 to 125 °C.

```
 REF 250 MHz ──► TDC (48 stages, sampled by REF) ──Q[47:0]──► loop filter ──FINE[8:0]──┐
                  ▲ SEL: FB (track) or CKL (period)   (PI, normalised)        BAND[4:0]─┤
                  │                                                                     ▼
   FB ◄── FDCC ◄──┴──────────── CKL ◄───────────── DCO (3-stage ring) ──CKO──► output buffer ──► clock spine
     │    ICHG, IDIS (IREF DACs), step counter    │                            (gated until lock)
     └──► I_COUNT, K_COUNT ──► logic               └──CKL──► prescaler ÷4 or ÷8 ──► counter (logic)
```

## Results

Every figure below comes from the schematic (pre-layout, cw = 0.15 fF on every local net). Each
figure was printed by the bench named in the last column in the sign-off run of this revision
(`make check`), at each corner. The closed-loop bench's two runs are described below the table.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest DCO frequency (GHz) | ≤ 3.5 | 2.513 | 1.931 | 3.077 | DCO bench |
| Highest DCO frequency (GHz) | ≥ 5.0 | 7.602 | 5.967 | 9.051 | DCO bench |
| Least overlap of adjacent bands (%) | ≥ 20 | 71.0 | 70.5 | 71.4 | DCO bench |
| Fine step at 5 GHz, mean (MHz) | plan ≤ 2 | 1.578 | 1.574 | 1.553 | DCO bench |
| FB periods miscounted, N = 20, trimmed | 0 | 0 | 0 | 0 | FDCC bench |
| First FB period after RST (CK cycles) | 20 | 20 | 20 | 20 | FDCC bench |
| Phase count after a phase over 15 cycles | 15 | 15 | 15 | 15 | FDCC bench |
| Schmitt hysteresis (mV) | plan ≥ 150 | 178 | 220 | 156 | FDCC bench |
| TDC stage delay (ps) | plan 5.5 to 10 | 7.01 | 9.46 | 5.46 | TDC bench |
| Output buffer and spine power at 5 GHz (mW) | plan 4.1 | 3.02 | 2.84 | 3.08 | output buffer bench |
| Runt CLKOUT pulses when OUT_EN moves | 0 | 0 | 0 | 0 | output buffer bench |
| Transistor loop locked at N = 20 | 1 | 1 | 1 | stops at start-up (pending) | loop bench, both runs |
| Lock cycle, settling run | by 40 | 17 | 17 | | loop bench, settling run |
| Power at 5.0 GHz (mW) | ≤ 32 at tt | 5.19 | 4.62 | | loop bench, transistor run |

The loop bench runs the specification's two-run form, because the 40-cycle deck with every block on
transistors costs about 91 CPU minutes at tt (doc/notes/loop-cpu.md). The settling run closes the loop
for 40 REF cycles with a behavioural DCO and divider fitted to the DCO and FDCC benches at the corner,
the TDC on transistors and the RTL loop filter in Icarus through ngspice's d_cosim. The transistor run
puts every block on transistors, starts on the TDC set point and runs 10 REF cycles. Both apply a
0.15 T_dco phase step at cycle 3 with LOCK_COUNT = 16. `locked` is 1 when the settling run asserts
lock by cycle 40 and holds it with the last error within 2 TDC codes, and the transistor run counts
exactly 20 DCO cycles in every FB period (the first one after RST included) and corrects the step in
the right direction.

Rows not listed here (jitter, bandwidth, peaking, cold start, spur, divider margins under mismatch,
model agreement, the logic bench and the flow) are not built yet and stand on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block: dco, fdcc, tdc, prescaler, outbuf |
| rtl/ | loop filter, lock detector and the cosimulation wrapper, with their Makefile |
| tb/ | self-checking Icarus testbenches of the logic |
| benches/ | block benches, the closed-loop bench and the behavioural blocks it swaps in |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and notes on design failures |
| tests/ | unit tests of the measurements the benches use |

## Commands

The closed loop at the typical corner, printing its figures:

    make loop

Everything CI checks (build, unit tests, logic tests, then the whole sign-off):

    make check

`.ci/run` installs what the checks use and then calls `make check`.

## Sign-off

The project needs the `signoff` tool, which is installed on the project's machines. `make signoff`
runs `signoff run signoff/arkclockdiv.toml`, whose last line is the verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), which
also lists every row, block and fault of the specification that is not built yet, each with its
reason.
