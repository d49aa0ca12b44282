# DCO and prescaler decks start from rest

The DCO and prescaler benches were the last block decks that began from an operating point. At ss
models, -40 C and 0.665 V the DCO deck at band 31, FINE 0 found none: gmin and source stepping failed
and ngspice stopped with "Transient op failed, timestep too small" on a tie cell node, exiting with
code 0 (hand run of the DCO deck as it was, schematic). The prescaler deck as it was still converged
at both crossings, through gmin stepping.

## Fix

Both decks now start from rest (`uic`) with their supplies ramped over 50 ps, as the TDC, FDCC,
output buffer and loop decks do. The DCO enable moved from 20 ps to 100 ps so that the ring starts on
full supplies, and the prescaler bench starts its DCO at 100 ps and enables the prescaler at 300 ps.
The remaining decks in benches/ already started from rest. The FDCC decks ramp over 20 ps rather than
50 ps.

## Effect on the DCO figures

| Figure | tt, operating point | tt, rest | ss, operating point | ss, rest | ff, operating point | ff, rest |
|---|---|---|---|---|---|---|
| f_low_ghz | 2.513 | 2.513 | 1.931 | 1.931 | 3.077 | 3.077 |
| f_high_ghz | 7.602 | 7.595 | 5.967 | 5.967 | 9.051 | 9.041 |
| overlap_pct | 71.01 | 70.86 | 70.49 | 70.51 | 71.43 | 71.23 |
| fine_range_pct | 14.33 | 14.25 | 14.55 | 14.55 | 13.95 | 13.85 |
| fine_step_mhz | 1.578 | 1.571 | 1.574 | 1.573 | 1.553 | 1.536 |
| power_mw | 1.926 | 1.926 | 1.506 | 1.506 | 2.664 | 2.663 |
| 5 GHz preset (band, FINE) | 16, 210 | 16, 209 | 26, 212 | 26, 212 | 10, 219 | 10, 218 |

All figures are from hand runs of the whole DCO bench, schematic, before and after the change.
Every FINE 511 point agrees within 0.01 %. The FINE 0 points come out 0.08 to 0.10 % lower at tt,
0.10 to 0.12 % lower at ff and up to 0.02 % higher at ss.

The difference is in the DCO, not in the bench. With a FINE bit off its plate floats, and the ring
pumps it towards a level that it reaches with a time constant of about 20 ns. Where the plates stand
after the first cycles depends on how the ring started, so the six cycles the bench measures catch the
same settling at two different points. Two 100 ns runs at band 31, FINE 0, tt, show it (hand runs of
the DCO deck, schematic):

| Window | From the operating point (GHz) | FINE8 plate (V) | From rest (GHz) | FINE8 plate (V) |
|---|---|---|---|---|
| 0.5 to 1.5 ns | 7.6023 | 0.422 | 7.5947 | 0.547 |
| 10 to 12 ns | 7.6019 | 0.433 | 7.5988 | 0.488 |
| 40 to 42 ns | 7.6007 | 0.463 | 7.5999 | 0.474 |
| 97 to 99.9 ns | 7.6000 | 0.472 | 7.6000 | 0.473 |

Both settle at 7.6000 GHz, so the bench's FINE 0 frequency is 0.03 % high from the operating point
and 0.07 % low from rest. Holding the off bits on during the ramp, so that their plates begin at VDD,
gave the same 2.9589 GHz as the plain rest start at band 0 (hand run at tt), so we kept the deck plain.
A FINE bit that switches off in the loop goes through the same settling. With all nine bits off the
tail from rest is 5.3 MHz, about 3 LSB, spread over some 20 ns.

## Runs at the crossings

Each converted deck was run once at ss models, -40 C, and at ff models, 125 C, both at 0.665 V, with
the corner's passives (hand runs, schematic, with a header of our own).

| Deck | ss, -40 C, 0.665 V | ff, 125 C, 0.665 V |
|---|---|---|
| DCO, band 0, FINE 511 | 2.4781 GHz, 0.756 mW | 2.2388 GHz, 1.077 mW |
| DCO, band 0, FINE 0 | 2.9068 GHz, 0.762 mW | 2.6475 GHz, 1.080 mW |
| DCO, band 31, FINE 511 | 6.3844 GHz, 1.933 mW | 5.7927 GHz, 2.744 mW |
| DCO, band 31, FINE 0 | 7.4204 GHz, 1.936 mW | 6.7829 GHz, 2.733 mW |
| prescaler bench, div4_errors and div8_errors | 0 and 0 | 0 and 0 |
| prescaler bench, idle_toggles | 0 | 0 |
| prescaler bench, DCO at the low and top ends | 2.478 and 7.430 GHz | 2.239 and 6.788 GHz |
| prescaler bench, f_max_ghz and fmax_margin_pct | 29.72, 300 | 33.94, 400 |
| prescaler bench, power_uw and cpu_s | 7.511, 472.3 | 9.583, 501 |
