# DCO span with ideal load capacitors

With ideal capacitors as the ring's load, the bands had to span 3.9 : 1 to cover 3.5 to 5.0 GHz at
both the slow and the fast corner, because the capacitance did not move with the drive and the ss/ff
speed ratio came out at 2.5.

## Fix

The ring nodes are loaded by FinFET gate capacitors, whose capacitance tracks the drive over the
corners. The measured ss/ff ratio fell to 1.52 to 1.59 (the plan assumed 1.8), so each corner needs
about 2.5 : 1, and the bands give 2.94 : 1 or more at every corner (DCO bench, schematic).
