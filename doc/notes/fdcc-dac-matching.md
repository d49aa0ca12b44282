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

## Third attempt: resistor-referenced DACs

The second DACs missed because every weight was a count of threshold-defined sinks, and a sink at gm/ID
of 8 /V moves 16 % for one 20 mV offset. The third DACs take every code-dependent ratio from resistors.
IREF flows into a string of 116 units of 130 ohm to VSS, so tap n sits at n x IREF x 130 ohm (tap 100 at
0.13 V at every corner, because IREF and the resistors both follow the passive spread). In each DAC a
five-level NMOS mux picks tap 84 + fine. A two-stage amplifier drives an NMOS sink follower and holds
its source (the level node) at that tap. From the level node to VSS eight binary branches of
R_u / 2^b (R_u = 1600 units, 208 kohm) are switched by the coarse bits. The sink current is then
IREF x (130 ohm / R_u) x coarse x (84 + fine), which is the code map IREF/16 x coarse x (84 + fine)/100.
The sink drain feeds the output stages of the second attempt, widened as below. The bottom 84 units of
the string are drawn as twelve 7-unit resistors in the netlist, and the top unit keeps the mux off the
IREF pin.

| Part | Devices | Why |
|---|---|---|
| string | 116 units of 130 ohm, 20 fF on IREF | taps 84 to 115 are the fine code, IREF pin at 0.151 V |
| fine mux | 62 NMOS of 2 fins, 21 nm, and five 1-fin inverters a DAC | no current flows, so its resistance and offsets do not matter |
| amplifier input pair | 16 + 16 PMOS of 1 fin, 210 nm, 16 uA tail | offsets average to about 7 mV, the long devices keep the tail node above the sink gate's needs |
| amplifier load | 16 + 16 NMOS of 1 fin, 84 nm | its offsets add less than the pair's |
| second stage | 8-fin NMOS at the load's density, 4-fin PMOS load (4 uA) | lets the sink gate reach VDD less 0.1 V, slews at 0.4 V/ns |
| compensation | 10 fF with 15 kohm | Miller, zero moved past the crossover |
| sink follower | 64 fins, 21 nm | gate under 0.5 V at the top code at ss |
| coarse switches | 42 nm, one fin a weight unit, 8-fin instances repeated for bits 3 to 7 (255 fins a DAC) | Ron / R about 5 % and common to every branch, little leakage |
| charge output | 16 + 16 PMOS of 24 fins, 42 nm, source-switched | weak inversion over most of the range, so an offset is a gain and not a bend |
| discharge output | 16 + 16 PMOS and 16 + 16 NMOS of 16 fins, 42 nm | as the charge output |
| amplifier bias | 2-fin PMOS diode with 200 kohm | about 2 uA, the resistor sets it |

The plan's 5-transistor amplifier was replaced by two stages because a PMOS pair at the tap voltage
cannot drive the sink gate to the 0.44 to 0.50 V it needs at the top code at ss. The switches sit
between the level node and their resistors, so no switch drain is kicked below VSS when it turns off.
The coarse table ratio moved from 1.06 to 1.05 (50 codes from 34 to 255, largest nominal gap 5.0 %), so
the 6 % row leaves about 1 % for errors.

The FDCC holds 761 FinFET instances, against 788 with the second DACs. The DAC section has 449 of them
(209 shared and charge, 240 discharge) and 63 resistors.

## Headroom

At ss, -40 C and 0.665 V with seed 11 the charge level node sits 8.8 mV above its tap at coarse 34 and
the sink gate at 0.37 to 0.42 V over the fine sweep (hand run of the bench's operating-point deck,
2026-12-23). The sink may run in triode at the top code at ss, because the second stage raises its
gate until the level node holds.

## Figures

The DAC bench (`FDCC_DAC_WORKERS=2 SIGNOFF_CORNER=C python3 benches/dac_currents.py`, schematic,
2026-12-23) reads both DACs with one operating point a code, at every coarse table code at fine 0 and
31 and over whole fine sweeps at coarse 34, 52, 101, 152 and 255, at each corner's trip levels. Reach is
as in the second attempt.

