# arkclockdiv plant at ss, from hand runs of the block benches at ss on the schematic
corner = "ss"

# DCO bench, tuning curves as printed: GHz at FINE 0 and at FINE 511, band 0 first
[dco]
top_ghz = [
    2.2779, 2.3974, 2.5172, 2.6365, 2.7567, 2.8759, 2.9955, 3.1144,
    3.2351, 3.3542, 3.4734, 3.5920, 3.7122, 3.8307, 3.9499, 4.0682,
    4.1897, 4.3079, 4.4270, 4.5450, 4.6650, 4.7828, 4.9015, 5.0192,
    5.1404, 5.2579, 5.3767, 5.4940, 5.6140, 5.7312, 5.8496, 5.9666,
]
bottom_ghz = [
    1.9313, 2.0336, 2.1361, 2.2382, 2.3410, 2.4431, 2.5455, 2.6476,
    2.7507, 2.8527, 2.9551, 3.0570, 3.1599, 3.2617, 3.3639, 3.4657,
    3.5696, 3.6713, 3.7736, 3.8752, 3.9782, 4.0796, 4.1818, 4.2832,
    4.3869, 4.4881, 4.5902, 4.6914, 4.7945, 4.8956, 4.9977, 5.0987,
]

# Two FDCC trims. Split 10 at 5 GHz is the FDCC bench's own run. It prints only where the charge
# and discharge windows overlap, so both windows and the CK-to-FB delays were read from its check
# run with model/bench_figures.py. Split 7 at 3.5 GHz is the bench's trim function run at that
# split, read the same way, and its delays agree within 0.5 ps (19.78 and 34.95 ps).
# The count model goes through the low edge of both windows, and the high edges it gives
# lie within reproduced_pct of the bench's.
[fdcc]
fit_splits = [10, 7]
reproduced_pct = 2.4
rise_delay_ps = 19.69
fall_delay_ps = 34.50

[[fdcc.window]]
split = 10
f_ghz = 5.00
ichg = 5072
idis = 4560
charge_pct = [-2.22, 8.37]
discharge_pct = [-6.13, 5.69]

[[fdcc.window]]
split = 7
f_ghz = 3.50
ichg = 5104
idis = 4944
charge_pct = [-7.24, 8.14]
discharge_pct = [-8.98, 9.53]

# TDC bench, t_inv_ps and offset_ps as printed
[tdc]
stage_delay_ps = 9.459
offset_ps = -624.79
