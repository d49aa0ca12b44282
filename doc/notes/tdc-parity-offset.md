# Odd and even TDC codes of unequal width

With a 40 ps sampling pulse, odd and even code widths alternated by 0.2 to 0.8 LSB, and the size of
the offset moved with the corner (2.7 ps at tt, 4.3 ps at ff). Resizing only traded one corner for
another.

## Cause

As the latches opened they kicked charge into the chain, and the kick landed on the edge being
measured.

## Fix

The latches open on the REF rising edge and sample as a window closes, after the edge has crossed the
whole chain (503 ps after REF at tt, 679 ps at ss, 388 ps at ff, against 354, 478 and 277 ps for an
edge to reach the last tap). The worst DNL is 0.06 LSB at tt, 0.15 at ss and 0.04 at ff (TDC bench,
schematic). The window delay is part of the TDC's offset, so the FB edge sits about 0.3 ns after REF
at the set point, and that offset moves with the corner.