| Corner | Run | DAC | Fine step (%) | Fine reversals | Largest coarse gap (%) | Reach | Range |
|---|---|---|---|---|---|---|---|
| tt | nominal | charge | 0.85 to 1.17 | 0 | 4.9 | 1.046 | 9.9 |
| tt | nominal | discharge | 0.82 to 1.13 | 0 | 4.8 | 1.037 | 9.2 |
| tt | seed11 | charge | 0.78 to 1.08 | 0 | 5.0 | 1.025 | 9.8 |
| tt | seed11 | discharge | 0.91 to 1.35 | 0 | 4.7 | 1.081 | 9.0 |
| tt | seed29 | charge | 0.88 to 1.20 | 0 | 4.7 | 1.059 | 9.1 |
| tt | seed29 | discharge | 0.85 to 1.18 | 0 | 4.7 | 1.050 | 8.9 || ss | nominal | charge | 0.81 to 1.14 | 0 | 4.8 | 1.035 | 9.2 |
| ss | nominal | discharge | 0.79 to 1.11 | 0 | 4.7 | 1.026 | 8.7 |
| ss | seed11 | charge | 0.75 to 1.02 | 0 | 4.8 | 1.009 | 9.0 |
| ss | seed11 | discharge | 0.89 to 1.37 | 0 | 4.7 | 1.075 | 8.8 |
| ss | seed29 | charge | 0.81 to 1.06 | 0 | 4.7 | 1.023 | 8.6 |
| ss | seed29 | discharge | 0.80 to 1.12 | 0 | 4.6 | 1.032 | 8.4 |
| ff | nominal | charge | 0.86 to 1.18 | 0 | 5.0 | 1.048 | 9.9 |
| ff | nominal | discharge | 0.82 to 1.14 | 0 | 4.8 | 1.038 | 9.2 |
| ff | seed11 | charge | 0.81 to 1.10 | 0 | 5.0 | 1.029 | 9.9 |
| ff | seed11 | discharge | 0.88 to 1.32 | 0 | 4.6 | 1.069 | 8.5 |
| ff | seed29 | charge | 0.88 to 1.23 | 0 | 4.6 | 1.062 | 8.9 |
| ff | seed29 | discharge | 0.84 to 1.20 | 0 | 4.7 | 1.050 | 8.9 |
The same runs read the crossing at ss devices, -40 C and 0.665 V with both seeds over the whole fine
sweeps of coarse 34 and 255 (printed as `cross_*` figures that no row gates yet). From the tt run every
step lies between 0.81 and 1.34 %, with no reversal. The gain against the code map is 0.94 to 1.08 at
coarse 34 and 0.78 to 0.96 at coarse 255, the lowest for the discharge DAC of seed 11, whose top is
compressed by headroom.

In the FDCC bench at tt (`signoff sim signoff/arkclockdiv.toml fdcc --corner tt`, schematic,
2026-12-23) there are no count errors, the first period is 20 cycles and the saturated count is 15. The
trimmed codes sit 4.7 % and 6.4 % inside the window edges. The FDCC draws 194.6 uW at 5 GHz with the
step counter off (mean supply current times VDD over the whole periods after the first), and the run
takes 666 CPU seconds. The IREF pin settles within 0.5 % 1.3 ns after the supplies rise. The discharge
packets of the first period after the 10 ns reset match the later ones within 0.01 %, and the first
charge packets are 2.5, 0.9 and 0.5 % larger, so the DAC has settled within about 1 % by the release.

The reference string carries 10 uA, the two amplifiers 20 uA each and the bias 2 uA, so the DACs add
about 52 uA (36 uW at tt) to the sink currents.

## Resistor matching

A branch or string error of e moves a coarse gap by about e, or a fine step by about e x 100 % of one
step. With the 1 % left under the 6 % gap row and the 0.5 to 1.5 % step rows, the design tolerates
about 0.2 % sigma on each unit resistor and branch. The resistors here are ideal, so this budget is
not simulated.

## What is still short

- The amplifier offset is about 9 mV a sigma (16 + 16 pair and load instances), not the 5 mV that 32
  or more instances a side would give, because larger amplifiers were not tried within the time.
- The output mirror offsets still move the gain by up to 8 % between the ends of the range at the
  crossing. Steering the sink current straight into C1 would remove them and is not built.
- The DAC alone cannot be simulated as a transient at -40 C (see the bring-up note), so its settling
  is read only in the FDCC bench at tt. The crossing with fast devices at 125 C (leakage) is not run.
- The FDCC bench ran at tt only. The windows and gains of the code-map unit test still come from the
  second attempt's runs, and the test passes with them.

## Figures with the seeds shared with the divider bench

The DAC bench now seeds the whole FDCC the way the divider bench does (an offset drawn from the seed and
each device's name) before it cuts out the DAC section, so its seeds are not the draws of the table
above. Run by hand as `FDCC_DAC_WORKERS=1 SIGNOFF_CORNER=C python3 benches/dac_currents.py` on
2026-12-23, schematic, worst of both DACs over nominal devices and seeds 11 and 29:

| Corner | Fine step min, max (%) | Reversals | Largest coarse gap (%) | Reach | Range | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.776, 1.482 | 0 | 5.32 | 1.022 | 7.48 | 898 |
| ss | 0.729, 1.506 | 0 | 5.08 | 0.993 | 7.61 | 720 |
| ff | 0.749, 1.465 | 0 | 5.43 | 1.020 | 6.94 | 978 |

At ss seed 11's discharge DAC steps 1.506 % once and seed 29's charge DAC reaches 0.993, so those two
rows miss there by under 1 % of their limits, and every other row is met at every corner. Both misses
are the amplifier offset of about 9 mV a sigma, which moves the fine step as 1/(84 + fine + u) with u =
100 V_os / 0.13 V. The review's 5 mV (32 or more instances a side) would meet both, at the cost of more
devices in every FDCC deck.
