# N written while the logic was still in reset

In the first logic bench run against pll_logic (cold start at tt, N = 14 as 7 + 7), the case locked
after 4.0 µs with FDCC phases of 10 and 10, so the logic had locked at its reset value N = 20.

## Cause

The bench wrote register 0 on the first REF edge after rst_n rose. The logic's two-flop reset
synchroniser still held the register block in reset there, so the write was lost.

## Fix

The bench starts its write of N and its split one REF cycle after the reset release, so that it lands
on the third REF edge after rst_n rises, the first at which the register block takes a write (Start-up
logic, Registers). It reads register 0 back as a check of the case ("split written").
