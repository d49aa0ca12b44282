# The cosimulation check ran with the wrong gains

benches/cosim_check.py runs loop_core under d_cosim in ngspice and checks FINE's first step. At commit
064ed00 it read a step of 14 codes against the 7 it expected (tt, run /work/runs/rtl/cosim_before/tt).

## Cause

The check builds the core through `make -C rtl cosim` with α 36 and β 10, but the Makefile passed
only G, FINE_PRESET, SET_POINT, LOCK_COUNT, LOCK_TOL and HALF_PERIOD to the build. The core therefore
ran the logic's own gains in the acquisition gear, α 74 and β 192, and the check's expectation did not
describe the build.

## Fix

The Makefile passes ALPHA, BETA, ALPHA_SHIFT and BETA_SHIFT when they are given, and the check gives
all four, with both shifts at 0. Its expectation is the filter's second update after reset, because
the first holds the preset: floor((16 e KP + e KI + 2^13 × 0xE4) / 2^21) = 7 codes for 30 ones
(e = 11, KP = 73728, KI = 20480). The check reads 7 at tt (run /work/runs/rtl/cosim/tt).
