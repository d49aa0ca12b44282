# Operating points of the noise bench's .noise runs

The noise bench holds nodes of a block at voltages taken from a transient and runs `.noise` at each
bias point, so every figure rests on ngspice finding the right operating point at every point. Two
kinds of failure showed up on the DCO, whose deck holds the ring open at all three nodes.

## A converged point at 1e16 V

In a hand run at tt one of the 16 points gave a white noise of 2.6e3 A^2/Hz on the CKO tap's input
device, and the phase noise came out at +146 dBc/Hz. ngspice had reported the operating point as
converged, after the usual dynamic gmin stepping past the ring's MOS capacitors. CKO sat at 9.2e15 V
and the tap's inner drain nodes at 1e6 to 1e13 V. In that deck CKL and CKO drove nothing but their
own wire capacitance. We take it that once Newton left the rails nothing pulled these nodes back,
and that the relative tolerance on a node at 1e16 V then accepts almost any step, but we did not
trace it further. `.option rshunt=1e12` moved the failure to another point rather than removing it.

## No operating point at ff

At ff and -40 C a few points found no operating point at all: dynamic gmin, true gmin and source
stepping failed, and the transient fallback stopped on a time step too small, at a band enable node
in one run and inside a kit tie cell in another. Points solved straight after a solved point
usually converged from it, so the failure moved with the order of the points.

## Fix

- CKL and CKO carry the DCO bench's own load inverters, which is also the circuit the phase noise
  belongs to.
- The BAND and FINE pins and EN come from DC sources rather than kit tie cells and an inverter.
  The codes are static in a .noise run, and the cells add no noise at the ring.
- Each point runs in its own ngspice process with `.option abstol=1e-15 vntol=1e-7`. A point that
  fails runs again with gmin raised to 1e-10, then with `rshunt=1e12`, and the bench prints how many
  points needed that. With the two changes above none did at tt, ss or ff.
- Every operating point is written out and fails the run when a node lies outside -10 % to 110 % of
  VDD, and a device density above 10 nA/rtHz fails it as well, so a broken operating point can no
  longer reach a figure.
