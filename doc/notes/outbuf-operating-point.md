# Output buffer bench had no operating point at ff

At ff and -40 C the output buffer bench stopped with "Transient op failed, timestep too small".

## Cause

The two resampling flip-flops are bistable, and with every input static the DC solution is not
unique, so the operating point search wandered between states.

## Fix

The bench sets a `.nodeset` on the enable and the two resampled enables at the starting enable level.
