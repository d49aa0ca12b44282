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

* One FINE cell: the overlap capacitance of a PMOS whose gate sits on the ring node and whose
* channel never forms, between the ring node and a plate. FINE high grounds the plate through
* the shunt. FINE low ties the plate to the ring node through a small pass gate, so no voltage
* appears across the capacitor. The plate is driven in both states and never floats.
*
* A gate capacitor in inversion moves by about 4 % of its value for 20 mV of threshold, and a
* large bit is one instance. The overlap capacitance does not move with the threshold, and the
* shunt and pass gate together move a 64-code cell by about 0.05 %.
.subckt dco_fine_bit NODE FINE VDD VSS cap=23 shunt=2 pass=1 buffer=1
* local buffer, FINE to fine_b to on
Nbp fine_b FINE VDD VDD pmos_lvt nfin={buffer} l=21n
Nbn fine_b FINE VSS VSS nmos_lvt nfin={buffer} l=21n
Nop on fine_b VDD VDD pmos_lvt nfin={buffer} l=21n
Non on fine_b VSS VSS nmos_lvt nfin={buffer} l=21n

* plate to ground when on, to the ring node when off
Nshunt plate on VSS VSS nmos_lvt nfin={shunt} l=21n
Npassn NODE fine_b plate VSS nmos_lvt nfin={pass} l=21n
Npassp NODE on plate VDD pmos_lvt nfin={pass} l=21n

* gate on the ring node, source, drain and body on the plate
Ncap plate NODE plate plate pmos_lvt nfin={cap} l=42n

Cw_fine_b fine_b VSS {cw}
Cw_on on VSS {cw}
Cw_plate plate VSS {cw}
.ends dco_fine_bit

.subckt dco_tap RING OUT VDD VSS
* CKL's duty sets the FDCC's packets (charge while low, discharge while high), so every device of
* both stages is its own instance and their threshold offsets average. The second stage is split too,
* because its input edge is slow enough for a single device's offset to move the duty as much.
* 20p/18n of one fin: the trip point keeps CKL within 0.2 % of 50 % duty at tt and ss, and the
* 38 fins stay small on the ring node, whose gate load Nc1n and Nc1p trim back
Np1a mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1b mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1c mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1d mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1e mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1f mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1g mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1h mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1i mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1j mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1k mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1l mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1m mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1n mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1o mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1p mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1q mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1r mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1s mid RING VDD VDD pmos_lvt nfin=1 l=21n
Np1t mid RING VDD VDD pmos_lvt nfin=1 l=21n
Nn1a mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1b mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1c mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1d mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1e mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1f mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1g mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1h mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1i mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1j mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1k mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1l mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1m mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1n mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1o mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1p mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1q mid RING VSS VSS nmos_lvt nfin=1 l=21n
Nn1r mid RING VSS VSS nmos_lvt nfin=1 l=21n
* 24p/20n in 4-fin devices: 4 ps edges (20 to 80 %) into 33 fins, 26 in the FDCC, 4 in the TDC and
* 3 in the prescaler
Np2a OUT mid VDD VDD pmos_lvt nfin=4 l=21n
Np2b OUT mid VDD VDD pmos_lvt nfin=4 l=21n
Np2c OUT mid VDD VDD pmos_lvt nfin=4 l=21n
Np2d OUT mid VDD VDD pmos_lvt nfin=4 l=21n
Np2e OUT mid VDD VDD pmos_lvt nfin=4 l=21n
Np2f OUT mid VDD VDD pmos_lvt nfin=4 l=21n
Nn2a OUT mid VSS VSS nmos_lvt nfin=4 l=21n
Nn2b OUT mid VSS VSS nmos_lvt nfin=4 l=21n
Nn2c OUT mid VSS VSS nmos_lvt nfin=4 l=21n
Nn2d OUT mid VSS VSS nmos_lvt nfin=4 l=21n
Nn2e OUT mid VSS VSS nmos_lvt nfin=4 l=21n
Cw_mid mid VSS {cw}
.ends dco_tap

