# Output buffer bench had no operating point at ff

At ff and -40 C the output buffer bench stopped with "Transient op failed, timestep too small". A
`.nodeset` on the enable and the two resampled enables got the clean circuit through, but any small
change to the gate (the planted fault, for one) failed again, so the fault could not be caught there.

## Cause

The two resampling flip-flops are bistable, and with every input static the DC solution is not unique,
so the operating point search wandered between states.

## Fix

The bench starts from rest (`uic`) with its supplies ramped over 50 ps, as the TDC and loop decks do,
and counts runt pulses only from 0.5 ns on, clear of the ramp. The clean buffer gives the same power,
slew and swing as before and no runt at any corner, and the planted fault gives 4, 6 and 8 runts at
tt, ss and ff (hand runs of the output buffer bench, schematic).
