# FDCC windows and DAC gain at each corner, schematic, 2026-12-22
#
# charge and discharge are the i = 10 and k = 10 windows at 5 GHz in coarse units of the code map, read
# from the check run of the FDCC bench's trim with the bench's own staircase and windows functions, from
# its later periods. At tt the run is `signoff sim signoff/arkclockdiv.toml fdcc --corner tt`; at ss and
# ff it is `SIGNOFF_CORNER=C python3 benches/fdcc.py` with RST held for 60 CK cycles, so the DAC settles
# after power-up. trip_high is the ramp's upper trip in that run, trip_low the static lower trip.
# The gains are the nominal DAC current at fine 16 over the code map's (IREF / 16 a coarse unit), from
# the DAC bench (SIGNOFF_CORNER=C python3 benches/dac_currents.py, run nominal).

[tt]
vdd = 0.70
trip_high = 0.448
trip_low = 0.263
charge = [91.08, 101.52]
discharge = [84.40, 95.14]
gain_codes = [34, 56, 94, 161, 255]
charge_gain = [1.066, 1.028, 0.988, 0.940, 0.883]
discharge_gain = [1.122, 1.069, 1.017, 0.957, 0.890]

[ss]
vdd = 0.665
trip_high = 0.472
trip_low = 0.236
charge = [142.56, 158.74]
discharge = [115.41, 130.21]
gain_codes = [34, 56, 94, 161, 255]
charge_gain = [1.112, 1.049, 0.984, 0.898, 0.773]
discharge_gain = [1.186, 1.109, 1.033, 0.937, 0.807]

[ff]
vdd = 0.735
trip_high = 0.442
trip_low = 0.284
charge = [59.53, 66.23]
discharge = [59.50, 66.98]
gain_codes = [34, 56, 94, 161, 255]
charge_gain = [1.082, 1.046, 1.008, 0.968, 0.929]
discharge_gain = [1.142, 1.090, 1.038, 0.985, 0.935]
