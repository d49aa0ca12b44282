# DCO supply pushing against the supply allowance

The ring DCO runs from the shared VDD with no regulation, and its frequency follows the supply. The
model bench's drift run measures the pushing at the lock code: 7.97 MHz/mV at ss. The jitter budget
gives the DCO and the TDC window one supply allowance, 8e-15 V²/Hz (89.4 nV/√Hz) white from 0 to
125 MHz, which is 1 mV rms. On the DCO that density is white FM, and the loop removes only what lies
inside its bandwidth.

The model bench at ss on the schematic (`SIGNOFF_CORNER=ss SIGNOFF_DIR=/tmp/review/model-ss nice -n 5
python3 benches/loop.py --model`, 2026-12-24) gave these model estimates:

| Figure (model, ss) | Value |
|---|---|
| Jitter from device noise, quantisation and dither (the `jitter` row) | 1.92 ps |
| TDC window supply term | 0.23 ps |
| DCO supply term | 13.52 ps |
| Total with both supply terms | 13.66 ps |
| Density at which the total reaches 5 ps | 30.5 nV/√Hz |
| Density at which the total reaches 4 ps | 23.2 nV/√Hz |

So the DCO must see about 9 dB less supply noise than the allowance to meet the 5 ps limit, and about
12 dB less for the 4 ps goal. The window's own term is small at any of these densities.

Cause: a three-stage ring on the core supply, whose stage delay follows VDD.

Fix, not built: a regulated supply for the DCO with at least 12 dB of rejection from about 1 MHz to
100 MHz, where the DCO term lies because the loop removes what is slower, or a supply-compensated
bias for the ring. Until then the supply terms are printed beside the `jitter` row as project
figures at every corner, and the row holds the device noise that the specification names.
