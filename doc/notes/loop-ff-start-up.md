# Loop bench stops at ff during start-up

In the sign-off run the loop bench stopped at ff in its first alignment run of the settling deck, with
"timestep too small" at 66 ps, just after the supplies finish their 50 ps ramp from rest.

## Cause

The settling deck capped the time step at 5 ps. At ff and -40 C the TDC's latches and the kit cells
switch in well under a picosecond, and the step control of ngspice cannot follow them from a 5 ps
step. Copies of the ff alignment deck (hand runs, schematic) showed that the start-up is not the only
place it happens:

| Change to the 5 ps deck | Stopped at |
|---|---|
| none | 66 ps |
| supplies ramped over 200 ps | 418 ps |
| a dummy source with a breakpoint every 2.5 ps over the first 500 ps | 2.58 ns, as the first TDC window closes |
| the same with gear integration | 2.68 ns |
| gear integration alone | 56 ps |
| `rshunt` of 10 GΩ, or `itl4` raised to 100 | 66 ps |

The TDC bench caps its step at 1 ps and the DCO bench at 2.5 ps, and both run at ff.

## Fix

The loop decks cap the step at 0.45 t_inv, never above 5 ps, so the cap follows the speed of the
corner (2.46 ps at ff, 3.15 ps at tt, 4.26 ps at ss). The deck with every block on transistors also
keeps 80 steps a DCO cycle, as the DCO bench does. With the cap at 2.5 ps the hand run of the loop
bench at ff went through start-up, the 40 settling cycles and the transistor run, and locked. The
final runs at ff are in the loop results for every split.
