# Timing trial of the logic

The trial synthesises `pll_logic` with Yosys (read_slang, the stock flow's Kogge-Stone carry
lookahead for adders), maps it to the asap7 libraries of one threshold at SS and FF, and times it in
OpenSTA with ideal clocks, no wires and a 5 % derate. The TDC word arrives 0.7 ns (SS) and 0.4 ns (FF)
after REF rises, the TDC bench's window close rounded up, so the ones count ahead of the falling-edge
register is timed. Recovery and removal checks are off because the flow builds the reset tree.

    python3 flow/trial/timing_trial.py --folder /work/runs/rtl/timing
    python3 flow/trial/timing_trial.py --folder /work/runs/rtl/timing --threshold LVT

It prints the worst setup and hold slack, the total negative slack, the failing endpoints and the
area at each corner, then the worst path of each clock and the failing endpoints grouped by start and
end register. A run takes about 40 s of CPU.

## Cause

Before this change the loop filter captured the 48-bit TDC word on the REF falling edge, and the ones
count, the G multiply, the α and β multiplies, the 34-bit sum, the clamp and the integrator update all
had to finish by the next rising edge (the design review, R23). ALIGN's landing and the TDC
normalisation's run lengths also hung off the captured word in the same half cycle.

## Fix

- The ones count sits ahead of the falling-edge register, which captures the 6-bit count.
- KP = G α and KI = G β are registered on every rising edge. The integral step of the sample before
  and the constant part of the half-code error (16 × 49 KP) are formed from registers over a full
  cycle and added to A there.
- The half cycle holds 32 p KP, one add and the clamp. The product is written as six partial products
  of one sum, because as `p * KP` the multiplier got a ripple adder of its own and the half cycle
  missed by 0.12 ns at SS.
- ALIGN's landing, (2 rate + 8 e) G, is expanded in p the same way, with its other part from registers.
- TDC normalisation registers the word again on the rising edge and finds the run lengths in the
  following full cycle, with the same words summed as before.

## Results

All figures are from the trial, which is synthesis with ideal clocks and no wires, not the flow.

| Run | RTL | Script | SS slack (ns) | SS failing | FF slack (ns) | FF failing | Area (µm²) |
|---|---|---|---|---|---|---|---|
| timing_before | before | before | −2.357 | 84 | −0.109 | 32 | 1354.2 |
| timing_before_final | before | this revision | −2.163 | 82 | −0.003 | 1 | 1365.9 |
| timing_after_oldscript | this revision | before | +0.281 | 0 | +0.565 | 0 | 1570.4 |
| timing | this revision | this revision | +0.288 | 0 | +0.565 | 0 | 1594.9 |
| timing, LVT | this revision | this revision | +0.438 | 0 | +0.610 | 0 | 1594.9 |

Runs are folders under /work/runs/rtl. "before" is the RTL and script of commit 064ed00. The LVT run
was made for its margin only, since RVT meets timing. Hold slack is +0.063 ns at SS and +0.029 ns at
FF in every RVT run.

| Run | Corner | Worst path | Slack (ns) |
|---|---|---|---|
| timing_before_final | SS | filter.q_sample (falling edge) to filter.integral | −2.163 |
| timing_before_final | FF | filter.q_sample to filter.integral | −0.003 |
| timing | SS | counter.running to counter.running (prescaled, 800 ps) | +0.288 |
| timing | SS | worst REF path, filter.position (falling edge) to filter.fine | +0.358 |
| timing | SS | q to filter.position, the ones count | +0.361 |
| timing | FF | counter.running to counter.running (prescaled) | +0.565 |
| timing | FF | worst REF path, q to filter.position | +1.148 |

Before the change the 82 failing endpoints at SS were the integrator (32), filter.fine (9),
alignment.fine and alignment.centre (9 each), the normalisation's run lengths (22) and the lock
detector (1), all from the falling-edge word register. The area grows by 229 µm² (17 %), mostly the
registered gain products, A and the carry-save trees.

The steps on the way, each with the script of this revision as it stood then (without the
Kogge-Stone map in the first two), at SS RVT:

| Run | Change | SS slack (ns) | Failing |
|---|---|---|---|
| timing_after1 | ones count before the register, registered gains, ALIGN's single product | −0.304 | 20 |
| timing_after2 | e's constant and ALIGN's register part moved to the full cycle | −0.243 | 11 |
| timing_after3 | the stock flow's Kogge-Stone map in the trial | −0.117 | 11 |
| timing_after4 | the filter's six partial products | +0.049 | 0 |
| timing_after5 | ALIGN's six partial products | +0.288 | 0 |

## What the flow must still do

- Build the reset tree and time recovery and removal, which the trial leaves out.
- Time the half-cycle paths with the real clock tree and REF's duty cycle. Every path from the
  falling-edge count register has 2 ns less any duty error of REF, and the trial assumes 50 %.
- Carry the TDC word's input delay into the flow's constraints. The 0.7 ns at SS must be confirmed by
  the TDC bench at ss and −40 °C, because the ones count has only 0.36 ns to spare.
- Keep the half-cycle datapaths as written. ABC maps against the whole clock period, so it cannot
  see that these paths have half of it, and their speed comes from the structure of the RTL.
- Repeat the timing with wires after placement, and hold with clock skew after clock tree synthesis.
