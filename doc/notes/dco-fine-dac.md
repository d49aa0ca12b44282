# Fine DAC steps at the carries

The fine DAC sits on ring node r3 and is built from cells of one kind. A cell is the overlap
capacitance of a PMOS whose gate is on r3 and whose source, drain and body form a plate. With FINE
high a shunt grounds the plate and the cell loads r3. With FINE low a small pass gate ties the plate
to r3, so nothing is across the capacitor. Bits 6 to 8 are one, two and four identical 64-code
cells. Bits 0 to 5 are single cells scaled from them.

| Part of a cell | Size | Why |
|---|---|---|
| capacitor | 13 fins a code, 6 more a 64 codes and 1 more a cell | the 6 fins a 64 codes make up the plate's own wiring, whose load grows with the cell and loads r3 only while the cell is off; the fin a cell makes up the pass gate's own charge |
| shunt | a fin for every 6 cap fins | holds the plate, so its threshold moves a cell by 0.024 % |
| pass gate | a fin for every 32 codes, at least one | its channel charge while off is the largest mismatch term |
| buffer | 1/16 of the shunt | static, it only sets how fast a cell turns on |

The pass gate cannot shrink below one fin in bits 0 to 3, and its charge while off takes a little of
the step there, so those bits carry 2 or 3 extra cap fins. They were set on the carry steps at band
16, tt, with 12 fins a code (hand runs of the `frequency` function of the DCO bench on the schematic,
2026-12-22), and kept when the code grew to 13 fins.

## Single steps

The DCO bench measures single steps code by code on the band that holds 5.0 GHz nearest mid-range.
It measures both sides of every carry into a multiple of 16 from 128 to 384 and three plain LSB steps,
nominal and at two mismatch seeds with a 20 mV threshold sigma on every FinFET of the DCO. Each code
is read over 16 cycles. The figures below come from one run a code, 16 cycles after 4 to settle. The
bench now steps the codes of a table in place, two runs a table, and drops two edges after each step
(the note "CPU of the DCO, TDC, FDCC and prescaler benches" has the comparison). The step is f(c) − f(c + 1), positive when the DCO
slows as FINE rises.

The figures below are from the schematic, in hand runs of `SIGNOFF_CORNER=<corner> python3
benches/dco.py` on 2026-12-22. Each corner's CPU covers the tuning curves, the preset and the three
step tables.

| Corner | Band | Largest step (nominal, seed11, seed29) | Least step | Reversals | Fine range | Least overlap | CPU |
|---|---|---|---|---|---|---|---|
| tt | 16 | 1.675 MHz at 159, 1.669 at 159, 1.628 at 127 | 1.098 MHz | 0 | 13.8 % | 68.3 % | 1113 s |
| ss | 27 | 1.720 MHz at 159, 1.751 at 159, 1.911 at 127 | 1.176 MHz | 0 | 14.5 % | 69.1 % | 1133 s |
| ff | 10 | 1.660 MHz at 159, 1.660 at 223, 1.660 at 223 | 1.051 MHz | 0 | 12.1 % | 64.9 % | 1211 s |

The largest steps sit at the top of the middle half, where f is highest, and at the carries into odd
multiples of 32. Those carries run 0.3 to 0.37 MHz above their neighbours at every corner, because bit
5 is about 0.2 codes heavy against bits 0 to 4 since the code grew to 13 fins. Taking about 3 fins off
bit 5 should bring them level, but that has not been run. The least margins are the 1.91 MHz step at
ss (seed29, the carry into 128) and the 12.1 % fine range at ff.

## Carry steps of the first designs

The first fine DAC, NMOS gate capacitors switched to ground and spread over all three ring nodes, had
a step of 6 MHz (+2.9 LSB) at the MSB carry. With a bit's switch off, its capacitor floated in series
with the cw of its bottom plate, which took about the same capacitance off every bit, and spreading
the DAC over three nodes doubled that error. The FINE driver also coupled into the plate through the
switch's gate capacitance.

The second DAC moved to one node as PMOS gate capacitors switched to VDD, with one extra fin a bit for
the plate's cw. Its mean step at 5 GHz was 1.55 to 1.58 MHz, but single steps at the large carries
reached 2.5 MHz at tt and 3.1 MHz at ss, because the fixed cw cannot be matched by gate capacitance
that moves with the corner. The floating plate of a bit switched off also settled over about 20 ns.

