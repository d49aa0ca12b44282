# Start-up logic

The logic brings the PLL from reset to a locked, gated-on output clock, and then keeps it there. A
sequencer steps through a band search, a frequency lock that also measures K_dco, the TDC
normalisation, the FDCC trim and the alignment of FB with the TDC set point, and hands FINE to the
loop filter. Each step is a module of its own under the top `pll_logic` (rtl/pll_logic.sv), and every step
that can hang has a timeout or a retry limit that ends in FAIL with a cause code.

Everything runs on REF (250 MHz) except two small parts. The prescaler counter runs on the prescaler
output (up to 1.33 GHz) and hands each capture to REF through a toggle handshake, and the FB edge
monitor runs a four-bit Gray counter on FB that REF samples through a two-flop synchroniser. The
FDCC's I_COUNT and K_COUNT are asynchronous too and are read through synchronisers, only when two
successive samples agree.

The sequencer starts by itself once reset is released: no register write is needed. A write of a new
N and split, or of the restart bit, starts it again.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | REF, 250 MHz |
| rst_n | in | 1 | asynchronous reset request, active low, synchronised inside |
| q | in | 48 | TDC word, Q0 = first stage, counted as it settles and captured on the REF falling edge |
| prescaled | in | 1 | prescaler output (CKL/4 or CKL/8), the counter's clock |
| fb | in | 1 | FDCC output, clocks the FB edge monitor |
| i_count | in | 4 | FDCC charge-phase count, saturating at 15, asynchronous |
| k_count | in | 4 | FDCC discharge-phase count, saturating at 15, asynchronous |
| bus_write | in | 1 | register write strobe, REF domain |
| bus_address | in | 4 | register address |
| bus_write_data | in | 16 | write data |
| bus_read_data | out | 16 | read data of bus_address, registered: valid one REF cycle after the address |
| dco_en | out | 1 | DCO enable |
| band | out | 5 | DCO band |
| fine | out | 9 | DCO fine code (more FINE is slower) |
| tdc_sel | out | 1 | 0: TDC tracks FB, 1: TDC snapshots CKL |
| prescale_en | out | 1 | prescaler on |
| div8 | out | 1 | 1: divide by 8, 0: divide by 4 |
| fdcc_rst | out | 1 | FDCC reset, high holds the FDCC at the start of a charge phase |
| cnt_en | out | 1 | FDCC step counter enable |
| ichg | out | 13 | charge DAC code {coarse[7:0], fine[4:0]} |
| idis | out | 13 | discharge DAC code {coarse[7:0], fine[4:0]} |
| out_en | out | 1 | output clock gate, high only in LOCKED while the lock detector holds lock |
| locked | out | 1 | lock, the same as out_en |
| fail | out | 1 | FAIL state |
| state | out | 4 | sequencer state |
| cause | out | 4 | FAIL cause, 0 while not failed |

## States

| Code | State | What it does | Outputs |
|---|---|---|---|
| 0 | RESET | one cycle after reset is released, then START | everything off, FDCC in reset |
| 1 | START | waits 32 REF cycles for the DCO and the prescaler to run | DCO on, prescaler on at /8, BAND 16, FINE 256 |
| 2 | BAND | binary search of BAND at FINE 256, /8 over 32 REF cycles, target 4N, then two neighbours at /4 over 128 REF cycles, target 32N, keeping the nearer | prescaler on at /8, then /4 |
| 3 | FLL | counts at FINE 64, 448 and the interpolated code, /4 over 128 REF cycles, target 32N, K_dco and the FLL code | prescaler on at /4 |
| 4 | TDCNORM | 64 snapshots of CKL with FINE at least 20 MHz off the FLL code, P = T_dco / t_inv, then G | tdc_sel = 1, prescaler off |
| 5 | TRIM | ICHG and IDIS searched together against i and k, FINE at the FLL code | FDCC running, cnt_en = 1 |
| 6 | ALIGN | FDCC reset for 2 cycles and released on a REF edge, FB slewed into the TDC range, landed on the set point and the centre code corrected by two drift measurements | cnt_en = 0 |
| 7 | TRACK | loop filter and lock detector run, FINE from the filter | |
| 8 | LOCKED | as TRACK, output gate open | out_en = locked = 1 |
| 15 | FAIL | waits for a restart | DCO off, prescaler off, FDCC in reset |

