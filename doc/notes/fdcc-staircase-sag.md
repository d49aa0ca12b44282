# Charge staircase sagged near the upper trip

At ss the charge packets shrank by 19 % near the upper trip with a 12-fin output mirror, because the
mirror ran out of headroom as C1 approached VDD - VTp.

## Fix

A 24-fin output mirror with 24-fin switches. The remaining sag is why the trim's straight-line step
from its probe run still lands low at ss (2.22 % above the window's lower edge, FDCC bench), short of
the specification's 3 % margin; a second centring pass from the check run is the planned fix.
