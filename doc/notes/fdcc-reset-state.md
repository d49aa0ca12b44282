# C1 held at 0.66 V during reset

In reset the trigger started high, so the over-charge pull-up fought the clear device and won.

## Fix

The delayed copy of FB is set during reset, which gates the over-charge pull-up off, and C1 rests at
VSS as a charge phase expects.
