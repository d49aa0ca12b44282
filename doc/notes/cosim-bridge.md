# Loop filter silent in the first closed loop

The first all-behavioural loop ran, but FINE never left its preset and the run crawled.

## Cause

Two properties of ngspice's d_cosim model with Icarus were behind it. The model delays every output
by 1 ns unless its `delay` parameter is set, so FINE arrived a quarter of a REF cycle late and a
short check run ended before any output changed. Its Icarus bridge also packs each Verilog port into
one 32-bit word, so the 50-bit input vector of the loop core was garbled above bit 31.

## Fix

The d_cosim model in the loop decks sets `delay=45p`, which is the clock-to-output delay of a kit
flip-flop, and the bench wrapper (benches/behavioural/loop_monitor.sv) splits the inputs into ports
of 24 bits or fewer while keeping the node order of the loop core. The first port named on the
instance is the first Verilog port, and within a vector the first node is the most significant bit.
