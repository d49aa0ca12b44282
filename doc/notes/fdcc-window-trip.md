# Discharge window 4 % off its prediction

In FDCC design runs at tt (schematic), the trim put the discharge code 4 % away from the centre of the window found by stepping the code.

## Cause

The lower trip read from the moving ramp is 17 mV below the static one, and a discharge is decided
half a CK cycle after its last packet.

## Fix

The trim takes the lower trip from a 40 ns sweep of the trigger alone. The charge side keeps the trip
from the moving ramp plus the measured flip-flop resolve time (15 to 30 ps).

## Later

Half a cycle is not always long enough: at ss and 5 GHz the trigger needs 9 to 13 mV past the static
lower trip to be followed at the next edge, and the discharge window is now read against a measured
decision level (doc/notes/fdcc-discharge-decision.md).
