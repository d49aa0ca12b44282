# TDC bench sweep ended one code short at ss

The first ss run of the TDC bench stopped because its transfer sweep ended at count 47.

## Cause

The sweep was placed from the window's 50 % fall, but the latches decide 2 to 4 stage delays before
it, so every code edge sat that much higher than assumed.

## Fix

The sweep starts one stage below the expected first code edge and runs seven stages past the last.
