# Loop model case at tt: figures typed in from the schematic block benches at tt (tests/cases/plant_tt.toml), N = 20.
# The fine table is the DCO bench's tuning curve at band 16 (period linear in FINE), with the step from FINE 223 to 224 widened
# to 2 MHz, the largest single-code step the design review allows at the lock code (R14). It is not a measured code table.
# The noise figures are stated round values, not measurements, until the noise bench gives them, and so
# are the drift sensitivities until the model bench measures them.
corner = "tt"
band = 16
start_sign = 1

f_ref = 250000000.0
modulus = 20
# TDC bench: stage delay and offset (s)
t_inv = 7.0080e-12
offset = -4.67410e-10
# DCO bench: K_dco at the band's lock code (Hz a code), the lock code and the logic's G for that K_dco (Q4.8)
kdco = -1.56100e+06
lock_code = 223.107
gain_code = 1437
# the logic's tracking pair and acquisition gear
alpha = 37
beta = 12
alpha_shift = 1
beta_shift = 4
# FINE leaves the loop core 45 ps after REF and reaches the DCO through its drivers 20 ps later (s)
core_delay = 65e-12

[noise]
dco_pn_1mhz_dbc = -95.0
dco_flicker_corner_hz = 200e3
window_white_ps = 2.0
window_flicker_ps = 1.0
supply_ps_per_mv = 1.5
supply_noise_mv = 1.0
fdcc_jitter_ps = 0.2

[drift]
hz_per_v = 5.0e9
hz_per_k = -1.0e6

# FINE code = Hz
[table]
199 = 5037964788.1
200 = 5036380490.0
201 = 5034797187.9
202 = 5033214881.1
203 = 5031633568.5
204 = 5030053249.2
205 = 5028473922.3
206 = 5026895586.8
207 = 5025318241.8
208 = 5023741886.4
209 = 5022166519.7
210 = 5020592140.6
211 = 5019018748.3
212 = 5017446341.9
213 = 5015874920.4
214 = 5014304482.9
215 = 5012735028.5
216 = 5011166556.3
217 = 5009599065.3
218 = 5008032554.6
219 = 5006467023.3
220 = 5004902470.4
221 = 5003338895.2
222 = 5001776296.5
223 = 5000214673.7
224 = 4998214673.7
225 = 4996654999.5
226 = 4995096298.3
227 = 4993538569.2
228 = 4991981811.3
229 = 4990426023.6
230 = 4988871205.3
231 = 4987317355.4
232 = 4985764473.1
233 = 4984212557.5
234 = 4982661607.5
235 = 4981111622.5
236 = 4979562601.3
237 = 4978014543.2
238 = 4976467447.3
239 = 4974921312.6
240 = 4973376138.2
241 = 4971831923.3
242 = 4970288667.0
243 = 4968746368.3
244 = 4967205026.4
245 = 4965664640.4
246 = 4964125209.5
247 = 4962586732.6
