# Integral step of the wrong sign for negative errors

In the first run of the loop filter's cycle-by-cycle comparison (tests/test_filter_vectors.py, RTL in
Icarus against the Python copy of its arithmetic), 208 of 259 updates differed, the first at the third
update: FINE 270 against 253, after a sample of 23 ones (e = −3) in the acquisition gear.

## Cause

The integral step was written as `windup ? '0 : last_error * ki`. The unsized `'0` is unsigned, which
makes the whole conditional unsigned, so the product was taken with the error zero-extended. A negative
error then added a large positive step. The hand-worked integral case had passed because its error is
positive.

## Fix

The held step is the signed constant `27'sd0`. The comparison now agrees on every update, and a copy of
the filter with the integral step's sign swapped fails it.
