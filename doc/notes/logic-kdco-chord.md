# G up to 4 % off from a chord K_dco

In the RTL testbench pll_logic_tb (behavioural plant, period linear in FINE), the first frequency lock
took K_dco from counts at FINE 128 and 384, and G came out 3.9 to 4.3 % above the plant's own in
three of the lock cases.

## Cause

Two errors added up. The count difference over 256 codes was about 38 counts, so the one-count
resolution of each end moved G by up to 5 %. And the chord's slope is the slope near FINE 256, while
for a period linear in FINE the local K_dco goes with f², which differs by up to 6 % at the edges of
the middle half where the FLL code can sit.

## Fix

The counts are now taken at FINE 64 and 448, which gives 1.5 times the count difference, and the
chord is turned into the local K_dco at the FLL code by the factor T² / (c1 c2), exact for a period
linear in FINE. In the same testbench G is now within 2.5 % of the plant's in every lock case. A
period that bends adds its own slope error, which doc/logic.md states.