* CKO tap into the output buffer's 6 fins
.subckt dco_tap_out RING OUT VDD VSS
* 5p/4n: under 1 fF on a ring node of about 200 fF
Np1 mid RING VDD VDD pmos_lvt nfin=5 l=21n
Nn1 mid RING VSS VSS nmos_lvt nfin=4 l=21n
* 10p/8n: under 4 ps edges (20 to 80 %) into the 6 fins
Np2 OUT mid VDD VDD pmos_lvt nfin=10 l=21n
Nn2 OUT mid VSS VSS nmos_lvt nfin=8 l=21n
Cw_mid mid VSS {cw}
.ends dco_tap_out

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
* r1 carries 14 fins less of each for the CKL tap's 38 input fins, which keeps the ring within 0.05 %
Nc1n VSS r1 VSS VSS nmos_lvt nfin=1156 l=42n
Nc1p VDD r1 VDD VDD pmos_lvt nfin=1156 l=42n
Nc2n VSS r2 VSS VSS nmos_lvt nfin=1170 l=42n
Nc2p VDD r2 VDD VDD pmos_lvt nfin=1170 l=42n
Nc3n VSS r3 VSS VSS nmos_lvt nfin=1170 l=42n
Nc3p VDD r3 VDD VDD pmos_lvt nfin=1170 l=42n

* fine DAC on r3
* Bits 6 to 8 are one, two and four identical 64-code cells, so a carry into a multiple of 64
* weighs one 64-code cell against bits 0 to 5. Cap fins are 13 a code plus 7 a cell for the cell's
* own plate wiring, which loads the ring node only while the cell is off. That balance holds at one
* wire load only, because bits 0 to 5 carry six plates against one.
* The shunt has a fin for about 6.5 cap fins, and the pass gate a fin for every 32 codes (at least one).
Xf8a r3 FINE8 VDD VSS dco_fine_bit cap=839 shunt=128 pass=2 buffer=8 $ 64 codes; buffer 1/16 of the shunt
Xf8b r3 FINE8 VDD VSS dco_fine_bit cap=839 shunt=128 pass=2 buffer=8 $ as Xf8a
Xf8c r3 FINE8 VDD VSS dco_fine_bit cap=839 shunt=128 pass=2 buffer=8 $ as Xf8a
Xf8d r3 FINE8 VDD VSS dco_fine_bit cap=839 shunt=128 pass=2 buffer=8 $ as Xf8a
Xf7a r3 FINE7 VDD VSS dco_fine_bit cap=839 shunt=128 pass=2 buffer=8 $ as Xf8a
Xf7b r3 FINE7 VDD VSS dco_fine_bit cap=839 shunt=128 pass=2 buffer=8 $ as Xf8a
Xf6a r3 FINE6 VDD VSS dco_fine_bit cap=839 shunt=128 pass=2 buffer=8 $ as Xf8a
Xf5 r3 FINE5 VDD VSS dco_fine_bit cap=423 shunt=64 pass=1 buffer=4 $ 32 codes
Xf4 r3 FINE4 VDD VSS dco_fine_bit cap=215 shunt=32 pass=1 buffer=2 $ 16 codes
* The pass gate cannot shrink below one fin, and in bits 0 to 3 its charge while off takes
* a little of the step, so these bits carry 2 or 3 more cap fins, set on the carry steps at tt.
Xf3 r3 FINE3 VDD VSS dco_fine_bit cap=113 shunt=16 pass=1 buffer=1 $ 8 codes, 2 fins added
Xf2 r3 FINE2 VDD VSS dco_fine_bit cap=62 shunt=8 pass=1 buffer=1 $ 4 codes, 3 fins added
Xf1 r3 FINE1 VDD VSS dco_fine_bit cap=36 shunt=4 pass=1 buffer=1 $ 2 codes, 3 fins added
Xf0 r3 FINE0 VDD VSS dco_fine_bit cap=23 shunt=2 pass=1 buffer=1 $ 1 code, 3 fins added

* CKL tap on r1
Xtl r1 CKL VDD VSS dco_tap

* CKO tap on r2, so the output buffer never loads r1
Xto r2 CKO VDD VSS dco_tap_out

Cw_r1 r1 VSS {cw}
Cw_r2 r2 VSS {cw}
Cw_r3 r3 VSS {cw}
Cw_stop stop VSS {cw}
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
