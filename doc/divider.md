# Divider bench

The divider bench (`benches/divider.py`) shows that the FDCC counts its split after the logic's trim,
with its DAC currents 3 % off either way, on transistors, at each corner, with nominal devices and
with mismatch. It runs in the sign-off as the command bench `divider` at tt, ss and ff, where it holds
the rows `divider_margin` (at least 3 %), `divider_count` (no miscounted period) and `divider_reset` (no
wrong first period after RST at any phase of CK, no move of FB while RST is held). Each corner runs
the four extreme splits, 7 + 7, 10 + 10, 7 + 10 and 10 + 7, for three samples: nominal devices and
seeds 11 and 29.

## Samples

A seeded sample puts a threshold offset with a 20 mV sigma on every FinFET instance of the FDCC and of
the DCO's CKL tap (`ngrun.seeded_netlist`). The cells placed once (`fdcc`, its trigger `fdcc_trigger`
and `dco_tap`) carry an explicit `delvtrand` on each line, drawn in Python from the seed, the cell and
the device's name. A device therefore has the same offset in every deck that holds it. The small cells
that `fdcc` repeats (gates, flip-flops, latches) keep ngspice's own draw an instance, which follows
`.option seed`. The DAC bench seeds the FDCC the same way before it cuts out the DAC section, so for
a given seed the DAC bench and the divider bench read the same DAC.

The trigger carries fixed offsets too, so that the slow sweep of the trigger alone shows the sample's
own static trips. The discharge window is read against a decision level that copies of the trigger
and the FB flip-flop read from each probe run (`fdcc.decision_level`): the lowest level that FB follows
at the CK edge half a cycle after the last packet. At ss and 5 GHz it lies 11 to 13 mV below the static
lower trip (doc/notes/fdcc-discharge-decision.md).

## CK through the CKL tap

CK reaches the FDCC as it does in the loop, through `dco_tap` on the DCO's ring node r1, seeded with
the FDCC. The tap drives the FDCC's CK input and two gate pairs with the fins of the TDC's CKL input and
the prescaler's CK input, which the bench reads from circuits/tdc.sp and circuits/prescaler.sp (today
2p/2n and 1p/2n).

The ring node is rebuilt from a short DCO run at the corner. For each CK frequency the bench picks the
band that holds it with FINE nearest 256 on the corner's tuning curves (tests/cases/plant_CORNER.toml),
runs the DCO for eight cycles and keeps the last period of r1 at 64 points. Its first seven harmonics
drive the node as series sine sources through 100 Ω into 200 fF (a ring stage's output resistance and
the node's load), each harmonic leading by that RC, so the node follows the recorded waveform at the
split's own frequency. At tt and 5 GHz the node's 20 to 80 % edges take about 15 % of the period
(30 ps), far slower than the 4 ps edge of a bench clock.

## How a split is trimmed and checked

For every sample:

1. A slow sweep of the trigger alone gives its static trips.
2. A bias run holds RST with CK stopped for 30 ns at a 50 ps step, and every later run starts with the
   IREF node preset to where it settled. The DAC's reference takes some 10 ns to charge from power-up.
   The supplies ramp with a breakpoint every 2 ps and hold with one every 5 ps up to 0.5 ns, because
   the step growing to 50 ps straight after the ramp stalled every bias run at tt and ff while the
   CKL tap's inner node settled; with the breakpoints the run takes 10 to 17 CPU seconds instead of
   the 75 of the 5 ps retry it needed before.
3. The DAC-alone run of the DAC bench (`dac_currents.currents`) reads the sample's own currents at every
   coarse level (fine 0), with each output held at the trip that ends its phase.
4. A probe run at each split releases RST with codes aimed at the centres of the i and k windows and
   reads the C1 staircase of the second period, in 2.6 (i + k) + 4 CK cycles (the FDCC bench's read
   run; 4 (i + k) + 8 if that holds too few periods). The windows of every count follow as ratios of
   the probe's own current. The aim is the FDCC bench's nominal one, carried to the sample through its
   coarse levels: the probe gets the code whose current in the sample's table is the nominal code map's
   current at the nominal aim.
5. The logic's search (`model/trim_search.py`, step for step the RTL's) runs on each probe's windows
   through the sample's table. The table is read along the searches' paths: each DAC run reads the
   codes the searches would still read on the measured table, filled in elsewhere by the coarse level
   times the nominal fine ratio, until no search reads an unmeasured code (two or three runs, 50 to 75
   codes a sample instead of whole fine sweeps of 224 to 320). Each search is then made on measured
   currents alone. A search that ends in the logic's FAIL is printed as such and fails the bench.
