# State names read as implicit nets in Icarus

When the state codes moved from an include file into a package, pll_logic_tb stalled in BAND with
the prescaler off, and the reset test pll_logic_reset_tb counted 220 unknown output bits.

## Cause

pll_logic imported the package with a wildcard and compared the state with BAND, FLL, TDCNORM and
TRIM inside port connections. Icarus declares an undeclared name met in a port connection as an
implicit net before it looks at wildcard imports, so those names were floating nets there, while
START, used only in continuous assignments, was the package's. Yosys (slang) read the same source
correctly, so lint did not show it.

## Fix

The enables are named signals, assigned outside the port connections. Every Icarus compile in
rtl/Makefile now runs with `-Wimplicit` and fails on an implicit net. The package form itself stays,
because the loop bench compiles rtl/*.sv without an include path, where an include file is not found.
