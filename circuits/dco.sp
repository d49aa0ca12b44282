* Banded three-stage ring DCO with a switched-capacitor fine DAC

* One drive leg, a tri-state inverter. The switches sit at the rails and are
* stronger per fin than the 42n input pair, so an enabled leg is only lightly starved.
.subckt dco_leg IN OUT ONP ONN VDD VSS w=1
* 9p/6n per unit: one band step, 5 % of f at band 0 and 2 % at band 31
Np OUT IN sp VDD pmos_lvt nfin={9*w} l=42n
Nn OUT IN sn VSS nmos_lvt nfin={6*w} l=42n
Nps sp ONP VDD VDD pmos_lvt nfin={9*w} l=21n
Nns sn ONN VSS VSS nmos_lvt nfin={6*w} l=21n
Cw_sp sp VSS {cw}
Cw_sn sn VSS {cw}
.ends dco_leg

* Leg enable for one BAND bit, forced off while EN is low
.subckt dco_band_enable BAND EN ONP ONN VDD VSS w=1
* w scales with the switch gates of its three legs, so the enables settle within a cycle of EN
Np1 ONP BAND VDD VDD pmos_lvt nfin={3*w} l=21n
Np2 ONP EN VDD VDD pmos_lvt nfin={3*w} l=21n
Nn1 ONP BAND mid VSS nmos_lvt nfin={6*w} l=21n
Nn2 mid EN VSS VSS nmos_lvt nfin={6*w} l=21n
Np3 ONN ONP VDD VDD pmos_lvt nfin={3*w} l=21n
Nn3 ONN ONP VSS VSS nmos_lvt nfin={3*w} l=21n
Cw_mid mid VSS {cw}
.ends dco_band_enable

* One FINE bit: a PMOS gate capacitor tied to VDD through a switch. With the switch off
* the capacitor floats in series with the plate's cw, which costs every bit about one
* fin, so each bit carries one fin above its binary share.
.subckt dco_fine_bit NODE FINE VDD VSS cap=5 switch=2 drive=1
* Local driver, a fin for every 8 switch fins (at least one): the switch gate then
* rides the plate by the same fraction in every bit, whatever drives FINE.
Ndp on_b FINE VDD VDD pmos_lvt nfin={drive} l=21n
Ndn on_b FINE VSS VSS nmos_lvt nfin={drive} l=21n
Nsw plate on_b VDD VDD pmos_lvt nfin={switch} l=21n
Ncap plate NODE plate plate pmos_lvt nfin={cap} l=42n
Cw_on_b on_b VSS {cw}
Cw_plate plate VSS {cw}
.ends dco_fine_bit

.subckt dco EN BAND4 BAND3 BAND2 BAND1 BAND0 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 CKL CKO VDD VSS

* band enables
Xen0 BAND0 EN onp0 onn0 VDD VSS dco_band_enable w=1
Xen1 BAND1 EN onp1 onn1 VDD VSS dco_band_enable w=1
Xen2 BAND2 EN onp2 onn2 VDD VSS dco_band_enable w=1
Xen3 BAND3 EN onp3 onn3 VDD VSS dco_band_enable w=2
Xen4 BAND4 EN onp4 onn4 VDD VSS dco_band_enable w=4

* stage 1, a NAND with EN that parks r1 high while stopped
* 102p/78n base, 13 leg units: sets band 0 and its 5 % step
Nb1p r1 r3 VDD VDD pmos_lvt nfin=102 l=42n
* 156n in series with 156n: the stack pulls down like one 78-fin device
Nb1n r1 r3 stop VSS nmos_lvt nfin=156 l=42n
Nb1s stop EN VSS VSS nmos_lvt nfin=156 l=21n
* 4 fins: only holds r1 while the legs are off
Nb1h r1 EN VDD VDD pmos_lvt nfin=4 l=21n
Xl1_0 r3 r1 onp0 onn0 VDD VSS dco_leg w=1
Xl1_1 r3 r1 onp1 onn1 VDD VSS dco_leg w=2
Xl1_2 r3 r1 onp2 onn2 VDD VSS dco_leg w=4
Xl1_3 r3 r1 onp3 onn3 VDD VSS dco_leg w=8
Xl1_4 r3 r1 onp4 onn4 VDD VSS dco_leg w=16