## Gate capacitors under mismatch

Driving each plate to VDD or VSS from an inverter scaled with the bit removed the floating node and the
cw error. Nominal steps at tt then ran from 1.20 to 1.76 MHz, but the seeds gave 10.7 MHz at the carry
into 256 (seed11), 18.0 MHz at the carry into 128 (seed29) and four reversals down to −7.4 MHz
(DCO bench, schematic, hand run `SIGNOFF_CORNER=tt python3 benches/dco.py` on 2026-12-22).

### Cause

A gate capacitor works in inversion over part of the ring swing, and where that part starts moves with
the threshold. A 20 mV offset moves its charge by about 4 %, and a whole bit was one instance.
+20 mV on the 1025-fin MSB capacitor of the second design slowed band 16 at FINE 256 from 4925.3 to
4908.5 MHz at tt, 11 codes (hand run of the `frequency` function, schematic, 2026-12-22). No
segmentation can average that down within the bench's CPU, because the carry needs well under one
code of error and each added instance costs about 14 ms a run.

### Fix

The cell now uses only the overlap capacitance, which does not move with the threshold (+20 mV on a
3000-fin capacitor moved f by 1 kHz), and switches it with a shunt that is in deep triode when on and
a pass gate that is on only while the cell is off. With a pass gate of 8 fins a 64-code cell, +20 mV
on either pass device moved the cell by 0.11 %, and seed29 still gave 2.10 MHz at the carry into 128
at tt. Two fins bring that to 0.029 %, and the shunt adds 0.024 %, so a 64-code cell moves by about
0.05 % (0.03 codes) for 20 mV on each device (hand runs of the `frequency` function, band 16, tt,
schematic, 2026-12-22).

## Fine range at ff

With 12 cap fins a code the fine range was 13.6 % of f at ss but 11.3 to 11.5 % at ff, under the 12 %
that the band plan needs (DCO bench, schematic, hand runs at ss and ff on 2026-12-22). The overlap
capacitance hardly moves with the corner while the ring's own gate loads grow at ff, so the DAC is a
smaller share of the node there. The cell now has 13 fins a code, which costs about 8 % more step at
ss, where the steps are largest.

## Doubled wire loads

With cw doubled (`signoff sim signoff/arkclockdiv.toml dco --corner tt --at cw=0.3e-15`, 2026-12-22)
the largest single step over the middle half grew from 1.675 MHz to 5.509 MHz, while the band rows moved
little (overlap 68.27 to 67.87 %, fine range 13.78 to 13.59 %). Each cell carried 7 extra fins for one
wire load (0.15 fF) on its plate, whatever its size, so at 0.3 fF every cell lost the same amount of
capacitance, and a carry into a multiple of 64, which swaps one 64-code cell for the six cells of bits
0 to 5, lost five of those amounts.

### Fix: plate wiring in proportion to the cell

The plate's wiring runs the length of its cell, so its load is now cw times the cell's codes / 64 (one
wire load on a 64-code cell, 1/64 of one on the 1-code cell), and the cap fins that make up for it are
in the same proportion. Every cell then loses the same share of its step to the plate wiring at any cw,
and the carries do not move with it.

The first sizing took the old 7 fins a cell as the plate's wire load, so 13 fins a code plus 7 a 64
codes, with bits 0 to 3 keeping their 2 or 3 fins for the pass gate. Every carry came out heavy (DCO
bench by hand, `SIGNOFF_CORNER=tt python3 benches/dco.py` with the corner's header and the circuits of
the working tree, schematic, 2026-12-25): the largest step was 2.23 MHz at c = 127 at tt (2.20 at ff,
2.18 at ss, up to 2.56 with a seed), against 1.66 before. The carries' growth gives the plate's wire
load at about 6 fins: the carry into 160 grew by 0.41 MHz, and removing about 4.5 wire loads and 28
fins from bits 0 to 4 against 0.5 and 4 from bit 5 gives 0.45 MHz at 5.9 fins a wire load. The other
fin of the old 7 was each cell's own, the pass gate's charge, which the one fin of bits 4 and 5 had
carried unnoticed. With 13 fins a code, 6 a 64 codes and 1 a cell (bits 0 to 5: 17, 30, 56, 108, 211,
420; the 64-code cell keeps 839), the same hand runs gave:

