# First charge packet 30 % small

In an FDCC design run at tt (schematic), the first packet of every charge phase was 30 % smaller than the rest and did not scale with the DAC
current, which moved the window edges.

## Cause

The DAC output device (115 fins) was switched at its drain, and its drain charge shared with C1 at
every switch event.

## Fix

The fine DAC sits ahead of a small 24-fin mirror that is switched in its source, so the drain node
stays put between packets.
