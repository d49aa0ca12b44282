# Seed 29 trimmed off centre at tt

The first sign-off run of the divider bench with the trim predicted from each sample's DAC table
(`signoff sim signoff/arkclockdiv.toml divider --corner tt`, 2026-12-23, schematic) gave
margin_pct = 2.06 and count_errors = 4. Both came from seed 29 at i = 10. Its charge code sat 8.12 %
above the window's low edge and 2.06 % below its high edge at 10 + 7 (7.39 % and 2.98 % at 10 + 10),
and the first period and the period at IREF 1.03 counted 9. Nominal devices and seed 11 kept at least
4.3 % with no miscount.

## Cause

The probes used the nominal aim, so seed 29's stronger charge DAC ran its probe about 29 % above the
window it was to read (74.8 µA against 57.9 µA at the code found at 10 + 10). The windows
are read as ratios of the probe's own current, but part of each packet does not scale with the current
(the kick of the over-charge switch and the charge left on the source node), so a window carried that
far through the DAC table comes out about 3 % off. Nominal devices were trimmed within 1 % of their
probe and came out centred.

## Fix

The DAC table's coarse levels are read before the probes, and each probe gets the code whose current
in the sample's own table matches the nominal aim. The probe then sits near the window, as in the FDCC
bench, and the search reads the whole fine sweep of the probe's level.
