# Closed loop at every modulus

The loop bench closes the loop at one modulus N = i + k, where the FDCC holds FB low for i DCO cycles
and high for k. It takes the band, the lock code and K_dco from the DCO bench at N × 250 MHz, the
stage delay from the TDC bench, and the FDCC codes and CK-to-FB delays from an FDCC trim at that
split, all run by the loop bench itself at the corner. It then makes two runs, as the specification
allows when the whole loop on transistors would take over 30 minutes a corner (the note on loop CPU).

The settling run has a behavioural DCO and divider fitted to those benches, the TDC on transistors
and the RTL loop filter in Icarus, and runs 40 REF cycles from a start off lock. The transistor run
has every block on transistors, starts on the set point at the lock code and runs 10 REF cycles with
a phase step of 0.15 T_dco at cycle 3.

`make loop-splits` runs the bench at every corner for every N from 14 to 20, with one split for each
N and both splits for 17, and leaves out the spur run (`--no-spur`), which the sign-off makes at
N = 20. An odd N runs with the longer phase on the charge side. At N = 19 and ss the FDCC trim
centres that split better, with a window of -5.27 to +5.40 % at 10 + 9 against -4.96 to +5.84 % at
9 + 10 (both splits trimmed by `fdcc.trim` at 4.75 GHz on 2026-12-23, schematic). N = 15 takes 8 + 7
by the same rule, without such a comparison.

| N | 14 | 15 | 16 | 17 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|
| i + k | 7 + 7 | 8 + 7 | 8 + 8 | 7 + 10 | 10 + 7 | 9 + 9 | 10 + 9 | 10 + 10 |

## Start and decision

| Item | Value |
|---|---|
| First TDC error of the settling run | aimed at 15 codes, one code either side accepted, at least 3 × LOCK_TOL = 12 required |
| FINE preset of the settling run | 17 codes from the lock code, at least 16 required |
| Sign of both | + at tt and ff, − at ss |
| Loop filter | alpha 37 and beta 12 shifted left by 1 and 4 bits (74, 192) until lock, then 37 and 12; LOCK_COUNT 16, LOCK_TOL 4 codes |
| Settling tolerance | 2 codes |

`locked` is 1 when every one of these holds:

- lock first asserts by cycle 40 of the settling run and never drops after that;
- every rise of lock follows 16 cycles, its own included, with the error within LOCK_TOL, so lock
  stays low until the loop has acquired;
- the error is within 2 codes over each of the last 8 cycles;
- every FB period of the settling run holds i cycles low and k high, counted from the oscillator's
  clock and FB in the deck's waveforms;
- every FB period of the transistor run holds i cycles low and k high, counted from the RST release;
- in the transistor run, FINE moves the DCO against the error step at cycle 3 (with the sign of the
  measured K_dco) and the last error is smaller than the step.

`lock_cycle` is the cycle from which the error stays within the settling tolerance of 2 codes to the
end of the run. Cycle 1 is the TDC sample of the first REF edge, which the core, still leaving reset,
does not act on.

## Results on the present circuits

Made on 2026-12-23 on the schematic, with the resistor-referenced FDCC DACs and the CKL tap sized for
its load, by `make -jJ SPLITS_DIR=DIR LOG...` (the runs of `make loop-splits`, one log each): the ss
runs of N = 15, 16 and 18 three at a time, then the tt and ff runs of the same four at a time, then N =
19, 14 and 17 four at a time, with the divider bench beside the first two calls, so the CPU figures are
those of a full machine. The table is generated from the logs by `benches/splits_table.py --not-run
DIR` and pasted here unedited. N = 20 is the sign-off's own loop run at every corner (with the spur
run), so the sweep leaves it out. The cases tt 17 = 10 + 7, ss 17 = 7 + 10, ff 17 = 10 + 7 were not run on this design, for want of machine time before the sign-off run.