| Corner, cw | Largest step (nominal, seed11, seed29) | Least step | Reversals | Fine range | Overlap | CPU |
|---|---|---|---|---|---|---|
| tt, 1× | 1.595 MHz at 127, 1.587 at 200, 1.567 at 200 | 0.915 MHz | 0 | 13.80 % | 68.32 % | 956 s |
| ss, 1× | 1.718 MHz at 200, 1.758 at 200, 1.664 at 200 | 0.906 MHz | 0 | 14.56 % | 69.22 % | 926 s |
| ff, 1× | 1.517 MHz at 223, 1.733 at 127, 1.678 at 127 | 1.028 MHz | 0 | 12.13 % | 64.89 % | 982 s |
| tt, 2× | 1.534 MHz at 200, 1.556 at 159, 1.547 at 127 | 0.953 MHz | 0 | 13.68 % | 68.14 % | 941 s |
| ss, 2× | 1.717 MHz at 200, 1.672 at 200, 1.624 at 200 | 0.985 MHz | 0 | 14.43 % | 68.97 % | 883 s |
| ff, 2× | 1.531 MHz at 223, 1.698 at 159, 1.663 at 127 | 1.050 MHz | 0 | 12.04 % | 64.68 % | 937 s |

At 2× the runs took a header with cw doubled. Against 1.713, 1.909 and 1.669 MHz in the sign-off run of
952127d, the largest step at ss now sits on a plain step (c = 200, bit 0 alone), so the carries are
level with the LSB there; a doubled cw moves the largest step by at most 0.06 MHz at any corner, where it
moved 3.8 MHz at tt before.

### Withdrawn: the plate wiring fell below the specification's wire load

The design review of that sizing (R53) pointed out that the specification puts 0.15 fF on every local
net, and each cell's plate is a local net of its own. The proportional sizing gave the plate of bit 0
only 1/64 of that (2.3 aF), and the carries balanced only because of it. With one wire load on every
plate and that sizing, the reviewer's charge test of the cells (5 GHz, 40 ps edges) read a carry into a
multiple of 64 at about 3.6 codes, 5 to 6 MHz, at every corner. The fine cells went back to the sizing
above (one wire load a plate, 7 fins a cell to make up for it), which meets the rows at 1× and fails
the step at 2× (5.51 MHz at tt).

In this cell the plate's wiring to VSS loads the ring node only while the cell is off, so it takes its
own capacitance off the step. A carry can hold at any wire load only if that wiring grows with the
cell's codes, and with 0.15 fF on the plate of bit 0 that is 0.15 fF a code, about half of a code's
0.275 fF. A cell of 20 fins a code would then step as now at 1×, step about half as far at 2× with
every carry still in place, and put about 75 fF more on r3 at mid-code, so the band plan would have to
be centred again. That design is not built (signoff/pending, `wire_load_doubling`).

The review also found that the bench reads plain steps only at codes 200, 264 and 330, while at ss the
steps grow toward the bottom of the middle half (1.83 MHz on average from 128 to 137 with seed 11, with
two single steps read at 2.2 and 2.0 MHz there), and that its straight-line edges misread a step by
about 0.09 MHz rms where the DCO period is close to a whole number of 2.5 ps time steps (5.0 and
5.33 GHz among them) (design review, R54 and R56).

### The sizing of one wire load a plate, read again

With those two findings mended in the bench (cubic edge crossings, and every step from 128 to 137
read as well), hand runs of the DCO bench with the fine cells back at one wire load a plate
(`SIGNOFF_CORNER=c python3 benches/dco.py`, 2026-12-25, schematic, 1×) gave:

| Corner | Largest step (nominal, seed11, seed29) | Least step | Reversals | Fine range | Overlap |
|---|---|---|---|---|---|
| tt | 1.708 MHz at 128, 1.766 at 129, 1.662 at 131 | 1.073 MHz | 0 | 13.77 % | 68.28 % |
| ss | 1.817 MHz at 131, 1.978 at 131, 1.899 at 127 | 1.157 MHz | 0 | 14.53 % | 69.13 % |
| ff | 1.620 MHz at 159, 1.714 at 159, 1.620 at 131 | 1.012 MHz | 0 | 12.11 % | 64.83 % |

The largest step now sits at the bottom of the middle half at tt and ss, on steps the bench did not
read before, and at ss it leaves 1 % of the 2 MHz limit. The sign-off run of 82da934 on the same cells read 1.713,
1.909 and 1.669 MHz.
