* Behavioural DCO and feedback divider for the settling run, fitted to the transistor benches at the corner

* The DCO's excess phase (cycles) integrates its offset from the nominal frequency. FB rises
* when the phase crosses a multiple of n, one resynchroniser delay after the DCO edge, so its
* edges sit on DCO edges as the FDCC's do. The frequency is linear in FINE about the preset.
.subckt dco_divider_model FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 FB CK VDD VSS
+ fpreset=5e9 kdco=1e6 finepreset=256 fnominal=5e9 n=20 theta0=0 tdelay=15p

* fine code from the bit levels
Bcode code VSS V = 256*u(v(FINE8)-0.5*v(VDD)) + 128*u(v(FINE7)-0.5*v(VDD)) + 64*u(v(FINE6)-0.5*v(VDD))
+ + 32*u(v(FINE5)-0.5*v(VDD)) + 16*u(v(FINE4)-0.5*v(VDD)) + 8*u(v(FINE3)-0.5*v(VDD))
+ + 4*u(v(FINE2)-0.5*v(VDD)) + 2*u(v(FINE1)-0.5*v(VDD)) + u(v(FINE0)-0.5*v(VDD))

* excess phase, held at theta0 for the operating point
Btheta VSS theta I = u(time - 1e-15) * ({fpreset} - {fnominal} - {kdco}*(v(code) - {finepreset}))
Ctheta theta VSS 1
Rhold theta start 1e12
Vstart start VSS {theta0}

* outputs with finite edges (about 15 ps on FB, 10 ps on CK)
BFB FB VSS V = 0.5*v(VDD)*(1 + tanh(93*sin(2*pi*({fnominal}*(time - {tdelay}) + v(theta))/{n})))
BCK CK VSS V = 0.5*v(VDD)*(1 + tanh(7*sin(2*pi*({fnominal}*time + v(theta)))))
.ends
