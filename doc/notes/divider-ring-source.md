# Ring node source that tripled the divider's time steps

The first ring node source of the divider bench replayed the DCO's recorded period as a PWL of 64
points a period, repeated. A probe at 10 + 10 (tt, schematic, 2026-12-23) had taken over 100 CPU
seconds before it was stopped, against 37 seconds once the source was changed.

## Cause

ngspice puts a breakpoint at every corner of a PWL and shortens the step around each, so 64 corners a
cycle cost more steps than the CK edges themselves.

## Fix

The recorded period is given by its first seven harmonics as series sine sources, which have no
corners. Their sum follows the recorded waveform of r1 within 3.2 mV (tt, 5 GHz), and each harmonic
leads by the source's RC so that the node, not the source, carries the recorded waveform.
