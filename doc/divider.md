# Divider bench

The divider bench (`benches/divider.py`) shows that the FDCC counts its split after the logic's trim,
with its DAC currents 3 % off either way, on transistors, at each corner, with nominal devices and
with mismatch. It runs in the sign-off as the command bench `divider` at tt, ss and ff, where it holds
the rows `divider_margin` (at least 3 %) and `divider_count` (no miscounted period). Each corner runs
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
own static trips. The discharge window is read against the static lower trip, because a discharge is
decided half a cycle after its last packet.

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
3. The DAC-alone run of the DAC bench (`dac_currents.currents`) reads the sample's own currents at every
   coarse level (fine 0), with each output held at the trip that ends its phase.
4. A probe run at each split releases RST with codes aimed at the centres of the i and k windows and
   reads the C1 staircase of the second period. The windows of every count follow as ratios of the
   probe's own current. The aim is the FDCC bench's nominal one, carried to the sample through its
   coarse levels: the probe gets the code whose current in the sample's table is the nominal code map's
   current at the nominal aim.
5. A second DAC run reads the whole fine sweep of each probe's level. The logic's search
   (`model/trim_search.py`, step for step the RTL's) then runs on each probe's windows through the
   sample's table. A search that asks for a level not yet read gets its sweep from a further DAC run.
   A search that ends in the logic's FAIL is printed as such and fails the bench.
6. One check transient a split releases RST at the codes found, with IREF at 1.00, 0.97 and 1.03 of
   nominal for two FB periods each.

The probe must sit near the window. Part of each packet does not scale with the current (the kick of
the over-charge switch, the charge left on the source node), so a window read through the DAC table
far from its probe comes out a few percent off. With the nominal aim and no carry to the sample, seed
29 at tt had its probe some 29 % above the charge window at i = 10, and the check found the trimmed
code 2 to 3 % off the centre that the table predicted.

The margin of a phase is the lesser distance, in current, from the code's current to either edge of
its window, read from the check's staircase in the second period (IREF 1.00). `margin_pct` is the least
over splits, phases and samples, and `count_errors` counts every FB period of every check whose phases
are not (i, k). A period that has not ended a cycle after it should have counts as one miscount.

Runs cap the time step at 4 ps. At tt, 10 + 10, a 4 ps cap read the probe's windows within 0.2 % of a
2 ps cap for 60 % of the CPU, and a 6 ps cap moved them by 1 %. A run that stalls at the 4 ps cap
("timestep too small") is made again at 2 ps, and its CPU line says so. The stalled attempt's own CPU
is not in the total.

## Other cases

| Target | Runs |
|---|---|
| `make divider` | the sign-off's runs by hand at tt, ss and ff |
| `make divider-splits` | all sixteen splits at every corner, nominal and both seeds |
| `make divider-seeds` | the extreme splits with seeds 3, 5, 7 and 13 (`DIVIDER_SEEDS`) |
| `make divider-outside` | `--outside` at tt: ICHG one fine step past its window's high edge, IREF at 1.00, which must miscount |
| `make divider-ck-offset` | `--ck-offset` at ss: the trimmed codes with CK moved both ways by ALIGN's slew, IREF at 1.00 |
| `make divider-offsets` | both trips of the trigger moved by 3 sigma up and down, 7 + 10 and 10 + 7, ss and ff |
| `make divider-drift` | `--drift` at 10 + 10: trim at tt, then the supply in 10 mV steps to ±50 mV and the temperature to −40, 0, 50, 85 and 125 °C with the codes held |

ALIGN slews FB by 16 TDC stages a REF cycle (rtl/phase_align.sv). With the TDC bench's mean stage delay
at the corner this moves CK off the trim frequency by 16 t_inv / 4 ns: 2.80 % at tt, 3.78 % at ss and
2.18 % at ff. A faster CK shortens every packet as a lower current would.

For the trip cases each trip is set by four repeated weak and four strong devices, so each group's mean
offset has a sigma of 10 mV, and both groups are moved by 3 × 10 mV / √2 in the direction that moves
the level the same way.

## Recorded runs

All figures below are from the schematic (pre-layout netlists, wire loads of `cw`), 2026-12-23.

### tt, sign-off run

`signoff sim signoff/arkclockdiv.toml divider --corner tt`: margin_pct = 3.96 (seed 29, 10 + 7, charge),
count_errors = 0, trim_failures = 0, so both rows are met at tt. No search ended in the logic's FAIL.
The margins are the distances of the check's code from its window's low and high edges, in % of
current, read in the second period at IREF 1.00. Every check counted (i, k) in all six periods.

| Sample | Split | Run | ICHG (coarse/fine) | IDIS (coarse/fine) | Charge low, high (%) | Discharge low, high (%) | Margin (%) | Miscounts |
|---|---|---|---|---|---|---|---|---|
| nominal | 7 + 7 | check | 3336 (104/8) | 3341 (104/13) | -9.86, +5.56 | -9.06, +9.54 | 5.56 | 0 |
| nominal | 7 + 10 | check | 4137 (129/9) | 2695 (84/7) | -8.50, +7.47 | -6.28, +5.56 | 5.56 | 0 |
| nominal | 10 + 7 | check | 2696 (84/8) | 4362 (136/10) | -6.21, +4.32 | -9.21, +9.38 | 4.32 | 0 |
| nominal | 10 + 10 | check | 3336 (104/8) | 3177 (99/9) | -6.01, +4.60 | -6.01, +5.95 | 4.60 | 0 |
| seed11 | 7 + 7 | check | 3529 (110/9) | 2570 (80/10) | -9.90, +5.52 | -9.13, +9.46 | 5.52 | 0 |
| seed11 | 7 + 10 | check | 4361 (136/9) | 1990 (62/6) | -8.75, +7.14 | -5.79, +6.16 | 5.79 | 0 |
| seed11 | 10 + 7 | check | 2857 (89/9) | 3338 (104/10) | -6.36, +4.17 | -8.69, +10.03 | 4.17 | 0 |
| seed11 | 10 + 10 | check | 3529 (110/9) | 2438 (76/6) | -6.18, +4.43 | -5.88, +6.07 | 4.43 | 0 |
| seed29 | 7 + 7 | check | 2312 (72/8) | 2705 (84/17) | -10.35, +4.86 | -9.51, +9.04 | 4.86 | 0 |
| seed29 | 7 + 10 | check | 3019 (94/11) | 2090 (65/10) | -9.56, +5.93 | -5.93, +6.04 | 5.93 | 0 |
| seed29 | 10 + 7 | check | 1895 (59/7) | 3723 (116/11) | -6.48, +3.96 | -8.85, +10.01 | 3.96 | 0 |
| seed29 | 10 + 10 | check | 2311 (72/7) | 2695 (84/7) | -6.06, +4.52 | -5.68, +6.32 | 4.52 | 0 |

The run took 1924 CPU seconds (32 CPU minutes). A probe takes 31 to 40 s, a check 89 to 101 s, the
two or three DAC-alone runs of a sample 57 to 65 s in all, and the trips and the bias 14 to 16 s a
sample. The three ring node runs of the DCO took 3 to 5 s each. Seed 11 at 7 + 7 stalled at the 4 ps
cap in both its probe and its check, and the runs at 2 ps took 60 s and 156 s. This is above the
25 CPU minutes a corner that the bench was aimed at. The checks are the bulk (12 of about 96 s), and a
check cannot be much shorter than its six FB periods.

The first sign-off run at tt on the same day, before the probes were aimed through each sample's coarse
levels, gave margin_pct = 2.06 and count_errors = 4, all from seed 29's charge at i = 10 (see the note
on that run in doc/notes). The ring node's 20 to 80 % edges take 14.9 to 15.1 % of the period at tt
(42.5 ps at 3.5 GHz, 30.2 ps at 5 GHz).

### Runs not made yet

The ss run by hand (`SIGNOFF_CORNER=ss python3 benches/divider.py`) was started on 2026-12-23 and is
recorded below only if it finished. The case that must fail (`make divider-outside`), the CK offset
case at ss (`make divider-ck-offset`), ff, every split, the further seeds, the trip offsets and the
drift option of this bench have not been run, so they have no recorded result.

An earlier form of the bench (trim through the nominal code map, CK from a bench source through kit
inverters) recorded the drift after trim at tt, 10 + 10, nominal devices, on 2026-12-22: every period
counted 10 + 10 from −50 to +50 mV of supply and from −40 to 125 °C, with the charge code 1.08 % from
its low edge at 85 °C. That run is not repeated on this bench.

The ss run by hand stopped as a bench fault: the bias run of nominal devices stalled at 116 ps, just
after its supplies finished rising, with "timestep too small, trouble with node xtap.mid" (the CKL
tap's inner node, held by a static ring node). So nothing is recorded at ss, and the bias run must be
made to step at ss before the bench can run there (doc/notes on the divider's bias run).
