# Prescaler rows in the sign-off

The band search counts at ÷8 from band 0 to band 31, and the FLL counts at ÷4 near the target, so
the prescaler must divide over the whole DCO range at every corner. A TSPC divider can fail fast, when
its stages run out of time, and slow, when leakage drains a node that holds charge over half a CK
period, which is worst at 125 C. The bench therefore lets the DCO itself drive the prescaler at band 0,
FINE 511 and at band 31, FINE 0. Two prescalers share CKL, one tied to ÷4 and one to ÷8, beside
4-fin stand-ins for the FDCC and TDC inputs, and a third stand-in loads CKO for the output buffer.
Seven Q periods of each prescaler are counted in CKL cycles after two settling periods.

A prescaler on its own, fed by a pulse clock through kit inverters, then gives the rest of the
figures. The top input frequency is the highest that still divides by 8, found by doubling from twice
the top band and then bisecting three times, so it is a lower bound within an eighth of the last
bracket (half the top band at these speeds). The idle run holds EN low with CK at the top band and
counts every edge on Q and on the clock and stage outputs inside. Power is taken at 5 GHz, ÷4.

We ask the top input frequency to be at least twice the top band. The prescaler's nodes carry about
1 fF against some 200 fF on a ring node, so wiring slows it far more than the DCO. Doubling every wire
load at ss moved f_max from 23.87 to 17.87 GHz and the top band from 5.968 to 5.956 GHz (sign-off
sim of the prescaler bench at ss with cw = 0.3 fF, schematic).

## Results

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| div4_errors | at most 0 | 0 | 0 | 0 |
| div8_errors | at most 0 | 0 | 0 | 0 |
| idle_toggles | at most 0 | 0 | 0 | 0 |
| fmax_margin_pct | at least 100 | 350 | 300 | 400 |
| dco_low_ghz | | 2.513 | 1.931 | 3.077 |
| dco_top_ghz | | 7.599 | 5.968 | 9.045 |
| f_max_ghz | | 34.2 | 23.87 | 45.23 |
| power_uw | | 9.282 | 8.075 | 11.18 |
| cpu_s | | 343.3 | 394.6 | 471.2 |

Figures are from `signoff sim` of the prescaler bench at each corner, schematic. A second sim at tt
gave the same figures with cpu_s = 492.4, as the machine was shared. In the hand runs
of the same bench the two DCO runs took about three quarters of the CPU, and the low end most of that,
because its length is set for the slowest band 0 at any corner.

## Cases that fail each row

Each row was run on a case built to fail it (hand runs with the bench's own decks and measures, tt,
schematic, unless marked). The measures themselves are covered by the unit tests of the prescaler
bench.

| Case | Figure | Result |
|---|---|---|
| Q of the ÷8 prescaler judged at 4, top-band run | div4_errors | 7 |
| Q of the ÷4 prescaler judged at 8, top-band run | div8_errors | 7 |
| pulse clock at 45.6 and 51.3 GHz, past f_max, each ratio | div4_errors, div8_errors | 7 in every run |
| EN held high in the idle deck, CK at 7.6 GHz | idle_toggles | 197 |
| every wire load at 1.5 fF, ss (sign-off sim) | fmax_margin_pct | 0, as f_max fell to the top band of 5.879 GHz |

The slow hazard has room. At ss the prescaler alone divides a pulse clock of 1 GHz and of 0.5 GHz
correctly at both ratios, against 1.931 GHz for band 0, FINE 511 (hand runs at ss, schematic).