| Corner | N = i + k | locked | lock cycle | lock asserted | start error (codes) | FINE from lock code | last error (codes) | settling count errors | transistor count errors | split errors | first period | sign ok | power (mW) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14 = 7 + 7 | 1 | 16 | 30 | 16 | 16.8 | 0 | 0 | 0 | 0 | 14 | 1 | 3.759 | 40.0 |
| tt | 15 = 8 + 7 | 1 | 16 | 30 | 16 | 17.0 | 0 | 0 | 0 | 0 | 15 | 1 | 3.972 | 47.4 |
| tt | 16 = 8 + 8 | 1 | 16 | 30 | 16 | 17.1 | 0 | 0 | 0 | 0 | 16 | 1 | 4.232 | 47.6 |
| tt | 17 = 7 + 10 | 1 | 16 | 30 | 16 | 16.6 | 0 | 0 | 0 | 0 | 17 | 1 | 4.479 | 39.0 |
| tt | 17 = 10 + 7 | not run |  |  |  |  |  |  |  |  |  |  |  |  |
| tt | 18 = 9 + 9 | 1 | 16 | 30 | 16 | 17.1 | 0 | 0 | 0 | 0 | 18 | 1 | 4.726 | 48.2 |
| tt | 19 = 10 + 9 | 1 | 16 | 30 | 16 | 16.6 | 0 | 0 | 0 | 0 | 19 | 1 | 4.970 | 41.4 |
| tt | 20 = 10 + 10 | not run |  |  |  |  |  |  |  |  |  |  |  |  |
| ss | 14 = 7 + 7 | 1 | 16 | 30 | -14 | -16.6 | -1 | 0 | 0 | 0 | 14 | 1 | 3.412 | 34.4 |
| ss | 15 = 8 + 7 | 1 | 16 | 30 | -14 | -17.3 | 0 | 0 | 0 | 0 | 15 | 1 | 3.617 | 45.2 |
| ss | 16 = 8 + 8 | 1 | 16 | 29 | -14 | -17.3 | 0 | 0 | 0 | 0 | 16 | 1 | 3.807 | 45.4 |
| ss | 17 = 7 + 10 | not run |  |  |  |  |  |  |  |  |  |  |  |  |
| ss | 17 = 10 + 7 | 1 | 16 | 30 | -14 | -16.8 | 0 | 0 | 0 | 0 | 17 | 1 | 4.053 | 34.4 |
| ss | 18 = 9 + 9 | 1 | 16 | 30 | -14 | -17.0 | 0 | 0 | 0 | 0 | 18 | 1 | 4.218 | 45.7 |
| ss | 19 = 10 + 9 | 1 | 16 | 30 | -14 | -17.3 | 0 | 0 | 0 | 0 | 19 | 1 | 4.404 | 35.2 |
| ss | 20 = 10 + 10 | not run |  |  |  |  |  |  |  |  |  |  |  |  |
| ff | 14 = 7 + 7 | 1 | 16 | 30 | 15 | 17.1 | 0 | 0 | 0 | 0 | 14 | 1 | 4.266 | 49.4 |
| ff | 15 = 8 + 7 | 1 | 16 | 30 | 15 | 17.1 | 0 | 0 | 0 | 0 | 15 | 1 | 4.514 | 56.1 |
| ff | 16 = 8 + 8 | 1 | 16 | 30 | 15 | 16.6 | 0 | 0 | 0 | 0 | 16 | 1 | 4.836 | 49.8 |
| ff | 17 = 7 + 10 | 1 | 16 | 30 | 15 | 16.8 | -1 | 0 | 0 | 0 | 17 | 1 | 5.069 | 49.2 |
| ff | 17 = 10 + 7 | not run |  |  |  |  |  |  |  |  |  |  |  |  |
| ff | 18 = 9 + 9 | 1 | 16 | 30 | 15 | 17.3 | 0 | 0 | 0 | 0 | 18 | 1 | 5.405 | 50.6 |
| ff | 19 = 10 + 9 | 1 | 16 | 30 | 15 | 16.6 | 0 | 0 | 0 | 0 | 19 | 1 | 5.648 | 50.5 |
| ff | 20 = 10 + 10 | not run |  |  |  |  |  |  |  |  |  |  |  |  |

Every case that ran locked: the settling runs started 14 to 16 codes off the set point with FINE 16.6
to 17.3 codes from the lock code, settled within 2 codes from cycle 16 and asserted lock at cycle 29
or 30; every FB period of both runs held its i and k cycles from the first, FINE moved against the
phase step, and the last error was 0 or −1 code. The transistor runs' power at the run's modulus was
3.41 to 5.65 mW. A corner's bench took 34 to 56 CPU minutes here.

## Results on the circuits of cfd7062

These runs were made on revision cfd7062's circuits, before the FDCC's current DACs and the DCO's fine
DAC were rebuilt for mismatch, and have not been repeated since. The loop bench in the sign-off run
covers N = 20 at every corner on the present circuits.

Made by `make -j4 loop-splits SPLITS_DIR=DIR` on the schematic (cw = 0.15 fF on every local net),
with the loop bench, logic and circuits of the revision before the one that added this record, on
2026-12-22: the tt runs in one call, and the ss and ff runs in a second call after the first was cut
short with the ss runs unfinished. Each run had three others beside it on the 8 cores, so its CPU
figure is higher than a run alone would give. The table below is generated from the twelve logs by
`make splits-table SPLITS_DIR=DIR` (benches/splits_table.py) and pasted here unedited. Start error
and last error are in TDC codes, FINE from lock code in FINE codes, power in mW at the run's
modulus from the transistor run, CPU in minutes for the corner's whole bench.

