# arkclockdiv plant at ff, from hand runs of the block benches at ff on the schematic
corner = "ff"

# DCO bench, tuning curves as printed: GHz at FINE 0 and at FINE 511, band 0 first
[dco]
top_ghz = [
    3.6137, 3.7916, 3.9698, 4.1470, 4.3255, 4.5023, 4.6794, 4.8557,
    5.0344, 5.2102, 5.3868, 5.5624, 5.7399, 5.9150, 6.0910, 6.2656,
    6.4443, 6.6187, 6.7938, 6.9680, 7.1438, 7.3172, 7.4917, 7.6647,
    7.8418, 8.0143, 8.1880, 8.3601, 8.5351, 8.7067, 8.8798, 9.0510,
]
bottom_ghz = [
    3.0769, 3.2303, 3.3840, 3.5372, 3.6910, 3.8436, 3.9966, 4.1493,
    4.3034, 4.4553, 4.6081, 4.7601, 4.9131, 5.0648, 5.2171, 5.3685,
    5.5229, 5.6740, 5.8261, 5.9767, 6.1300, 6.2804, 6.4319, 6.5824,
    6.7354, 6.8857, 7.0367, 7.1866, 7.3387, 7.4882, 7.6388, 7.7882,
]

# Two FDCC trims. Split 10 at 5 GHz is the FDCC bench's own run. It prints only where the charge
# and discharge windows overlap, so both windows and the CK-to-FB delays were read from its check
# run with model/bench_figures.py. Split 7 at 3.5 GHz is the bench's trim function run at that
# split, read the same way, and its delays agree within 0.5 ps (12.75 and 20.44 ps).
# The count model goes through the low edge of both windows, and the high edges it gives
# lie within reproduced_pct of the bench's.
[fdcc]
fit_splits = [10, 7]
reproduced_pct = 1.0
rise_delay_ps = 12.81
fall_delay_ps = 20.45

[[fdcc.window]]
split = 10
f_ghz = 5.00
ichg = 2384
idis = 2480
charge_pct = [-6.45, 3.93]
discharge_pct = [-5.77, 5.99]

[[fdcc.window]]
split = 7
f_ghz = 3.50
ichg = 2448
idis = 2705
charge_pct = [-10.28, 4.79]
discharge_pct = [-9.40, 8.72]

# TDC bench, t_inv_ps and offset_ps as printed
[tdc]
stage_delay_ps = 5.460
offset_ps = -360.90
