# FDCC reset shorted to its pin

An internal net named `rst` was the same net as the `RST` port, because SPICE node names ignore case,
so the internal reset followed the pin directly and skipped its resynchroniser.

## Fix

The internal net is called `clear`.