| Corner | N = i + k | locked | lock cycle | lock asserted | start error (codes) | FINE from lock code | last error (codes) | settling count errors | transistor count errors | split errors | first period | sign ok | power (mW) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14 = 7 + 7 | 1 | 16 | 30 | 16 | 17.2 | 0 | 0 | 0 | 0 | 14 | 1 | 3.788 | 54.8 |
| tt | 17 = 7 + 10 | 1 | 16 | 30 | 16 | 17.4 | 0 | 0 | 0 | 0 | 17 | 1 | 4.532 | 58.4 |
| tt | 17 = 10 + 7 | 1 | 16 | 30 | 16 | 17.4 | -1 | 0 | 0 | 0 | 17 | 1 | 4.518 | 58.9 |
| tt | 20 = 10 + 10 | 1 | 16 | 30 | 16 | 17.2 | 0 | 0 | 0 | 0 | 20 | 1 | 5.187 | 58.7 |
| ss | 14 = 7 + 7 | 1 | 16 | 30 | -14 | -17.2 | 0 | 0 | 0 | 0 | 14 | 1 | 3.469 | 51.9 |
| ss | 17 = 7 + 10 | 1 | 16 | 30 | -14 | -17.5 | 0 | 0 | 0 | 0 | 17 | 1 | 4.101 | 54.2 |
| ss | 17 = 10 + 7 | 1 | 16 | 30 | -14 | -17.5 | 0 | 0 | 0 | 0 | 17 | 1 | 4.083 | 55.4 |
| ss | 20 = 10 + 10 | 1 | 16 | 30 | -14 | -16.6 | 0 | 0 | 0 | 0 | 20 | 1 | 4.625 | 57.4 |
| ff | 14 = 7 + 7 | 1 | 16 | 30 | 16 | 17.4 | 0 | 0 | 0 | 0 | 14 | 1 | 4.275 | 70.6 |
| ff | 17 = 7 + 10 | 1 | 16 | 30 | 15 | 16.7 | 0 | 0 | 0 | 0 | 17 | 1 | 5.180 | 74.6 |
| ff | 17 = 10 + 7 | 1 | 16 | 30 | 15 | 16.7 | 0 | 0 | 0 | 0 | 17 | 1 | 5.173 | 75.1 |
| ff | 20 = 10 + 10 | 1 | 16 | 30 | 15 | 17.0 | -1 | 0 | 0 | 0 | 20 | 1 | 5.978 | 75.3 |

All twelve runs locked. Every settling run started 14 to 16 codes off the set point with FINE 16.6
to 17.5 codes from the lock code, settled within 2 codes from cycle 16 and asserted lock at cycle 30,
and every FB period of both runs held its i and k cycles. The last error is 0 or -1 code. The runs
are alike across corners and moduli because the loop gain is normalised by the logic's G, which
carries each corner's K_dco and stage delay. A corner's bench took 52 to 75 CPU minutes here.

## Runs at N = 19

Both runs were made by hand on 2026-12-23 as `SIGNOFF_CORNER=ss python3 benches/loop.py --modulus 19
--split 10 9 --no-spur`, on the schematic with the FDCC's second DACs (before the resistor-referenced
DACs), one after the other. The first ran on the CKL tap as it was, the second on the tap sized
for its load (the note on the loop's CKL duty). Their rows below are made by benches/splits_table.py
from the two logs. The full `make loop-splits` sweep over every N has not been run since the sweep
grew; the results on the present circuits are above.

| Tap | Corner | N = i + k | locked | lock cycle | lock asserted | start error (codes) | FINE from lock code | last error (codes) | settling count errors | transistor count errors | split errors | first period | sign ok | power (mW) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| as it was | ss | 19 = 10 + 9 | 0 | 16 | 30 | -14 | -17.3 | 0 | 0 | 10 | 10 | 18 | 0 | 4.504 | 47.6 |
| sized for its load | ss | 19 = 10 + 9 | 1 | 16 | 30 | -14 | -17.3 | 0 | 0 | 0 | 0 | 19 | 1 | 4.565 | 48.3 |

With the old tap the transistor run counted its first FB period 9 + 9, started 22 codes from the set
point and ran FINE from 216 to 334, every period from the fourth on counting 9 + 9. With the new tap
every period counted 10 + 9, the TDC errors were 0 0 -3 -4 -2 -1 0 0 0 1 and FINE went from 217 to
207 and back to 216. Both settling runs locked alike, because that run's DCO and divider are
behavioural.

## Cases that must fail

The lock figure was checked against runs that must fail it. Each is a hand run of the loop bench on
the schematic at N = 20, the last three of earlier states of the bench, and each failed as it should.

| Case | Run | locked | What failed |
|---|---|---|---|
| start the loop cannot pull in within 40 cycles | tt, N = 20, `--alpha-shift 0 --beta-shift 0` (the tracking pair 37, 12 alone) on the present bench, 2026-12-22 | 0 | lock never asserted, error -19 codes at cycle 18 and -13 at cycle 40 |
| the same start, first bench | tt, the tracking pair 37, 12 alone, before the gear | 0 | lock never asserted, last error -13 codes |
| a clock edge lost in the settling deck | ss, before the fix in the note on the lost cosimulation edge | 0 | one settling FB period counted 9 + 10 |
| a first period one cycle long | ss, before the fix in the note on the first FB period | 0 | the transistor run counted 11 + 10 after the RST release |

A swapped K_dco sign, errors of ±2 and ±3 codes in both signs, a lock that drops and returns, a lock
first asserted at cycle 40, counts off by one, a wrong split and garbled records are unit tests of
the loop bench and its measurements (`make unit`).
