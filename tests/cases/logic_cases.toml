# Cases of the logic bench, run in this order in one Icarus simulation around the plant model.
# Every case starts from a reset of pll_logic. corner names the plant file plant_CORNER.toml, and
# iref, c1 and dco_scale change that plant (ratios to the block benches' values).

# cold start at every modulus end and both uneven splits
[[case]]
name = "cold_tt_14"
kind = "cold_start"
corner = "tt"
split = [7, 7]

[[case]]
name = "cold_tt_17_7_10"
kind = "cold_start"
corner = "tt"
split = [7, 10]

[[case]]
name = "cold_tt_17_10_7"
kind = "cold_start"
corner = "tt"
split = [10, 7]

[[case]]
name = "cold_tt_20"
kind = "cold_start"
corner = "tt"
split = [10, 10]

[[case]]
name = "cold_ss_14"
kind = "cold_start"
corner = "ss"
split = [7, 7]

[[case]]
name = "cold_ss_17_7_10"
kind = "cold_start"
corner = "ss"
split = [7, 10]

[[case]]
name = "cold_ss_17_10_7"
kind = "cold_start"
corner = "ss"
split = [10, 7]

[[case]]
name = "cold_ss_20"
kind = "cold_start"
corner = "ss"
split = [10, 10]

[[case]]
name = "cold_ff_14"
kind = "cold_start"
corner = "ff"
split = [7, 7]

[[case]]
name = "cold_ff_17_7_10"
kind = "cold_start"
corner = "ff"
split = [7, 10]

[[case]]
name = "cold_ff_17_10_7"
kind = "cold_start"
corner = "ff"
split = [10, 7]

[[case]]
name = "cold_ff_20"
kind = "cold_start"
corner = "ff"
split = [10, 10]

# calibration that cannot succeed
[[case]]
name = "iref_absent"
kind = "fail"
corner = "tt"
split = [10, 10]
iref = 0.0
cause = 5

# A tenth of IREF needs about 1000 coarse units for i = 10 at 5 GHz, against 293 at full scale.
[[case]]
name = "window_above_dac_iref"
kind = "fail"
corner = "tt"
split = [10, 10]
iref = 0.1
cause = 6

# Six times IREF gives 171 units at the lowest trim code, against about 107 needed.
[[case]]
name = "window_below_dac_iref"
kind = "fail"
corner = "tt"
split = [10, 10]
iref = 6.0
cause = 6

# Four times C1 puts the i = 7 windows at 3.5 GHz above 560 units, against 293 at full scale.
[[case]]
name = "window_above_dac_c1"
kind = "fail"
corner = "ss"
split = [7, 7]
c1 = 4.0
cause = 6

# IDIS trimmed for k = 9 while locked at 8 + 9, then the split written as 7 + 10
[[case]]
name = "wrong_window_17"
kind = "wrong_window"
corner = "ss"
first = [8, 9]
split = [7, 10]

# The whole DCO is scaled so that 5 GHz moves from the middle of one band to the middle of the
# next in 16 steps.
[[case]]
name = "band_gap"
kind = "band_gap"
corner = "tt"
split = [10, 10]
steps = 16

# TDCNORM with the DCO retuned to exactly 14 x REF at the FLL code
[[case]]
name = "zero_residual_ff_14"
kind = "zero_residual"
corner = "ff"
split = [7, 7]
gain_tolerance_pct = 5
period_tolerance_pct = 2

[[case]]
name = "refused_n_alone"
kind = "refused"
corner = "tt"
split = [10, 10]
word = 14

[[case]]
name = "refused_split_6_8"
kind = "refused"
corner = "tt"
split = [10, 10]
word = 14
write_split = [6, 8]

# LOCK_COUNT = 16 and the transistor loop's phase step of 0.15 T_dco, both ways, on entry to TRACK.
# A positive step advances the DCO phase, so FB comes earlier.
[[case]]
name = "lock_after_step_tt_earlier"
kind = "lock_after_step"
corner = "tt"
split = [10, 10]
lock_count = 16
step_cycles = 0.15
within_cycles = 24

[[case]]
name = "lock_after_step_tt_later"
kind = "lock_after_step"
corner = "tt"
split = [10, 10]
lock_count = 16
step_cycles = -0.15
within_cycles = 24

[[case]]
name = "lock_after_step_ss_earlier"
kind = "lock_after_step"
corner = "ss"
split = [10, 10]
lock_count = 16
step_cycles = 0.15
within_cycles = 24

[[case]]
name = "lock_after_step_ss_later"
kind = "lock_after_step"
corner = "ss"
split = [10, 10]
lock_count = 16
step_cycles = -0.15
within_cycles = 24

[[case]]
name = "lock_after_step_ff_earlier"
kind = "lock_after_step"
corner = "ff"
split = [10, 10]
lock_count = 16
step_cycles = 0.15
within_cycles = 24

[[case]]
name = "lock_after_step_ff_later"
kind = "lock_after_step"
corner = "ff"
split = [10, 10]
lock_count = 16
step_cycles = -0.15
within_cycles = 24

# loss of lock and re-acquisition
[[case]]
name = "tdc_jump"
kind = "lock_loss"
corner = "tt"
split = [10, 10]
fault = "phase_step"
cycles = -0.7

[[case]]
name = "fdcc_miscount"
kind = "lock_loss"
corner = "tt"
split = [10, 10]
fault = "miscount"
