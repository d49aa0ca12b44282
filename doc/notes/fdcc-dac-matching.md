# FDCC DAC matching

The charge and discharge DACs were rebuilt for a 20 mV threshold sigma on every FinFET instance. Both
keep their pins and the 13-bit code map (coarse current times (84 + fine) / 100), so the trim logic, the
coarse table and the plant models are unchanged. The nominal DACs now meet the step, gap and range
targets at every corner, but the two mismatch seeds do not, as set out at the end.

## Cause

The first DACs ran about 0.5 uA a fin at 42 nm, in weak to moderate inversion, and every binary weight
was one instance. One 20 mV offset then moved a weight by 30 to 40 %, the 1 % fine step could reverse,
and the coarse levels lost their order.

## Design

Every current device is a repeated instance of one of two units, biased well above threshold, and
every weight above four coarse units is a count of those instances. The switches sit in the drains,
so their own offsets only move a drain voltage.

| Part | Devices | Why |
|---|---|---|
| reference | four 1-fin NMOS, 350 nm, 2.5 uA each | one coarse unit is IREF / 16 (0.625 uA at 10 uA) |
| coarse bits 0 to 4 | the same device: four in series, two in series, one, two, four | bits 0 and 1 average their offsets over the stack |
| coarse bits 5 to 7 | seven legs of eight devices (32 units), switched as a thermometer | a carry at 64, 128 or 192 moves one leg, not 255 units |
| PMOS turn-round | 8 + 8 instances of 16 fins, 42 nm | VSG near 0.3 V at the top code, which leaves the sinks their headroom |
| fine reference and base | 10 x 10 and 12 x 7 fins, 750 nm | one fin is 1 % of the coarse current |
| fine bit 0 | one 1-fin device | 1 % |
| fine bits 1 to 4 | fifteen legs of two 1-fin devices, switched as a thermometer | each step adds one leg, so no step depends on a large binary weight |
| charge output | 8 + 8 instances of 12 fins, 42 nm | shared by every code, so its offsets are a gain error only |
| discharge output | a PMOS turn-round and an NMOS pair, 8 + 8 instances of 8 fins each | as the charge output |

The thermometer legs need no decoder. Each leg is switched by a series-parallel network of NMOS
switches on the code bits themselves that conducts when the code is at least the leg's number. For
coarse leg 5 that is bit 7 in series with bit 6 or bit 5. The coarse networks take 17 switches a DAC
and the fine networks 49.

A +20 mV offset moves one coarse device by 16 % at tt (gm/ID of 8 /V, one device at the reference's
bias, hand run on 2026-12-22). The reference sits at VGS 0.477 V at tt and 0.504 V at ss. The FDCC
now holds 788 FinFETs, against 384 before.

## Headroom

The sinks, the fine legs and the output devices share 0.665 V at ss. At the top code (255, fine 31) at
ss the last coarse leg has 0.340 V on its drain, the fine legs 0.249 V under a gate at 0.525 V, and the
charge output holds its current to the upper trip (0.456 V). The top of the range still compresses.
The DAC current over the code map's is 1.11 at coarse 34 and 0.77 at coarse 255 at ss, 1.07 and 0.88
at tt and 1.08 and 0.93 at ff (DAC bench, schematic, nominal, 2026-12-22). The unit test of the code
map carries these gains.

## Figures

The DAC bench (`SIGNOFF_CORNER=C python3 benches/dac_currents.py`, schematic, 2026-12-22) reads both DACs
at each corner's trip levels, at every coarse table code at fine 0 and 31 and over whole fine sweeps at
coarse 34, 56, 94, 161 and 255. Reach is the fine sweep of a level over the next level at fine 0,
divided by 1.2 x 1.03 (the widest window with 3 % spare), so it must be at least 1.

