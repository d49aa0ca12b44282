# Over-charge too slow at ss

At ss the over-charge took 127 ps to bring C1 within 1 % of the rail, more than half a CK period at
5 GHz.

## Fix

A 96-fin pull-up and a 72-fin pull-down, each driven by a 10-fin NAND or NOR. The rail is reached in
92 ps (up) and 86 ps (down) at ss (FDCC design run at ss, schematic).
