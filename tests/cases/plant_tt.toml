# arkclockdiv plant at tt, from hand runs of the block benches at tt on the schematic
corner = "tt"

# DCO bench, tuning curves as printed: GHz at FINE 0 and at FINE 511, band 0 first
[dco]
top_ghz = [
    2.9612, 3.1126, 3.2644, 3.4153, 3.5675, 3.7181, 3.8694, 4.0194,
    4.1719, 4.3217, 4.4723, 4.6217, 4.7732, 4.9223, 5.0725, 5.2213,
    5.3744, 5.5230, 5.6728, 5.8211, 5.9720, 6.1198, 6.2691, 6.4165,
    6.5686, 6.7157, 6.8644, 7.0113, 7.1614, 7.3080, 7.4561, 7.6022,
]
bottom_ghz = [
    2.5130, 2.6430, 2.7732, 2.9029, 3.0334, 3.1629, 3.2927, 3.4219,
    3.5527, 3.6818, 3.8114, 3.9401, 4.0702, 4.1989, 4.3281, 4.4563,
    4.5877, 4.7159, 4.8449, 4.9730, 5.1027, 5.2310, 5.3596, 5.4874,
    5.6179, 5.7452, 5.8738, 6.0011, 6.1306, 6.2578, 6.3858, 6.5127,
]

# Two FDCC trims. Split 10 at 5 GHz is the FDCC bench's own run. It prints only where the charge
# and discharge windows overlap, so both windows and the CK-to-FB delays were read from its check
# run with model/bench_figures.py. Split 7 at 3.5 GHz is the bench's trim function run at that
# split, read the same way, and its delays agree within 0.5 ps (15.44 and 26.16 ps).
# The count model goes through the low edge of both windows, and the high edges it gives
# lie within reproduced_pct of the bench's.
[fdcc]
fit_splits = [10, 7]
reproduced_pct = 0.6
rise_delay_ps = 15.53
fall_delay_ps = 26.05

[[fdcc.window]]
split = 10
f_ghz = 5.00
ichg = 3440
idis = 3408
charge_pct = [-4.90, 5.81]
discharge_pct = [-5.72, 6.17]

[[fdcc.window]]
split = 7
f_ghz = 3.50
ichg = 3472
idis = 3728
charge_pct = [-6.41, 9.34]
discharge_pct = [-9.23, 9.20]

# TDC bench, t_inv_ps and offset_ps as printed
[tdc]
stage_delay_ps = 7.008
offset_ps = -467.41
