# First FB period of the transistor run counted 21 cycles at ss

Once the transistor run counted DCO cycles from the RST release rather than from the first FB edge,
the hand run of the loop bench at ss (N = 20) counted 11 + 10 cycles in the first FB period, while
every later period was 10 + 10 and the runs at tt and ff counted 20 from the start.

## Cause

The deck released RST at a fixed 0.3 ns. At ss the RST pin fell 10 ps before the DCO's first full
rising edge (325 ps, the ring having started after its enable at 0.14 ns), inside the setup time of
the FDCC's reset flip-flop, which therefore took the next edge. At tt and ff the pin fell 14 ps and
28 ps after an edge. The divider was not at fault. In silicon the logic releases RST from ALIGN on a
REF edge, so such a release can also take either edge, and the first period is then i or i + 1
cycles from the release.

## Fix

A short probe run now finds the DCO's edges, and the transistor run releases RST at the first CK
falling edge after 1 ns, so the release lands in the middle of a low half with the DCO settled. The
bench stops if the RST pin falls within 0.2 of a CK period of a rising edge. FB is expected I cycles
after the releasing edge, with the CK-to-FB delay the probe measured, which places the first REF
sample on the set point as before.
