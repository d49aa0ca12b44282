# Loop model case at ss: figures typed in from the schematic block benches at ss (tests/cases/plant_ss.toml), N = 20.
# The fine table is the DCO bench's tuning curve at band 26 (period linear in FINE), with the step from FINE 224 to 225 widened
# to 2 MHz, the largest single-code step the design review allows at the lock code (R14). It is not a measured code table.
# The noise figures are stated round values, not measurements, until the noise bench gives them, and so
# are the drift sensitivities until the model bench measures them.
corner = "ss"
band = 26
start_sign = -1

f_ref = 250000000.0
modulus = 20
# TDC bench: stage delay and offset (s)
t_inv = 9.4590e-12
offset = -6.24790e-10
# DCO bench: K_dco at the band's lock code (Hz a code), the lock code and the logic's G for that K_dco (Q4.8)
kdco = -1.55909e+06
lock_code = 224.536
gain_code = 1941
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
200 = 5038788958.5
201 = 5037206084.7
202 = 5035624205.0
203 = 5034043318.6
204 = 5032463424.4
205 = 5030884521.7
206 = 5029306609.3
207 = 5027729686.5
208 = 5026153752.2
209 = 5024578805.5
210 = 5023004845.6
211 = 5021431871.5
212 = 5019859882.2
213 = 5018288876.8
214 = 5016718854.5
215 = 5015149814.2
216 = 5013581755.1
217 = 5012014676.3
218 = 5010448576.7
219 = 5008883455.6
220 = 5007319312.0
221 = 5005756145.0
222 = 5004193953.6
223 = 5002632737.0
224 = 5001072494.2
225 = 4999072494.2
226 = 4997514196.3
227 = 4995956869.6
228 = 4994400513.1
229 = 4992845125.8
230 = 4991290707.0
231 = 4989737255.6
232 = 4988184770.8
233 = 4986633251.7
234 = 4985082697.4
235 = 4983533107.0
236 = 4981984479.5
237 = 4980436814.2
238 = 4978890110.0
239 = 4977344366.1
240 = 4975799581.6
241 = 4974255755.6
242 = 4972712887.2
243 = 4971170975.6
244 = 4969630019.8
245 = 4968090018.9
246 = 4966550972.1
247 = 4965012878.4
248 = 4963475737.1
