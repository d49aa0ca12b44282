# Settling run counted a 19-cycle FB period at ss

In a hand run of the loop bench at ss (N = 20), the settling run counted one FB period of 9 + 10 DCO
cycles among 41 periods of 10 + 10. The behavioural divider itself had divided by 20, because every
FB edge came 19.7 ps after a CK edge and 20 CK cycles after the last one in the divider's own time.
The analog copy of the oscillator's clock instead stayed high for 300 ps, so one of its falling edges
and the rising edge after it were missing.

## Cause

The missing falling edge belonged to the REF rising edge, which reached the cosimulation in the same
analog step. In that step d_cosim reports the oscillator's output first, when it runs the Verilog up
to the REF edge, and then the loop core's outputs, which change on the REF edge. The second report
clears the changed flag of every output that did not change again, so the clock edge from the first
report never reached the bridge. It only happens when a clock edge falls within one time step before a
REF edge, about once in 40 REF cycles.

## Fix

The bench wrapper holds the core's outputs back by 20 ps, so they change in a later analog step than
the REF edge that caused them. The d_cosim delay drops from 45 ps to 25 ps, so FINE still reaches the
DCO 45 ps after REF, a kit flip-flop's clock-to-output delay. The time step is capped at 5 ps or less,
so 20 ps is always a later step. The count check of the settling run, which reads the clock and FB
from the deck's waveforms, is what found it.
