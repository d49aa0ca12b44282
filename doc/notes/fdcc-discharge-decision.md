# Discharge window read against a trip the trigger cannot reach in half a cycle

The sign-off run of revision 18f3359 counted one FB period of the divider bench 10 + 11 at ss (seed 11,
10 + 10, 5 GHz, schematic). IREF had been stepped down 3.32 %, which moved the discharge current
4.15 %, and the staircase put that code 6.00 % inside its discharge window at IREF 1.00.

## Cause

A discharge packet fills a CK high half, and FB's flip-flop samples the trigger at the next rising
edge, half a cycle later. The windows were read against the trigger's static lower trip (a 40 ns slow
sweep), on the view that half a cycle is long enough for the trigger to follow any level past it
(doc/notes/fdcc-window-trip.md). At ss and 5 GHz it is not. In the failed run's vectors (schematic):

| period | IREF | C1 after the last packet | below the static trip | trigger output past mid-supply | FB |
|---|---|---|---|---|---|
| 1 | 1.00 | 211.6 mV | 26 mV | 74 ps before the edge | on time |
| 2 | 0.967 | 228.6 mV | 9.0 mV | 22 ps before the edge | 48 ps late, on the same edge |
| 3 | 0.967 | 229.2 mV | 8.4 mV | 22 ps before the edge | one cycle late |

With 9 mV of overdrive the trigger's output took 72 ps from the ramp's crossing of the static trip to mid-supply, and the flip-flop only just took it (period 2) or missed it (period 3). The window's real low edge
lay near −4.2 %, not −6.0 %. The trim centred the code in the static window, so its real low-side
margin was about 2 %.

## Fix

The discharge window is now read against a decision level that the bench measures (`fdcc.decision_level`).
Eighteen copies of the trigger, each with the gates it drives in the FDCC (the pull-up NAND2, the
pull-down OAI21 and their output devices), the FB flip-flop and its inverter, are fed the run's last
two discharge packets with CK as recorded. Each copy's travel from the top is scaled so that the ramp
ends at its own level, from 30 mV below the static trip to 4 mV above it in 2 mV steps. A copy
follows if its FB falls before the next CK edge. The decision level lies midway between the highest
level that FB followed and the next one up. The deck runs in about 10 to 18 CPU seconds at ss.

The deck starts from rest, with the supply, the top and the ramp rising from zero together, and each
copy's input is driven through 100 Ω. Three starts failed first. From the operating point with the
inputs at the top, it did not converge at ff (seed 29, 7 + 10). From rest with the inputs straight on
the scaling sources, it stalled at ss (seed 11, 10 + 10) on the highest copy's source. With the supply
stepped at time zero, it stalled at ff. A run that still stalls is made once more with 1 TΩ from every
node to ground.

Each probe run of the divider bench has its own decision level. The logic's search reads its windows
against it, and the check at the split's codes reads its margins against the level of the split's
last probe. A drift point or a CK offset case measures its own level. The FDCC bench's trim does the
same from its read run and its check run, and so does the loop bench's trim of the FDCC codes.

## Results

Built from the failed run's vectors, the copies gave 226.6 mV for periods 1, 2 and 4 (IREF 1.00,
0.967 and 1.033). Period 2 then sits 0.17 % beyond the edge, where the run counted it late but on
the same edge, so the copies err by less than half a percent, on the safe side. The copies' small
cells draw their own mismatch, not the DUT's.

Hand runs of the divider bench at each corner (`SIGNOFF_CORNER=C python3 benches/divider.py --jobs 8`,
schematic, nominal and seeds 11 and 29, the four extreme splits, 2026-12-25, three corners side by side
with the FDCC benches on 8 run slots) found no miscounts and no reset errors:

| Corner | Least margin | Decision level below the static trip (3.5 / 4.25 / 5 GHz) | Decision CPU | Bench CPU |
|---|---|---|---|---|
| tt | 4.68 % (nominal, 10 + 7, charge) | 3 / 5 / 7 mV | 217 s | 2794 s |
| ss | 5.09 % (seed 11, 10 + 7, charge) | 5 to 7 / 7 to 9 / 11 to 13 mV | 220 s | 2691 s |
| ff | 3.94 % (seed 29, 10 + 7, charge) | 1 / 3 / 5 mV | 313 s | 4117 s |

The sign-off run of 18f3359 read 4.67, 4.71 and 3.93 %. Seed 11 at ss, 10 + 10 was trimmed to
IDIS 6118, not 5831. Its discharge edges sat at −6.53 and +5.73 %, and the IREF steps moved its
current 4.17 %. None of the 24 decision decks a corner had to be made again.

## Charge side, open

The charge is still read at a deadline: the CK edge less the flip-flop's resolve time. The resolve
time is measured where the trigger switched early in a low half. A hand run of seeds 7, 19 and 31 at
ss, 10 + 10 (doc/divider.md) counted seed 31 one period 9 + 10 at IREF +3.04 %. That period's own
staircase put it 1.21 % inside the charge window's high edge. The trigger's output crossed mid-supply
18 ps before the edge, 11 ps after the deadline, and the flip-flop still took it. A measured decision
for the charge is not built. Copies fed the last charge packets, with FB rising at the edge, would
give it.
