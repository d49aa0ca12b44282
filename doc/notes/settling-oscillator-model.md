# Settling run stopped at FB edges

With the TDC swapped to transistors, the settling run stopped with "timestep too small" at a random FB
edge (35 ns into one run, 61 ns into another, 29 ns with gear integration).

## Cause

The behavioural DCO and divider were B-sources: a phase integrator fed by a FINE-dependent current and
an FB output shaped by a steep tanh of the phase. The FINE code was formed with step functions of the
bit voltages, so the integrator's current jumped while a bit crossed mid-supply, and ngspice could not
resolve the steep FB edge against the transistor TDC at some of those points. Smoothing the steps moved
the failure but did not remove it.

## Fix

The behavioural DCO and divider moved into the cosimulation (benches/behavioural/dco_divider_model.sv).
It takes FINE from the loop core directly, works out each DCO period from the fitted frequency, and
drives FB through a DAC bridge and two kit inverters into the TDC, so the analog solver sees only
ordinary kit-cell edges. The settling run then completed its 40 cycles at tt.
