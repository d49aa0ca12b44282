# First I_COUNT read one cycle long

In an FDCC design run at tt (schematic), the first charge phase after reset read i + 1 on I_COUNT.

## Cause

The counter's TSPC output stage was transparent when reset released during CK high, so it counted the
release cycle as well.

## Fix

The counter's enable and reset are latched while CK is low. After CNT_EN rises, the first count of
each kind can still be short, so the logic must read after two FB periods.