6. A second probe at each split runs at the codes step 5 found, and the search is made again on its
   windows (step 5's table reads); only where step 5 ended on the probe's own codes, which a second
   probe would repeat, is it left out. The codes found are read in the table as well, since a search
   ends between the edges it read, and each split's line gives how far its probes sat from the codes
   found (% of the probe's current). This is the trim the bench checks.
7. One check transient a split releases RST at the codes found, with IREF at 1.00, 1 − s and 1 + s of
   nominal for two FB periods each. The step s is sized from the sample's own DAC runs so that each
   DAC's current moves by at least 3 % (below). The check's windows at IREF 1.00 are read against the
   decision level of the split's last probe, which ran at the same codes or within a few percent of
   them; a check with CK off the trim frequency reads its own.

The probe must sit near the window. Part of each packet does not scale with the current (the kick of
the over-charge switch, the charge left on the source node), so a window read through the DAC table
far from its probe comes out a few percent off. With the nominal aim and no carry to the sample, seed
29 at tt had its probe some 29 % above the charge window at i = 10, and the check found the trimmed
code 2 to 3 % off the centre that the table predicted. The carried aim still leaves the first probe 10
to 30 % from the code the search ends on: at ff, seed 29, 10 + 7, the charge probe ICHG 2115 (66/3) sat
10.5 % below the code found, 2216 (69/8), and the check put that code 2.94 % above the window's low
edge and 7.89 % below its high edge, 2.5 % off centre, the one miss of `divider_margin` in the sign-off
run of 7931a8f. A probe run by hand at 2216/2318 on the same sample (2026-12-23, schematic) moved the
search to ICHG 2310 (72/6), and its check gave charge −6.31 and +4.13 %, discharge −9.55 and +9.08 %, no
miscount. The logic reads its counts on the circuit at each code, so the windows read at the codes
themselves are the nearer model of its search; hence step 6.

A cheaper step 6 was tried and not kept (2026-12-23, schematic, hand runs of `SIGNOFF_CORNER=C python3
benches/divider.py --jobs 3` with four loop benches beside them): the seeds' first probes aimed at the
currents the nominal sample's searches had ended on at the same corner, and no second probe where both
codes lay within a bound of the probe. The seeds' first probes then sat 0.0 to 3.0 % from their codes.
At ff with a 3 % bound, one second probe of the seeds' eight ran, in 4664 CPU s against 4958 in the
sign-off run of 1751e52; seed 11, 10 + 7, its charge probe 3.0 % from its code, kept ICHG 2311 (72/7)
and its check read −6.72 and +3.64 %, 1.5 % off the window's centre. At tt with a 2 % bound, two of the
eight ran, in 2624 CPU s against 3189; seed 11, 10 + 7, its charge probe 2.0 % from ICHG 3112 (97/8),
read −6.37 and +4.37 %, 1.0 % off centre, where the sign-off run's second probe had led it to 3110
(97/6) at −5.66 and +5.24 %. The nominal sample's second probes, 0.0 to 1.1 % from their codes, left the
narrow windows (i = 10) 0.2 to 0.8 % off centre. So a probe off its codes by 2 to 3 % reads its windows
about half that far off, not the tenth a straight scaling of the 10 to 30 % case suggests, and the
saving (a sixth of the bench's CPU at tt, a sixteenth at ff) costs up to 0.9 % of a seed's margin, a
fault of the bench and not of the design. Every probe off its codes gets its second probe.

Only the fine tap scales with IREF. The DAC's amplifier holds the level node at the tap plus its own
offset, so a plain 3 % IREF step moves the current by 3 % × V_tap / (V_tap + V_os). Every DAC run of
the bench therefore also reads each DAC's tap and level node at every code, and the check's step is
s = 3 % × the larger of (V_tap + V_os) / V_tap over the two DACs at the codes found. The other DAC then
moves by a little more than 3 %. For example a charge DAC at fine 16 (V_tap = 0.13 V) whose level node
sits 8.8 mV high needs s = 3.20 %. Each check's line gives both offsets, s and the current step of each
DAC, and `current_step_min_pct` is the least current step over every check. The current steps come
from the measured offsets through the formula above; the mirror's bend is not in them.

The margin of a phase is the lesser distance, in current, from the code's current to either edge of
its window, read from the check's staircase in the second period (IREF 1.00). `margin_pct` is the least
over splits, phases and samples, and `count_errors` counts every FB period of every check whose phases
are not (i, k). A period that has not ended a cycle after it should have counts as one miscount.

FB is judged only once the supplies are up. Every clocked deck ramps its supplies from zero over a
tenth of a CK period, far faster than a real supply, and a sample's FB can pass mid-supply for a moment
while they rise. FB and RST are therefore judged from one CK period after the ramp (`supply_up`). From
then until the release FB must stay low, and each crossing counts as a miscount of that check (its
line gives them as `FB moves while RST held`). The FDCC bench and the loop bench's transistor and spur
runs judge FB the same way, from one CK period after their own supply ramps, and count the moves with
their miscounts. The DAC bench runs the DACs alone and has no FB to judge.

Runs cap the time step at 4 ps. At tt, 10 + 10, a 4 ps cap read the probe's windows within 0.2 % of a
2 ps cap for 60 % of the CPU, and a 6 ps cap moved them by 1 %. A run that stalls at the 4 ps cap
("timestep too small") is made again at 2 ps, and its CPU line says so; once a run of a sample has
stalled, the sample's later clocked runs start at 2 ps. At ff every clocked run stalls at 4 ps, after
a step across a fast edge of CK or FB, with a NaN solution that no smaller step clears
(doc/notes/divider-step-stall.md), and all twelve checks stalled at 3.5 ps, so ff runs start at 2.5 ps,
where all twelve checks ran through. A stalled attempt's CPU is counted with the run that replaced it.

A hand run of the bench at ff with the 2.5 ps first cap (2026-12-25, schematic) took 3188 CPU s against
3498 in the sign-off run of 2d3bd18 at 2 ps; one run (seed 11's second probe at 7 + 10) still stalled
and was made again at 2 ps, so that sample's checks ran at 2 ps. Against that sign-off run, window
edges at the same codes moved by up to 0.37 % (nominal 7 + 7, charge, +6.61 to +6.98 %), two searches
ended on other codes (nominal 10 + 10 IDIS 2504 to 2505; seed 11 10 + 10 IDIS 3400 to 3557, margin 5.36
to 5.10 %), every count stayed (i, k) with no miscount, and margin_pct went from 4.13 to 4.10 % (seed 29,
10 + 7, charge). The 2 ps reading is the finer one.

The clocked decks use KLU, which gave the same edges as the default solver within 1 fs for 10 % less
CPU. The nominal sample runs on a netlist with the parallel copies of each FinFET merged into one line
(`ngrun.merged`), and the DAC bench's run merges the DAC section the same way when it carries no
offsets. A seeded sample keeps its copies as drawn, because each copy has an offset of its own.

## RST released at every phase of CK

RST comes from the REF domain, so it falls at any phase of CK, and the reset flip-flop takes it on a CK
rising edge. In reset the over-charge pull-down holds C1, so the first charge phase starts from the
level every later one starts from (doc/notes/fdcc-first-charge-phase.md). The reset case checks this
for every sample at every corner, at the sample's trimmed 7 + 10 codes at 4.25 GHz with IREF at 1.00
(or the first split trimmed when 7 + 10 is not run). It is left out of the `--outside`, `--ck-offset`
and `--drift` runs.

One deck a sample releases RST eight times, each release an eighth of a CK period later in phase than
the one before. After a release the FDCC runs a whole FB period and 3 cycles more, so RST rises again
early in the next charge phase. After every other release it runs on through the next charge phase
too, so RST rises in the discharge phase, with the trigger high and C1 up. RST is then held for
3 1/8 cycles. Each release is judged on three things, and each failure is an error:

- FB stays low while RST is held, from one CK period after RST rises (a raise in the discharge phase
  takes FB down) to the release, and from the supplies' ramp to the first release.
- `clear` falls in a CK high half after the first or the second CK rising edge after the RST pin falls,
  never in a low half, where it would let part of a packet into C1.
- The first whole FB period, counted from the CK rising edge that released `clear`, is exactly (i, k).

`reset_errors` sums the errors over samples and releases. The bench prints each release with the RST
pin's fall as a share of the CK period, the edge `clear` followed, the first period and its errors.

The flip-flop takes the next edge when RST falls inside its setup time, so the first FB edge may come
a cycle later. That cycle is allowed because the logic's alignment takes the first FB edge at whatever
latency the FDCC has, and the trim reads its counts only after three FB rising edges on new codes
(Start-up logic, sections FDCC trim and Alignment, tracking and lock).

`make divider-reset-plant` runs the case at ff, 7 + 10, nominal devices, on a copy whose pull-down
holds nothing in reset while the trigger is high (tests/cases/fdcc_reset_float.patch, the first try of
the design review's R52). The copy must count reset errors. Run by hand on 2026-12-25 (the command's
steps on a copy of the working tree that became this revision), it counted `reset_errors = 4`: after
four of the raises C1 was left up and the first period read 0 + 10, while the same run on the
product counted none (reset case 140 and 142 CPU s, schematic).

## Other cases

| Target | Runs |
|---|---|
| `make divider` | the sign-off's runs by hand at tt, ss and ff |
| `make divider-splits` | all sixteen splits at every corner, nominal and both seeds |
| `make divider-seeds` | the extreme splits with seeds 3, 5, 7, 13, 17, 19, 23 and 31 (`DIVIDER_SEEDS`), the three corners at once |
| `make divider-outside` | `--outside` at tt: ICHG one fine step past its window's high edge, IREF at 1.00, which must miscount |
| `make divider-ck-offset` | `--ck-offset` at ss: the trimmed codes with CK moved both ways by ALIGN's slew, IREF at 1.00 |
| `make divider-offsets` | both trips of the trigger moved by 3 sigma up and down, 7 + 10 and 10 + 7, ss and ff |
| `make divider-reset-plant` | the reset case at ff, 7 + 10, nominal devices, on a copy with the over-charge pull-down of R52's first try, which must count reset errors |
| `make divider-drift` | `--drift` at 10 + 10: trim at tt, then the supply in 10 mV steps to ±50 mV and the temperature to −40, 0, 50, 85 and 125 °C with the codes held |

ALIGN slews FB by 16 TDC stages a REF cycle (rtl/phase_align.sv). With the TDC bench's mean stage delay
at the corner this moves CK off the trim frequency by 16 t_inv / 4 ns: 2.80 % at tt, 3.78 % at ss and
2.18 % at ff. A faster CK shortens every packet as a lower current would.

For the trip cases each trip is set by four repeated weak and four strong devices, so each group's mean
offset has a sigma of 10 mV, and both groups are moved by 3 × 10 mV / √2 in the direction that moves
the level the same way.

## Recorded runs

Every figure below is from the schematic (pre-layout netlists, wire loads of `cw`), with the
resistor-referenced DACs and the CKL tap built for its load, run by hand on 2026-12-23 as
`SIGNOFF_CORNER=C SIGNOFF_DIR=DIR python3 benches/divider.py ARGUMENTS`, several side by side on the
8 cores. The margins are the code's distances from its window's low and high edges, in % of current,
read from the check's staircase.

### Eight more seeds

`make divider-seeds` (seeds 3, 5, 7, 13, 17, 19, 23 and 31 at the four extreme splits, the three
corners at once on five run slots) ran on revision c9c84dd on 2026-12-25, with the FDCC's new reset and
the reset case (its DCO, whose ring the bench copies, still had the fine cells that were withdrawn after it):

| Corner | Least margin | Miscounts | Reset errors | Trim failures | CPU minutes |
|---|---|---|---|---|---|
| tt | 4.56 % (seed 13, 10 + 7, charge) | 0 | 0 | 0 | 162 |
| ss | 4.61 % (seed 5, 10 + 7, charge) | 3 | 0 | 0 | 132 |
| ff | 3.98 % (seed 19, 10 + 7, charge) | 0 | 0 | 0 | 205 |

The three miscounts at ss are at 10 + 10 (5 GHz), for seeds 7, 19 and 31, one period each while IREF
was stepped (a (10, 11) or a (9, 10) period). Those samples' level nodes sat 19 to 36 mV below the
taps, so the IREF step sized for a 3 % move of the worse DAC moved the charge current by 3.73 to
4.20 %, inside the 5.41 to 5.51 % margins that the staircase read at IREF 1.00. The windows therefore
move with IREF by more than the staircase at 1.00 shows, at least at the top of the charge DAC (coarse
codes 231 to 255). They stay a listed miss of these seeds (signoff/pending, `divider_every_split`).

The sign-off run of 18f3359 then miscounted seed 11 at ss, 10 + 10, in the discharge, and the cause was
the discharge window's trip (doc/notes/fdcc-discharge-decision.md). With the window read against the
measured decision level, a hand run of the three seeds at ss, 10 + 10 (`SIGNOFF_CORNER=ss python3
benches/divider.py --jobs 4 --samples seed7 seed19 seed31 --split 10 10`, schematic, 2026-12-25,
1436 CPU s) gave:

| Seed | ICHG | IDIS | Decision level | Charge | Discharge | Current steps | Miscounts |
|---|---|---|---|---|---|---|---|
| 7 | 7397 | 6118 | 225.1 mV | −5.34 +5.78 % | −6.47 +5.89 % | 3.73 and 3.00 % | 0 |
| 19 | 8166 | 4263 | 223.3 mV | −5.46 +5.56 % | −6.48 +5.78 % | 4.20 and 3.00 % | 0 |
| 31 | 7749 | 5322 | 215.9 mV | −5.43 +5.65 % | −6.70 +5.54 % | 4.09 and 3.00 % | 1 |

Seed 31 counted its last period 9 + 10, the second at IREF +3.04 %. That period's own staircase put it
1.21 % inside the charge window's high edge. The trigger's output crossed mid-supply 18 ps before the
CK edge, 11 ps after the deadline that the staircase reads the charge at (the edge less the flip-flop's
resolve time, 28.6 ps, measured where the trigger switched early in a low half), and the flip-flop
still took it. The charge side's deadline is therefore some 10 ps too early near the high edge at ss.
A measured decision for the charge, as for the discharge, would mend it and is not built.

### The four extreme splits

The extreme splits are judged by the sign-off run itself; the hand runs below are records. On the FDCC's second DACs and the CKL tap as it was, the bench's sign-off run at
tt (`signoff sim signoff/arkclockdiv.toml divider --corner tt`, 2026-12-23) gave margin_pct = 3.96
(seed 29, 10 + 7, charge) and count_errors = 0 over the twelve checks, in 1924 CPU seconds (32 CPU
minutes): a probe took 31 to 40 s, a check 89 to 101 s. With the resistor-referenced DACs a probe takes
about 50 s, a check about 120 s and a sample's DAC-alone runs about 160 s, so the bench costs about 45
CPU minutes a corner, above the 25 it was aimed at. The checks are the bulk, and a check cannot be much
shorter than its six FB periods.

The sign-off run of 7931a8f (`.ci/run`, 2026-12-23) gave margin_pct 4.56 % and count_errors 0 at tt
(4702 CPU s), 4.41 % and 0 at ss (3460 CPU s), and 2.94 % and 0 at ff (7298 CPU s, seed 29, 10 + 7,
charge, every ff run made again at the 2 ps step). So `divider_count` is met at every corner and
`divider_margin` misses at ff; the cause is the first probe's distance from the code found (how a split is
trimmed, above).

With the table read along the searches' paths and the probe's short run (the bench as it stood before
the second probe), a hand run at ff (`SIGNOFF_CORNER=ff python3 benches/divider.py --jobs 4`,
2026-12-23) gave the same codes and figures as that sign-off run, 2.94 % at seed 29, 10 + 7, in 3575
CPU s.

With the second probe a split, hand runs of `SIGNOFF_CORNER=C python3 benches/divider.py` on
2026-12-23 (schematic, the three corners and two loop runs side by side) gave:

| Corner | margin_pct, where | count_errors | CPU s |
|---|---|---|---|
| tt | 4.98, nominal, 10 + 7, charge | 0 | 2489 |
| ss | 4.66, seed 11, 10 + 7, charge | 0 | 2377 |
| ff | 4.13, seed 29, 10 + 7, charge | 0 | 3997 |

The sign-off run of 9823269 (`.ci/run` in a fresh clone, 2026-12-23, the same bench, schematic) gave the same
least margins: 4.98 % at tt (nominal, 10 + 7, charge), 4.66 % at ss (seed 11, 10 + 7, charge) and 4.13 %
at ff (seed 29, 10 + 7, charge), and 0 miscounts at every corner, in 2901, 2749 and 4745 CPU s; the run of 4a1906f right after it gave
the same figures in 3467, 3271 and 5408 CPU s. The least
margin of each sample over its four checks was, at tt, ss and ff: nominal 4.98, 4.82 and 4.47 %; seed 11
5.24, 4.66 and 4.69 %; seed 29 5.30, 4.93 and 4.13 %.

So `divider_margin` and `divider_count` are met at every corner on these runs. The bench costs 40 to 67
CPU minutes a corner, above the 25 it was aimed at: a check is 120 s at tt and 180 to 200 s at ff, where
every clocked run takes the 2 ps step, and there are twelve checks and twenty-four probes a corner.

With KLU, the merged nominal netlist and the IREF steps sized from the level-node offsets, a hand run
at ff (`SIGNOFF_CORNER=ff python3 benches/divider.py`, 2026-12-24, schematic, with three other
engineers' runs and a sign-off run on the machine) gave the same codes and figures as the runs above:
margin_pct 4.13 % (seed 29, 10 + 7, charge, ICHG 2310 (72/6) at −6.31 and +4.13 %), count_errors 0 with
all six periods of every check counted, and least margins of 4.47, 4.69 and 4.13 % for nominal devices,
seed 11 and seed 29. It took 3296 CPU s (55 CPU minutes). The merged netlist shows in each sample's
lines: a nominal check took 87 s against 126 to 162 s for a seeded one, a nominal probe 35 to 43 s
against 64 to 78 s, and the nominal DAC run of 50 coarse levels 7 s against 34 to 39 s.

| Sample | Level node off the tap, charge and discharge (mV) | IREF step (%) | Current steps (%) |
|---|---|---|---|
| nominal | −0.0, −0.0 | 3.00 | 3.00, 3.00 |
| seed 11 | +7.6 to +7.8, −20.7 | 3.19 to 3.20 | 3.00, 3.84 to 3.88 |
| seed 29 | +13.5 to +13.7, −7.2 to −7.3 | 3.32 to 3.35 | 3.00, 3.54 to 3.57 |

Every check counted its periods right with these steps (`current_step_min_pct` 3.00). A short hand run
at tt (`--split 10 7 --samples nominal seed29`, same day) gave the nominal sample's 4.98 % at ICHG 3111
(97/7) as before, seed 29 5.42 % with its level nodes +15.4 and −6.8 mV off the taps (IREF steps
3.39 %), no miscount, in 380 CPU s.

### A code one step outside its window

`--outside --split 10 10 --samples nominal` at tt (`make divider-outside`): the search found ICHG 3721
(116/9, fine edges 4 and 14) and IDIS 3401. The check at ICHG 3726, one fine step past the high edge,
counted its first period 9 + 10, a miscount, so `count_errors` = 1 fails the row as it must. The
staircase of its second period still put the code 2.14 % inside, because the first period after RST
starts from the reset level of C1. The run took 421 CPU seconds.

### CK moved by ALIGN's slew

`--ck-offset --split 10 10` at ss (`make divider-ck-offset`), CK 3.78 % either side of 5 GHz with the
codes trimmed at 5 GHz, IREF at 1.00. Every sample miscounts both ways.

| Sample | ICHG | IDIS | CK −3.78 %: phases, least margin | CK +3.78 %: phases, least margin |
|---|---|---|---|---|
| nominal | 5576 (174/8) | 4647 (145/7) | 9 + 10 then 10 + 10, 1.52 % | 10 + 11 twice, 0.25 % |
| seed 11 | 5098 (159/10) | 6119 (191/7) | 9 + 10 then 10 + 10, 1.19 % | 10 + 11 twice, 1.67 % |
| seed 29 | 4875 (152/11) | 4072 (127/8) | 9 + 10 then 10 + 10, 1.72 % | 10 + 11 twice, −0.32 % |

So a slew of 16 TDC stages a REF cycle takes FB off its count, as R25 of the design review predicted.
The slew is the logic's, and the smaller slew or the margin check against it is a logic repair that is
not built; it stands on the pending list. The run took 816 CPU seconds.

### Trip levels at 3 sigma

`--split 7 10 --split 10 7 --samples both_up both_down` at ss (`make divider-offsets`, ss part), both
trips moved together by 3 sigma of a level.

| Case | Trips (mV) | Split | ICHG | IDIS | Charge low, high (%) | Discharge low, high (%) | Miscounts |
|---|---|---|---|---|---|---|---|
| both up | 434.8, 214.3 | 7 + 10 | 6413 (200/13) | 4071 (127/7) | −8.09, +8.56 | −6.61, +5.66 | 0 |
| both up | 434.8, 214.3 | 10 + 7 | 4454 (139/6) | 6410 (200/10) | −6.17, +4.76 | −9.73, +9.64 | 0 |
| both down | 477.2, 256.7 | 7 + 10 | 7401 (231/9) | 3561 (111/9) | −8.29, +8.09 | −5.81, +6.77 | 0 |
| both down | 477.2, 256.7 | 10 + 7 | 4649 (145/9) | 5581 (174/13) | −4.97, +6.04 | −9.58, +10.12 | 0 |

The least margin is 4.76 % and every period counted right, in 1049 CPU seconds (the bench before the
second probe).

The ff part, by hand on 2026-12-23 with the second probe (`SIGNOFF_CORNER=ff python3 benches/divider.py
--split 7 10 --split 10 7 --samples both_up both_down`), trips 461.0 and 304.9 mV with both down:

| Case | Split | ICHG | IDIS | Charge low, high (%) | Discharge low, high (%) | Miscounts |
|---|---|---|---|---|---|---|
| both up | 7 + 10 | 2987 (93/11) | 2216 (69/8) | −8.16, +7.87 | −6.31, +5.55 | 0 |
| both up | 10 + 7 | 2023 (63/7) | 3405 (106/13) | −5.84, +4.76 | −9.02, +9.65 | 0 |
| both down | 7 + 10 | 3401 (106/9) | 2023 (63/7) | −8.67, +7.06 | −6.29, +5.74 | 0 |
| both down | 10 + 7 | 2217 (69/9) | 3116 (97/12) | −6.19, +4.23 | −9.17, +9.67 | 0 |

The least margin is 4.23 % and every period counted right, in 1267 CPU seconds.

### Drift after trim

`make divider-drift DIVIDER_JOBS=5` (2026-12-23, the bench with the second probe, build/divider/drift-tt.log):
trim at tt, 10 + 10, for nominal devices and seeds 11 and 29, then one check a point with the codes
held, the supply moved in 10 mV steps to ±50 mV at 25 °C and the temperature to −40, 0, 50, 85 and
125 °C at 0.70 V.

| Sample | Least margin over 0.68 to 0.72 V (%) | 0.65 V | 0.75 V | −40 °C | 0 °C | 50 °C | 85 °C | 125 °C |
|---|---|---|---|---|---|---|---|---|
| nominal | 3.98 | 1.70, 1 miscount | 0.83, 2 miscounts | −1.08, 2 miscounts | 3.58 | 4.78 | 1.65 | −0.08 |
| seed 11 | 4.23 | 1.28, 1 miscount | 0.81, 2 miscounts | 2.93 | 5.01 | 4.89 | 4.32 | 4.00 |
| seed 29 | 3.42 | 1.26 | 0.09 | −3.90, 2 miscounts | 2.27 | 3.70 | 0.31, 2 miscounts | −2.57, 2 miscounts |

Over all three samples the held codes keep 3 % from both edges from −20 to +20 mV and from 25 to 50 °C
(the bench's `supply_spare_mv` and `temperature_spare_c`), and count every period right from −30 to
+40 mV and from 0 to 50 °C. A window is some 10 % wide and the windows move by several percent over the
supply range and by up to 10 % over the temperature range, so trimmed codes do not hold over the
specification's −40 to 125 °C; the trim has to be made again as the die's temperature moves. The
margins now fall monotonically with temperature on every sample (nominal 1.65 % at 85 °C and −0.08 at
125 °C), so the earlier bench's 85 °C point, worse than its 125 °C one, does not recur; it read the
first period after RST, which starts from C1's reset level.

### Not run on this design

`make divider-splits` and `make divider-seeds` have not been run.
