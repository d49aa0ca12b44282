# FINE clipped one code short

An early loop filter clipped FINE at 511 where it should pass 511 and clip at 512, and its testbench
did not notice.

## Cause

The saturation compared against the wrong bound, and no test case reached exactly code 0 or 511.

## Fix

The comparison was corrected, and the testbench now checks that codes 0 and 511 pass unclipped and
that the next code out clips with its flag.