* stage 2
* base as in stage 1
Nb2p r2 r1 VDD VDD pmos_lvt nfin=102 l=42n
Nb2n r2 r1 VSS VSS nmos_lvt nfin=78 l=42n
Xl2_0 r1 r2 onp0 onn0 VDD VSS dco_leg w=1
Xl2_1 r1 r2 onp1 onn1 VDD VSS dco_leg w=2
Xl2_2 r1 r2 onp2 onn2 VDD VSS dco_leg w=4
Xl2_3 r1 r2 onp3 onn3 VDD VSS dco_leg w=8
Xl2_4 r1 r2 onp4 onn4 VDD VSS dco_leg w=16

* stage 3
* base as in stage 1
Nb3p r3 r2 VDD VDD pmos_lvt nfin=102 l=42n
Nb3n r3 r2 VSS VSS nmos_lvt nfin=78 l=42n
Xl3_0 r2 r3 onp0 onn0 VDD VSS dco_leg w=1
Xl3_1 r2 r3 onp1 onn1 VDD VSS dco_leg w=2
Xl3_2 r2 r3 onp2 onn2 VDD VSS dco_leg w=4
Xl3_3 r2 r3 onp3 onn3 VDD VSS dco_leg w=8
Xl3_4 r2 r3 onp4 onn4 VDD VSS dco_leg w=16

* Gate loads set band 31 at FINE 0 near 7.6 GHz at tt. Gates rather than ideal
* capacitors because they track the drive over the corners, which keeps the span
* that the bands must cover near 2.5 : 1 instead of 3.9 : 1.
Nc1n VSS r1 VSS VSS nmos_lvt nfin=1170 l=42n
Nc1p VDD r1 VDD VDD pmos_lvt nfin=1170 l=42n
Nc2n VSS r2 VSS VSS nmos_lvt nfin=1170 l=42n
Nc2p VDD r2 VDD VDD pmos_lvt nfin=1170 l=42n
Nc3n VSS r3 VSS VSS nmos_lvt nfin=1170 l=42n
Nc3p VDD r3 VDD VDD pmos_lvt nfin=1170 l=42n

* fine DAC on r3
* 4 fins a code: 0.03 % of the period, 14 to 15 % of f over the range
Xf0 r3 FINE0 VDD VSS dco_fine_bit drive=1 cap=5 switch=2
Xf1 r3 FINE1 VDD VSS dco_fine_bit drive=1 cap=9 switch=4
Xf2 r3 FINE2 VDD VSS dco_fine_bit drive=1 cap=17 switch=8
Xf3 r3 FINE3 VDD VSS dco_fine_bit drive=2 cap=33 switch=16
Xf4 r3 FINE4 VDD VSS dco_fine_bit drive=4 cap=65 switch=32
Xf5 r3 FINE5 VDD VSS dco_fine_bit drive=8 cap=129 switch=64
Xf6 r3 FINE6 VDD VSS dco_fine_bit drive=16 cap=257 switch=128
Xf7 r3 FINE7 VDD VSS dco_fine_bit drive=32 cap=513 switch=256
Xf8 r3 FINE8 VDD VSS dco_fine_bit drive=64 cap=1025 switch=512

* CKL tap on r1
* 5p/4n: under 1 fF on a ring node of about 200 fF
Ntl1p tl r1 VDD VDD pmos_lvt nfin=5 l=21n
Ntl1n tl r1 VSS VSS nmos_lvt nfin=4 l=21n
* 10p/8n: 4 ps edges (20 to 80 %) into three 4-fin inputs
Ntl2p CKL tl VDD VDD pmos_lvt nfin=10 l=21n
Ntl2n CKL tl VSS VSS nmos_lvt nfin=8 l=21n

* CKO tap on r2, the same buffer, so the output buffer never loads r1
Nto1p to r2 VDD VDD pmos_lvt nfin=5 l=21n
Nto1n to r2 VSS VSS nmos_lvt nfin=4 l=21n
Nto2p CKO to VDD VDD pmos_lvt nfin=10 l=21n
Nto2n CKO to VSS VSS nmos_lvt nfin=8 l=21n

Cw_r1 r1 VSS {cw}
Cw_r2 r2 VSS {cw}
Cw_r3 r3 VSS {cw}
Cw_stop stop VSS {cw}
Cw_tl tl VSS {cw}
Cw_to to VSS {cw}
Cw_onp0 onp0 VSS {cw}
Cw_onp1 onp1 VSS {cw}
Cw_onp2 onp2 VSS {cw}
Cw_onp3 onp3 VSS {cw}
Cw_onp4 onp4 VSS {cw}
Cw_onn0 onn0 VSS {cw}
Cw_onn1 onn1 VSS {cw}
Cw_onn2 onn2 VSS {cw}
Cw_onn3 onn3 VSS {cw}
Cw_onn4 onn4 VSS {cw}
.ends dco
