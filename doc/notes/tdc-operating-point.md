# No operating point for the TDC at -40 C

At ff and -40 C ngspice returned NaN for the TDC's operating point, and even for a bare 49-stage chain
with its cw capacitors. gmin and source stepping, rshunt, KLU and nodesets did not help.

## Fix

Every deck that holds the TDC starts from rest (`uic`) with its supplies ramped up over 50 ps. The
closed-loop decks do the same, and they also need a step cap small enough to follow the first edges
(see the note on the ff start-up of the loop bench).