A restart (an accepted write of register 0 or the restart bit) goes to BAND with the output gated. From
RESET, START or FAIL, where the DCO is not yet running or has been stopped, it goes to START. Each part
is reset on entering its state, including a restart that re-enters BAND while BAND runs, and the
prescaler counter is reset at every state change so that no count left running can finish into the
next state.

Loss of lock in LOCKED drops out_en in the same cycle in which the lock detector drops its lock, and
the next cycle the sequencer starts again from BAND with the FDCC in reset. After the number of
re-acquisitions in register 3 the next loss ends in FAIL with cause 10. The count of re-acquisitions is
cleared by a restart.

## Normal operation

### Band search

The count at /8 over 32 REF cycles is f × 16 ns, so the coarse target is 4N. The search sets bits of
BAND from the top, keeping a trial band when its count is at or below the target (the DCO is faster at
a higher band). The last kept trial B then runs below the target plus one count (62.5 MHz), and B + 1,
which is always a rejected trial, runs above the target. If every trial was too fast, band 0 is
counted as a sixth coarse count.

These counts cannot choose between neighbours, whose middles near 5 GHz are only 110 MHz (ss) to
165 MHz (ff) apart. So the prescaler moves to /4 and B is counted again over 128 REF cycles, where a
count is 7.8125 MHz and the target is 32N, as in the frequency lock. If that count is above the
target, B − 1 is counted next, otherwise B + 1, and we keep the band whose count is nearer the target
(the lower band on a tie). Each count is within one count of f × 128 ns, so the nearer band is kept
whenever the two distances differ by more than 15.6 MHz. Band 0 above the target and band 31 below it
have no neighbour on that side and are kept after one fine count.

For example, at tt and N = 20 bands 16 and 17 run at 4949 and 5087 MHz at FINE 256 (plant values from
the DCO bench). The target counts 640, band 16 counts 633 and band 17 counts 651, so band 16 is kept
and the loop settles about 33 codes (51 MHz at 1.53 MHz a code) below the middle of FINE.

The prescaler counter's own domain is reset when the ratio changes, as it is on a state change,
because the prescaler output can carry a short pulse at the switch. The two fine counts take about
280 REF cycles (1.1 µs).

The target is out of range, FAIL cause 2, when band 0 counts more than 4N or band 31 counts less. One
coarse count is 62.5 MHz, so a target within a count of an end band's mid-FINE frequency can fall on
either side of this rule.

### Frequency lock and K_dco

