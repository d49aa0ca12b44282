# Loop bench stops at ff during start-up

In the sign-off run the loop bench stopped at ff in its first alignment run of the settling deck, with
"timestep too small" at 66 ps, just after the supplies finish their 50 ps ramp from rest.

## Cause

The settling deck caps the time step at 5 ps. At ff and -40 C the TDC's latches and the kit tie cells
switch in well under a picosecond as the supplies come up, and ngspice's step control doubles the
step through such an edge until Newton fails. The TDC bench, which caps the step at 1 ps, and the
DCO bench, at 2.5 ps, start cleanly at the same corner.

## Fix

A hand run of the same alignment deck at ff with the step capped at 2.5 ps passed its first
nanosecond, and with the cap left at 5 ps it failed again at 312 ps even with the TDC outputs loaded
by 0.64 fF each, so the step cap is the fix. It goes into the settling deck together with the ss
and ff tuning of the loop; until then the loop rows at ff stay on the pending list.
