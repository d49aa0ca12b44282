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

RESULTS_TABLE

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
