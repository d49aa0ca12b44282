# FINE at 0 in the first cycles of ALIGN

In the first logic bench run of the new alignment (model, the lock-after-step cases with the TDC code
logged every REF cycle), FINE read 0 in the first REF cycle of ALIGN and the slewing code only from
the next one.

## Cause

The alignment's FINE register was loaded with the slewing code on its first enabled cycle, and ALIGN
keeps it disabled while the FDCC is held in reset. Until then the register held its reset value 0,
which the FINE multiplexer passed to the DCO, a jump to the fast end of the band.

## Fix

While disabled the alignment loads the FLL code as its centre and the slewing code into FINE on every
cycle, so ALIGN starts with the slewing code already in place.
