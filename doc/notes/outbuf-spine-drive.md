# Spine never reached full swing

With a 64-fin or 192-fin last stage, CLKOUT at the far end of the spine never rose above 80 % of the
supply at 5 GHz.

## Cause

The far end of the spine is 40 ohm into 0.5 pF, a 20 ps time constant, so the driver must hold the
near end hard against the other 0.5 pF. A small last stage adds its own time constant in series.

## Fix

The taper ends in a 1024-fin inverter (6, 24, 96, 320, 1024). The far end then swings 96 % at tt and
86 % at ss with a 35 ps slew at tt (output buffer bench, schematic), for 3.0 mW with the spine.
