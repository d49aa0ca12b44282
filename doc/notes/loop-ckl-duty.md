# Loop at N = 19, ss, lost its count from the first FB period

The loop bench at ss, N = 19 = 10 + 9, failed in its transistor run, on the schematic with the CKL tap
as it was (one 5p/4n inverter into a 10p/8n one). It was run by hand as
`SIGNOFF_CORNER=ss python3 benches/loop.py --modulus 19 --split 10 9 --no-spur` on 2026-12-23. The
settling run locked as usual (lock cycle 16, asserted at 30). The transistor run went as follows.

| REF cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| TDC error (codes) | 22 | 22 | 20 | 24 | 24 | 24 | 24 | 24 | 24 | 24 |
| FINE | 216 | 264 | 267 | 283 | 291 | 300 | 308 | 317 | 325 | 334 |

The FB periods from the RST release counted 9 + 9, 10 + 9, 10 + 9 and then 9 + 9 to the end.

## Cause

The FDCC charges C1 while CK is low, so a charge packet is as long as CK's low half. The loop bench
takes the FDCC codes from the FDCC bench's trim, whose CK comes from a pulse through two kit
inverters, and the loop clocks the FDCC from the DCO's CKL tap. The two clocks differ, as read from
the trim's check run and from the failed transistor run's own CKL waveform at ss.

| Clock into the FDCC at ss, 4.75 GHz | Duty (high) | Rise, fall (20 to 80 %) |
|---|---|---|
| FDCC bench, kit inverters (trim at 10 + 9) | 50.63 % | 5.5 ps, 5.1 ps |
| Loop, CKL tap as it was | 49.61 % | 6.6 ps, 5.9 ps |

CK's low half was therefore 2.0 % longer in the loop than in the trim, which took 2 points of the
trim's +5.40 % on the charge side. The first charge phase after the RST release counted 9 cycles,
so the first FB edge came a DCO period (22 TDC codes) early. With the acquisition gear still on, the
loop answered with 48 FINE codes, which slowed the DCO by about 1.5 % and lengthened every packet
further. From the fourth period on every charge phase counted 9, and the error stayed at the end of
the TDC's range while FINE ran up.

The tap also carried a large duty offset under mismatch. One pair of single devices at its input
sees the ring node's slow edges (30 to 35 ps at ss), and the tap bench gives a duty shift of
1.19 % a sigma of threshold offset, 2.38 % of packet width a sigma, with opposite signs for charge
and discharge.

## Fix

The CKL tap is built for its load of 33 fins and for a duty that offsets move little. Its first stage
is 20 single-fin PMOS and 18 single-fin NMOS, each its own instance, so their offsets average, and
the second stage is 6 PMOS and 5 NMOS of 4 fins, split for the same reason. The ring node's gate
load (Nc1n, Nc1p) is 14 fins smaller on each side, so the ring keeps its frequency within 0.05 %.
The CKO tap keeps the old sizes as its own subcircuit, dco_tap_out, because it drives only the
output buffer's 6 fins.

| CKL tap at ss, band 26, FINE 212 (tap bench) | As it was | Now |
|---|---|---|
| Duty (high) | 49.60 % | 50.13 % |
| Duty shift a sigma | 1.19 % | 0.28 % |
| Packet shift a sigma | 2.38 % | 0.55 % |
| Rise, fall into the loop's CKL load | 6.3 ps, 5.6 ps | 3.7 ps, 3.2 ps |
| Share of the duty sigma, input stage PMOS, NMOS | 0.75 %, 0.86 % | 0.16 %, 0.20 % |
| Share of the duty sigma, output stage PMOS, NMOS | 0.22 %, 0.25 % | 0.06 %, 0.08 % |

The tap bench (`make tap CORNER=ss`, 2026-12-23, schematic) drives the tap from the DCO itself into
the FDCC held in reset, the disabled prescaler and the TDC's input select. It moves every device of
one group (input or output stage, PMOS or NMOS) by 20 mV over the square root of the group's count
in both directions, which gives that group's share of the duty sigma, and adds the shares in root
sum of squares.

The same loop run with the new tap (2026-12-23, same command) locked: every FB period counted 10 + 9
from the RST release, the first TDC error was 0 and the step at cycle 3 was corrected with the right
sign. The loop bench still trims the FDCC on the kit-inverter clock, which at ss is 0.5 % of duty
from the new CKL, so the loop keeps about 4.4 % of the trim's 5.40 %. A trim clocked through the tap,
as the logic's calibration is in the chip, has not been built into the loop bench.

The DCO bench at tt with the new tap (`signoff sim signoff/arkclockdiv.toml dco --corner tt`,
2026-12-23, schematic) moved no row. It was not run at ss or ff.

| Row at tt | Before (README) | New tap |
|---|---|---|
| dco_low (GHz) | 2.536 | 2.537 |
| dco_high (GHz) | 7.564 | 7.567 |
| dco_overlap (%) | 68.27 | 68.28 |
| dco_fine_step (MHz) | 1.675 | 1.665 |
| dco_fine_reversals | 0 | 0 |
| dco_fine_range (%) | 13.78 | 13.77 |
