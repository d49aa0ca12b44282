# Loop model case at ff: figures typed in from the schematic block benches at ff (tests/cases/plant_ff.toml), N = 20.
# The fine table is the DCO bench's tuning curve at band 10 (period linear in FINE), with the step from FINE 233 to 234 widened
# to 2 MHz, the largest single-code step the design review allows at the lock code (R14). It is not a measured code table.
# The noise figures are stated round values, not measurements, until the noise bench gives them, and so
# are the drift sensitivities until the model bench measures them.
corner = "ff"
band = 10
start_sign = 1

f_ref = 250000000.0
modulus = 20
# TDC bench: stage delay and offset (s)
t_inv = 5.4600e-12
offset = -3.60900e-10
# DCO bench: K_dco at the band's lock code (Hz a code), the lock code and the logic's G for that K_dco (Q4.8)
kdco = -1.53475e+06
lock_code = 233.715
gain_code = 1138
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
209 = 5038558915.5
210 = 5037000888.8
211 = 5035443825.3
212 = 5033887724.2
213 = 5032332584.6
214 = 5030778405.5
215 = 5029225186.2
216 = 5027672925.6
217 = 5026121622.9
218 = 5024571277.3
219 = 5023021887.8
220 = 5021473453.5
221 = 5019925973.7
222 = 5018379447.3
223 = 5016833873.5
224 = 5015289251.4
225 = 5013745580.2
226 = 5012202859.0
227 = 5010661086.8
228 = 5009120262.9
229 = 5007580386.3
230 = 5006041456.2
231 = 5004503471.6
232 = 5002966431.8
233 = 5001430335.9
234 = 4999430335.9
235 = 4997896125.1
236 = 4996362855.5
237 = 4994830526.3
238 = 4993299136.6
239 = 4991768685.6
240 = 4990239172.4
241 = 4988710596.1
242 = 4987182955.9
243 = 4985656250.9
244 = 4984130480.2
245 = 4982605643.1
246 = 4981081738.6
247 = 4979558765.8
248 = 4978036724.0
249 = 4976515612.3
250 = 4974995429.8
251 = 4973476175.7
252 = 4971957849.1
253 = 4970440449.2
254 = 4968923975.1
255 = 4967408426.0
256 = 4965893801.0
257 = 4964380099.3
