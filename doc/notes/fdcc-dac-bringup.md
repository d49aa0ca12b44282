# Bring-up of the resistor-referenced FDCC DACs

Each failure below was found on the schematic while the third DACs were brought up, on hand runs of the
DAC bench's own deck at the named corner (2026-12-23).

| Failure | Cause | Fix |
|---|---|---|
| The level node sat 13 mV above its tap at tt, so every fine step came out as if the code were 10 units higher | The second-stage NMOS ran at four times the current density of the first-stage load, and the first stage has little gain | Second-stage device at the load's density (8 fins of 84 nm for 4 uA) |
| A step from the top code to the bottom code took over 5 ns to settle | The sink gate slewed at 0.1 V/ns (2 uA into 20 fF) | 4 uA second stage and 10 fF compensation, which settles the same step in about 1 ns at tt |
| The stepped transient of the DAC bench stopped on a time step too small at ff and at ss, -40 C, first at the IREF pin and then at code changes | A mux switch sat on the IREF pin, the branch switches at the VSS end were kicked below VSS when they turned off, and some failures stayed at every step down to 2 ps and with any solver option tried | One string unit above the top tap, switches at the top of each branch, and the bench reads an operating point per code instead of a transient |
| The charge DAC of seed 11 ran at 1.95 times its nominal gain at coarse 34 and 1.26 at coarse 255 at ss, -40 C, and the reach fell to 0.98 at tt | The output mirrors ran from weak into moderate inversion across the range, so a threshold offset bent the transfer instead of scaling it | Output mirrors of 16 + 16 instances with four times the fins, in weak inversion over most of the range |

Note that the DAC alone still cannot be run as a transient at -40 C, so its settling is read in the
FDCC bench instead, whose 2 ps step runs cleanly.
