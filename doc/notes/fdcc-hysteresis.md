# Schmitt hysteresis short of 0.15 V

The first trigger sizes, chosen from fast ramps, gave a static hysteresis of 137 mV at tt and 121 mV
at ff.

## Fix

The trigger was resized from DC sweeps: the weak legs at 70 and 74 nm, the strong legs as four
instances of 8 and 3 fins. The hysteresis is now 178 mV at tt, 220 mV at ss and 156 mV at ff (FDCC
bench, schematic).