| Corner | Run | DAC | Fine step (%) | Fine reversals | Largest coarse gap (%) | Coarse reversals | Smallest sweep (%) | Reach | Range |
|---|---|---|---|---|---|---|---|---|---|
| tt | nominal | charge | 0.81 to 1.22 | 0 | 5.6 | 0 | 34.6 | 1.04 | 8.4 |
| tt | nominal | discharge | 0.79 to 1.19 | 0 | 5.4 | 0 | 33.5 | 1.03 | 8.0 |
| tt | seed11 | charge | 0.60 to 3.89 | 0 | 11.2 | 1 | 37.3 | 1.02 | 13.5 |
| tt | seed11 | discharge | 0.60 to 1.56 | 0 | 14.4 | 0 | 35.6 | 0.96 | 9.1 |
| tt | seed29 | charge | 0.46 to 2.13 | 0 | 6.9 | 1 | 33.5 | 1.03 | 7.0 |
| tt | seed29 | discharge | 0.52 to 2.69 | 0 | 7.9 | 0 | 37.6 | 1.06 | 8.5 |
| ss | nominal | charge | 0.69 to 1.21 | 0 | 5.3 | 0 | 30.5 | 1.02 | 6.9 |
| ss | nominal | discharge | 0.71 to 1.19 | 0 | 5.2 | 0 | 31.0 | 1.03 | 6.7 |
| ss | seed11 | charge | 0.62 to 2.87 | 0 | 9.0 | 1 | 34.1 | 1.02 | 9.8 |
| ss | seed11 | discharge | 0.65 to 1.39 | 0 | 11.1 | 0 | 33.2 | 0.99 | 7.4 |
| ss | seed29 | charge | 0.60 to 1.81 | 0 | 5.9 | 0 | 29.1 | 1.02 | 5.8 |
| ss | seed29 | discharge | 0.54 to 2.33 | 0 | 7.0 | 0 | 34.0 | 1.05 | 6.8 |
| ff | nominal | charge | 0.85 to 1.21 | 0 | 5.6 | 0 | 35.6 | 1.04 | 8.7 |
| ff | nominal | discharge | 0.82 to 1.18 | 0 | 5.5 | 0 | 34.4 | 1.03 | 8.3 |
| ff | seed11 | charge | 0.53 to 5.09 | 0 | 13.6 | 1 | 38.8 | 1.01 | 17.0 |
| ff | seed11 | discharge | 0.54 to 1.73 | 0 | 17.6 | 0 | 35.9 | 0.94 | 9.9 |
| ff | seed29 | charge | 0.34 to 2.35 | 0 | 7.6 | 1 | 35.0 | 1.03 | 7.1 |
| ff | seed29 | discharge | 0.48 to 3.08 | 0 | 8.7 | 0 | 39.8 | 1.07 | 9.1 |

The run takes about 2 CPU minutes a corner.

In the FDCC bench the trimmed codes sit well inside both windows. At tt (`signoff sim
signoff/arkclockdiv.toml fdcc --corner tt`, 2026-12-22) its check run puts the charge code 5.1 % and
5.8 % inside the edges and the discharge code 6.2 % and 5.7 %. At ss and ff, run with RST held for 60
CK cycles (`SIGNOFF_CORNER=C python3 benches/fdcc.py` on a copy with that one change, 2026-12-22), the
bench passes with the trimmed code 4.3 % and 5.9 % inside at ss and 5.5 % and 5.1 % at ff, no count
errors, a first period of 20 cycles and a saturated count of 15. One FDCC bench run at tt now takes
358 CPU seconds, against 217 with the first DACs.

## What is short of the targets

With the seeds the fine steps reach 3 to 5 % at coarse 34 and about 2 % at coarse 255, the coarse gaps
reach 11 to 18 % with one reversal a seed, and the reach falls to 0.94. Two limits meet here. A device
well above threshold needs 0.2 to 0.3 V of drain voltage, which 0.665 V leaves to only one stage of
sinks, so every unit sits at gm/ID of 8 /V or more and moves 16 % for one sigma. The fine legs carry 1 %
of a coarse current that moves 7 : 1 over the table, so at low codes they fall back towards moderate
inversion. At low coarse codes one 4-unit device is 5 to 10 % of the level, which no count of such
devices can average away. The chain of mirrors from IREF to C1 also gives each seed its own gain (0.49
to 1.43 of nominal at coarse 34, tt), which only the range can absorb.

The long devices load IREF with about 100 fF of gate, so the DAC needs several nanoseconds after
power-up to reach its current. The FDCC bench releases RST 1 ns after its supplies rise, and its first
charge phase then lasts 14 cycles instead of 10 at every corner. With RST held for 60 CK cycles the
bench passes at tt, ss and ff.