At /4 over 128 REF cycles one count is 7.8125 MHz and the target is 32N. We count at FINE 64 (c1)
and 448 (c2). The difference c = c1 − c2 must be 24 or more, else FAIL cause 3. A smaller count means
a FINE range under 250 MHz, well short of the 12 % of f the DCO is built for (420 MHz at 3.5 GHz),
and the count's resolution alone would spoil G by 8 %. The code is interpolated along the chord,
F = 64 + 384 (c1 − 32N) / c, clamped to the FINE range, and counted once more (c3). The second interpolation from there, F' = F + 384 (c3 − 32N) / c, is the FLL code,
which must lie between 32 and 479 (outside it the lock detector's rail limit would drop lock at once),
else FAIL cause 3. Both steps round to the nearest code.

The chord's slope is not the slope at F'. For a period linear in FINE, as the DCO bench models the
DCO, the local count difference over 384 codes at F' is exactly c × T² / (c1 c2), with T = 32N. We
compute that factor in Q1.12 with the divider (FAIL cause 3 if it is 2 or more) and keep
k = c × T² / (c1 c2) in Q12.2 as the K_dco count. For example, at 5 GHz and 1.58 MHz a code, c is
about 78 and k about 312 (78.0 counts).

The FLL code lands within one count (7.8 MHz) of the target, since the last count was taken a few
codes away. The TDCNORM offset is 21 MHz in FINE codes, ceil(4129 / k), which is 14 codes for k = 312.
The extra megahertz keeps the offset at 20 MHz or more when k reads up to 5 % high.

### TDC normalisation

FINE moves by the offset away from the nearer rail and the TDC snapshots CKL (tdc_sel = 1). With a
residual FLL error of at most 7.8 MHz, at least 12 MHz of beat remains, so the sampling phase walks at
least three DCO periods over the 64 snapshots.

Each word first passes a majority of five neighbouring stages, which removes bubbles of one or two
stages. The word is mirrored at its ends, so a bubble in stage 0 or 47 is removed too, at the price
that an edge between stages 0 and 1 is lost (its run is then not whole). A whole run is bounded by a
transition on both sides inside the 48 stages. We sum the lengths and numbers of whole high and low
runs over the 64 words. Fewer than 8 whole runs of either polarity is FAIL cause 4. Then

    P = mean high run + mean low run   (stages, Q7.6)
    G = 32 × 384 / (P × k / 4)         (FINE codes a TDC code, Q4.8)

computed as G = 3 × 2^28 / (P × k) with P in Q7.6 and k in Q12.2. G must fit Q4.8 (1 to 4095), else
FAIL cause 4. The lock detector's jump limit, half a DCO period in TDC codes, is P / 2 rounded down.

### FDCC trim

ICHG is trimmed against I_COUNT and IDIS against K_COUNT at the same time, each by its own search,
with one reading of both counts serving both. A count falls as the current rises, and 15 means
15 or more. For each DAC:

1. Bisect the 40 coarse codes of the generated table (the package in rtl/coarse_codes.sv, written by
   `make -C rtl coarse_codes.sv` from the code map) for the highest code whose count at fine 0 is
   still above the target. If even the lowest coarse code counts at or below it, no coarse code holds
   the window: FAIL cause 6.
2. Bisect fine 1 to 31 for both window edges: e1, the lowest fine code counting at most the target,
   and e2, the lowest counting below it. Each reading narrows both searches. If either edge lies beyond
   fine 31 the sweep does not hold the window: FAIL cause 6.
3. The code is the centre, fine (e1 + e2) / 2.

Since coarse levels are at most 6 % apart and the fine sweep spans 84 % to 115 %, the highest coarse
code still above the target at fine 0 always holds the window. A trim takes 6 coarse readings and up
to 10 fine ones, then the centred codes are read once more and must count exactly i and k. A reading
that is not monotonic with the others, a window with no code in it (e2 = e1), or a wrong final count
starts the whole trim again, and the third failure is FAIL cause 7.

A reading is taken only after three FB rising edges on the new codes, so that two whole FB periods ran
on them. That also covers the FDCC step counter, whose first counts after CNT_EN rises can be short.
Edges are counted only after a holdoff of three REF cycles from the change, because the FB monitor
reports an edge three or four REF cycles after it happened. The synchronised counts are then accepted when
two successive samples agree, and 8 disagreements in one reading are FAIL cause 7. No three edges
within 64 REF cycles of a code change is FAIL cause 5 (IREF absent, for one).

### Alignment, tracking and lock

ALIGN holds the FDCC in reset for two REF cycles and releases it on a REF edge. The first FB edge then
comes at a phase set by the FDCC's own latency, which the logic does not know. FINE is set 16 G codes
below the FLL code (clamped at 0), so FB runs ahead of REF by 16 TDC stages every REF cycle, and the
TDC words are watched for a rising edge in range: Q0 = 1 and Q47 = 0. A falling edge in range shows
Q0 = 0 and Q47 = 1 and is not taken.

From the first rising edge in range, phase_align (rtl/phase_align.sv) lands the edge on the set point,
the edge between TDC codes 24 and 25, and measures the frequency error that the FLL left. The latency
matters here. A sample shows where the edge was one REF cycle before the FINE code set from it can act,
so each landing allows for the drift d of that cycle. A landing is one REF cycle of

    FINE = C' + G (p − 24.5 + d)

where p is the ones count of the sample, C' the new centre code and d in stages a cycle. While
slewing, d is 15/16 of the slew, because the TDC window closes a few hundred ps after REF and part of
each move already comes from the next code. After a landing FINE returns to the centre C and the ones
count is followed for 8 cycles, then after a second landing for 16. A drift of D stages over M cycles
is a frequency error of G D / M FINE codes, so the centre moves by that, C' = C + G D / M, and the
landing uses d = D / M. The landing itself is the only product of the sample in the half cycle after
the TDC capture, (2 rate + 8 e) G with the rate in 1/16 of a stage a cycle and e the half-code error
of the loop filter below. The centre moves to C' one cycle later, from the rate registered at the
landing, and FINE follows it. After the second measurement the loop filter is loaded with C' as its
preset one cycle after that, and TRACK starts with the first sample in TRACK on the set point. The
preset stands in for a preloaded integrator, because the filter adds its base code and its integrator
to FINE alike.

The measurement resolves 1/16 of a stage a cycle and a FINE code is 1/G of a stage a cycle (0.1 to
0.25), so the centre lands within about a code of the frequency that holds N × REF. The proportional
path's standing error from the rest is about one TDC code in the acquisition gear, and the integral path removes it.
The first measurement is the short one because the FLL's residual, up to one count (7.8 MHz), can walk
the edge by 1.6 stages a cycle at ff and N = 14, and the edge must stay in range. An edge that leaves
the range during a measurement sends ALIGN back to slewing from the present centre. No FB edge within
64 cycles of the release is FAIL cause 5, and ALIGN not done within 256 cycles is FAIL cause 8.
ALIGN takes about 50 REF cycles.

TRACK runs the loop filter with G, α and β and the lock detector with LOCK_COUNT. The detector counts a
sample as good when it lies within 4.5 codes of the set point, |e| ≤ 2 LOCK_TOL + 1 = 9 half codes,
the same on both sides of the code edge. Its jump test for loss of lock compares the whole-code errors
p − 24 of successive samples. Until the detector declares lock the filter runs in an acquisition gear,
with α and β shifted up by the shifts in register 3 (×2 and ×16 by default, each held at 255), and
from lock on it runs at the tracking pair. The tracking
pair sets the loop's bandwidth and peaking. The gear lets the same loop pull in a start error that the
tracking pair would take 50 REF cycles or more to settle, for example after a re-acquisition or from
the preset codes of the closed-loop decks, which use the same gear through loop_core. The proportional
step at the gear change is at most (αacq − α) G × 4.5 codes / 256, about 4 FINE codes at tt. If TRACK
does not lock within 512 REF cycles, ALIGN runs again, and the third timeout is FAIL cause 9.

### Loop filter

The loop filter (rtl/loop_filter.sv) counts the ones p of the TDC word while the word settles and
registers the count on the REF falling edge. Its set point is the edge between codes 24 and 25, and it
works with the half-code error e = 2p − 49, which is odd (−49 to +47). A sample one code either side
of the edge is therefore ±1 and not 0, so the loop has no dead zone at its set point. The gain products
are registered on every REF rising edge, KP = G α and KI = G β, with α and β geared until lock. FINE
on rising edge k is

    S = 16 e KP + T + A
    FINE = clamp(floor(S / 2^21), 0, 511)

where e is the sample captured on the falling edge before edge k, T = e' KI is the integral step of
the sample before that (e'), and A = I + 2^21 base + 2^13 u was registered on edge k − 1. I is the
integrator, base is the preset of the last load and u the low byte of a 16-bit LFSR. After the update
I takes T, e becomes e', and A is formed again with the next dither. In FINE codes this is

    FINE(k) = clamp(base + floor(e KP / 2^17 + I + u / 256), 0, 511)

with I in FINE codes, summed through the sample before e. A sample therefore moves FINE proportionally on the next
rising edge and enters the integral one edge later, as in the filter before the code-edge set point.
For example, at G = 5.5 (1408) and the tracking α of 37, KP is 52096 and a half code moves FINE by
0.40 code. With β = 12 the integrator gains 0.008 code a half code on every sample.

The dither replaces rounding on the whole proportional-plus-integral sum, because a dither on the
integrator alone or a code-edge set point alone leaves an idle tone (the design review, R18 and R28).
The LFSR is a Fibonacci register on x^16 + x^14 + x^13 + x^11 + 1, shifting towards bit 15 with
s15 ⊕ s13 ⊕ s12 ⊕ s10 into bit 0. It starts at 0xACE1 and takes 8 steps on every REF rising edge, so
each edge brings 8 new bits and u runs through 1/256-code steps of [0, 1). Its first low bytes after
reset are 0xE4, 0x55 and 0xDD, and the sequence repeats after 65535 REF cycles. floor(x + u / 256) is
the floor or the ceiling of x with a mean within 1/256 code of x. Its error takes two values, with a
variance of f (1 − f) code², up to 1/4 code² for a fraction f of one half.

Anti-windup drops T when the last update clipped at 511 and e' is positive, or clipped at 0 and e' is
negative. The clip flags are registered, so the decision uses the previous update's clip. A load sets
base and FINE to the preset, clears I, e' and the clip flags, and sets A = 2^21 base, so the first
update after a load is undithered and purely proportional. HOLD freezes FINE, I, A, e' and the clip
flags, while the gain products, the LFSR and the error output keep running. Reset loads FINE_PRESET
and clears KP and KI, so the first update after reset holds the preset.

| Quantity | Bits | Meaning |
|---|---|---|
| p | 6 | ones count, 0 to 48 |
| e | 7, signed | half-code error 2p − 49 |
| KP = G α | 20 | a half code moves FINE by KP / 2^17 codes |
| KI = G β | 20 | a half code adds KI / 2^21 codes to I |
| I | 33, signed | integrator in Q.21 FINE codes, ±2048 codes |
| A, S | 34, signed | sums in Q.21 FINE codes |
| u | 8 | dither, u / 256 code |

At G = 4095 and α = β = 255 the proportional term reaches 390 codes and an integral step 24 codes,
both well inside these widths.

Only the proportional term, one add and the clamp lie in the half cycle after the falling-edge
register. 16 e KP is formed as 32 p KP from six partial products that are summed with the rest in one
carry-save tree, and the constant part 16 × 49 KP is taken off T + A, which come from registers and have
a full cycle. The ones count lies between the settling of the TDC word (about 0.7 ns after REF at ss)
and the falling edge. The figures of the timing trial are in the note on it, "Timing trial of the logic".

## FAIL causes

| Code | Cause | Detected in |
|---|---|---|
| 1 | no prescaler clock: a counter capture not acknowledged within 24 REF cycles | BAND, FLL |
| 2 | target above band 31 or below band 0 at FINE 256 | BAND |
| 3 | K_dco count under 24 or negative, FLL code outside 32 to 479, or curvature factor of 2 or more | FLL |
| 4 | fewer than 8 whole runs of either polarity in 64 snapshots, or G outside Q4.8 | TDCNORM |
| 5 | no FB: fewer than 3 edges within 64 cycles of a DAC code change, or none within 64 cycles of the FDCC release | TRIM, ALIGN |
| 6 | a window beyond the DAC's end, so no coarse code holds it | TRIM |
| 7 | trim retry limit reached (3 attempts), or 8 disagreeing samples in one reading | TRIM |
| 8 | ALIGN not done within 256 cycles: no rising FB edge in the TDC range, or none that stays there | ALIGN |
| 9 | no lock within 512 cycles of TRACK, three times | TRACK |
| 10 | lock lost once more than the re-acquisition limit allows | LOCKED |

## Timeouts and limits

| Item | Value |
|---|---|
| START wait | 32 REF cycles |
| Counter capture acknowledge | 24 REF cycles a capture |
| Band search counts | 5 at /8 (6 when every trial is too fast), then 2 at /4 (1 at band 0 or 31) |
| Frequency lock counts | 3 |
| K_dco count minimum (chord over 384 codes) | 24 |
| FLL code range | 32 to 479 |
| TDCNORM whole runs | at least 8 of each polarity in 64 snapshots |
| Trim readings | at most 6 coarse and 10 fine, then one check |
| FB edges before a trim reading | 3, within 64 REF cycles |
| Disagreeing count samples in one reading | 8 |
| Trim attempts | 3 |
| FDCC reset in ALIGN | 2 REF cycles |
| First FB edge after the release | 64 REF cycles |
| ALIGN drift measurements | 8, then 16 REF cycles |
| ALIGN | 256 REF cycles |
| TRACK | 512 REF cycles, 3 attempts |
| Re-acquisitions after a loss of lock | register 3, default 3 |

## Registers

The bus writes on the REF rising edge while bus_write is high. Reads are registered: bus_read_data
shows the register addressed before the last REF edge. Unused bits read 0 and writes to read-only
registers are ignored.

The register block leaves reset behind the two-flop reset synchroniser. A write is taken from the
third REF rising edge after rst_n rises, and writes on the first two edges are lost. An edge that
comes within a flop's setup time of the rise of rst_n may not count, so a master that does not know
that timing waits for the fourth edge. A master in the REF domain whose own reset passes through a
two-flop synchroniser from the same rst_n cannot write earlier than the third edge anyway.

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | modulus | [4:0] N, [8:5] i, [12:9] k | R/W | N 20, i 10, k 10 | Written together. Refused (old value kept, `refused` set) unless 7 ≤ i ≤ 10, 7 ≤ k ≤ 10 and i + k = N. An accepted write restarts from BAND with the output gated. |
| 1 | control | [0] restart, [1] BAND override, [2] FINE override, [3] ICHG override, [4] IDIS override | R/W | 0 | Writing 1 to restart restarts the sequencer (reads 0). An override drives its output from registers 4 to 7 in every state. |
| 2 | loop gains | [7:0] α (Q0.8), [15:8] β (Q0.12) | R/W | α 37, β 12 | Proportional and integral gains of the loop filter once locked (the tracking pair) |
| 3 | lock | [7:0] LOCK_COUNT, [9:8] re-acquisition limit, [12:10] α shift, [15:13] β shift | R/W | 64, 3, 1, 4 | REF cycles within 4.5 codes of the set point for lock, the losses allowed before FAIL 10, and the acquisition gear's left shifts of α and β until lock |
| 4 | BAND value | [4:0] | R/W | 16 | BAND while overridden |
| 5 | FINE value | [8:0] | R/W | 256 | FINE while overridden |
| 6 | ICHG value | [12:0] | R/W | 0 | ICHG while overridden |
| 7 | IDIS value | [12:0] | R/W | 0 | IDIS while overridden |
| 8 | status | [3:0] state, [7:4] cause, [8] locked, [9] out_en, [10] refused, [12:11] last loss cause (1 saturated, 2 jump, 3 rail) | R, bit 10 write 1 to clear | 0 | |
| 9 | codes | [4:0] band chosen, [13:5] FLL code | R | 16, 0 | |
| 10 | FINE | [8:0] FINE output, [15:12] re-acquisitions since the last restart | R | | |
| 11 | ICHG | [12:0] ICHG output | R | | |
| 12 | IDIS | [12:0] IDIS output | R | | |
| 13 | G | [11:0] loop gain, Q4.8 FINE codes a TDC code | R | 0 | |
| 14 | K_dco count | [13:0] count difference over 384 FINE codes at /4 over 128 REF cycles, at the FLL code, Q12.2 | R | 0 | |
| 15 | period | [12:0] P = T_dco / t_inv in TDC stages, Q7.6 | R | 0 | |

The overrides are for bring-up. The searches do not know about them, so an override left on during
calibration makes the searches read counts of codes they did not set.

## Fixed-point formats and the quantisation of G

| Quantity | Format | Unit |
|---|---|---|
| G | unsigned Q4.8 | FINE codes a TDC code |
| α, β | Q0.8 and Q0.12 | of G × error |
| P | unsigned Q7.6 | TDC stages |
| K_dco count k | unsigned Q12.2 | counts at /4 over 128 REF cycles, per 384 FINE codes |
| Curvature factor T² / (c1 c2) | unsigned Q1.12 | |

The model takes the logic's own G from register 13, so it must know how far G can be from the true
t_inv / (T_dco K_dco T_ref):

- The count difference c comes from two counts that each read within one count of f × window, so c is
  within 2 counts, usually 1, of the truth. That is ±2 / c: ±2.6 % at the DCO's 1.58 MHz a code at
  5 GHz (c ≈ 78), ±3.5 % at 1.17 MHz a code (c ≈ 57). It dominates.
- The curvature factor is exact for a period linear in FINE. A period that bends, p = p0 (1 + s x + b x²)
  with x = (FINE − 256) / 512, adds a slope error of 2 b x / s at the FLL code.
- P averages whole-stage run lengths over a walking phase. Its error is under 1 % for 64 snapshots in
  the testbench, and the Q7.6 rounding adds at most 1/128 of a stage to each mean.
- G itself is rounded to the nearest 1/256, 0.05 % at G = 8.

## Clock domains

| Clock | Rate | Contents |
|---|---|---|
| ref_clk | 250 MHz | everything else, with the TDC word and its ones count captured on the falling edge |
| prescaled | up to 1.33 GHz | free-running 12-bit counter, request synchroniser, capture register, acknowledge |
| fb | f_CKL / (charge + discharge cycles), about 1 GHz at most in a trim | reset synchroniser and the four-bit Gray counter |

The three clocks are asynchronous to each other. The crossings are the capture register (read by REF
only after the synchronised acknowledge), the Gray counter (two flops in REF), I_COUNT and K_COUNT
(two flops in REF and the agreement rule) and rst_n (a two-flop synchroniser with asynchronous
assertion). The prescaler domain is held in reset whenever the prescaler is off, a state changes or
the prescaler ratio changes, and the FB domain whenever rst_n is low.

In simulation rst_n must fall at the start, as an event: the FB and prescaler domains are reset
asynchronously and see no clock edge while in reset.

## Results

Figures from the RTL testbenches (`make -C rtl test`, `make -C rtl reset`) around the behavioural
plant of tb/plant.sv. The plant is a plain testbench model (a DCO with a period linear in FINE, bands
3 % apart and a 12 % FINE span, a packet-counting FDCC at 5 GHz, a 7 ps TDC). It is neither the
project's loop model nor a schematic, so the figures say what the logic does, not what the PLL does.

| Figure | Value | Run |
|---|---|---|
| Cold start to LOCKED at N = 20 (10 + 10) | 5.30 µs | pll_logic_tb |
| START, BAND, FLL, TDCNORM, TRIM, ALIGN, TRACK | 0.13, 1.88, 1.86, 0.46, 0.51, 0.20, 0.26 µs | pll_logic_tb |
| Restart to LOCKED, N = 14, 17, 19 and 20 | 5.17 to 5.34 µs | pll_logic_tb |
| First TDC sample in TRACK against the set point, cold start | +1 half code (25 ones) | pll_logic_tb |
| G against the plant's own, all 11 lock cases | −1.8 % to +1.6 % | pll_logic_tb |
| Band kept across a band gap swept in 40 steps (bands 2 % apart) | nearer band in all 33 steps where the distances differ by more than 15.6 MHz | band_search_tb |
| First sample in TRACK, 83 alignments with residuals up to ±1.6 stages a cycle and G off by ±3 % | 24.4 to 25.6 stages (set point 25.0) | align_tb |
| Centre code against the code that runs at N × REF, the same alignments | −0.9 to +0.8 code | align_tb |
| K_dco count against the local slope, straight period | −2.0 % to +0.7 % | calibration_tb |
| FLL frequency error, five targets | within 4.1 MHz | calibration_tb |
| Trim readings and time, worst split | 14 readings, 126 REF cycles (0.50 µs) | trim_tb |
| Least DAC margin to a window edge after trim, all 16 splits | 4.6 % | trim_tb |
| Unknown output bits from reset on | 0 | pll_logic_reset_tb (`make -C rtl reset`) |
| Yosys generic cells after `synth`, pll_logic | 17127 | `make -C rtl lint` |

Every FAIL cause is reached in pll_logic_tb: a dead prescaler (1), bands too slow for the target (2),
a FINE span too small (3), a TDC too short for a whole run (4), IREF absent (5), a charge window
beyond the DAC (6), a count that skips the target (7), FB cut from the TDC in ALIGN (8), a TDC word
frozen 16 codes off the set point (9) and two losses of lock with the limit at 2 (10).

## Testbenches

| Testbench | What it checks |
|---|---|
| counter_tb | counts at 250 MHz to 1.33 GHz over 32 and 128 cycles, a dead clock, a clock stopping in the window, recovery |
| loop_tb | the ones count with bubbles and the half-code error, the proportional step and its latency, the floor of the first update after a load, the dither's spread over 64 updates, the integrator and its one-update delay, both rails with the integral step dropped exactly as the registered clip and the last error say, HOLD and LOAD, the lock window on both sides of the code edge and every loss event, loop_core through its packed ports |
| filter_vectors_tb | the loop filter cycle by cycle against a Python copy of its arithmetic in tests/test_filter_vectors.py: 264 seeded cycles with phase steps, both rails, HOLD, LOAD under HOLD, the largest gains and a reset, two hand-worked starts from reset, and copies of the filter with the proportional or integral sign swapped or KP or KI doubled, which must differ |
| band_search_tb | every modulus against a table of band frequencies at two phases of each count, a target swept across a gap between bands 2 % apart where the coarse search often keeps the band above, targets at and beyond both end bands |
| align_tb | alignment against an FB edge moved by FINE, with FLL residuals up to ±1.6 stages a cycle, G off by ±3 %, the sample window early and late, G of 3 and of 15 (slewing code clamped at 0), an edge leaving the range during a measurement |
| calibration_tb | FLL code and K_dco against a DCO curve (straight and bent), the TDCNORM offset, P and G from synthetic snapshots, K_dco of the wrong sign or too small, targets off the FINE range, too few whole runs, G beyond Q4.8 |
| run_length_tb | hand-built words with bubbles, with no whole run, with several periods and uneven duty |
| trim_tb | every split against a saturating FDCC model, windows at both ends of the DAC, IREF absent, garbled counts, a count that skips the target |
| registers_tb | reset values, every refused write, the sticky refused bit, overrides, read-back |
| divide_tb | known and random quotients, overflow |
| pll_logic_tb | cold start and restarts at every N, writes during BAND and FLL, refused writes while locked, loss of lock by a TDC jump and by an FDCC miscount, every FAIL cause, a write on the second REF edge after reset lost and one on the third taken |
| pll_logic_reset_tb | unknown output bits from reset, through a cold start, restarts, a refused write and a FAIL |
