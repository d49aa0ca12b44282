# First FB period one cycle short in the loop after the FDCC DAC redesign

The loop bench at ff, N = 20 (hand run of `SIGNOFF_CORNER=ff python3 benches/loop.py --modulus 20
--split 10 10`, schematic, 2026-12-22), counted a first FB period of 9 + 10 DCO cycles in the transistor
run and in the spur run, so `locked` was 0, the correction sign check failed on the jump, and the spur
run's FINE left the carry by 20 codes at its second cycle. The settling run locked (cycle 16, asserted
at 30, last error 0).

## Cause

The transistor decks released RST 1 ns after power-up. The rebuilt DACs carry about 100 fF of unit
gates on the IREF node and large mirror gates behind it, which settle over some 10 ns. Presetting the
IREF node alone (`.ic` at the FDCC bench's settled voltage) left the mirrors behind it unsettled, and
the first charge ran one packet short.

## Fix

The transistor and spur runs hold RST for 10 ns after power-up, as the FDCC bench does, with the IREF
node still preset.

## Release at 3 ns with the resistor-referenced DACs

The third DACs (doc/notes/fdcc-dac-matching.md) settle behind a preset IREF node within the divider
bench's 2 ns: its checks count every first period right at every corner and sample from a release 2 ns
after power-up with only the IREF node preset. The loop's transistor and spur runs now release RST 3 ns
after power-up (a nanosecond more for the DCO, enabled at 0.14 ns), which takes 7 ns off each deck
(doc/notes/ci-time.md). Hand runs of `benches/loop.py` at N = 20 on 2026-12-23 (schematic) with the
3 ns release counted a first period of 20 and no miscount in the transistor and spur runs at ss and ff,
and locked at both.
