* Prescaler for the band search and frequency lock, divide by 4 or 8

* TSPC toggle stage, R high clears Q
.subckt prescaler_tff C R Q VDD VSS
* 1 to 2 fins throughout: the stage toggles past 30 GHz at tt, so nothing is upsized
Np1 x Q VDD VDD pmos_lvt nfin=2 l=21n
Np2 a C x VDD pmos_lvt nfin=2 l=21n
Nn1 a Q VSS VSS nmos_lvt nfin=1 l=21n
Np3 b C VDD VDD pmos_lvt nfin=2 l=21n
Nn2 b a y VSS nmos_lvt nfin=2 l=21n
Nn3 y C VSS VSS nmos_lvt nfin=2 l=21n
Np4 Q b VDD VDD pmos_lvt nfin=2 l=21n
Nn4 Q C z VSS nmos_lvt nfin=2 l=21n
Nn5 z b VSS VSS nmos_lvt nfin=2 l=21n

* Q floats while C is low and the clock is gated low when disabled, so this 1-fin clear holds it
Nn6 Q R VSS VSS nmos_lvt nfin=1 l=21n

Cw_x x VSS {cw}
Cw_a a VSS {cw}
Cw_b b VSS {cw}
Cw_y y VSS {cw}
Cw_z z VSS {cw}
.ends prescaler_tff

.subckt prescaler CK EN DIV8 Q VDD VSS
* enable inverter, 1 fin: static control
Np1 enb EN VDD VDD pmos_lvt nfin=1 l=21n
Nn1 enb EN VSS VSS nmos_lvt nfin=1 l=21n

* clock gate
* 1-fin pull-ups and a 2-fin stack keep the load on CK at 3 fins
* The CK device sits next to VSS, so a disabled gate moves no charge on its inner node.
Np2 ckn CK VDD VDD pmos_lvt nfin=1 l=21n
Np3 ckn EN VDD VDD pmos_lvt nfin=1 l=21n
Nn2 ckn EN s VSS nmos_lvt nfin=2 l=21n
Nn3 s CK VSS VSS nmos_lvt nfin=2 l=21n
* 3 fins: drives the 8 fins of clock pins in the first stage
Np4 gck ckn VDD VDD pmos_lvt nfin=3 l=21n
Nn4 gck ckn VSS VSS nmos_lvt nfin=3 l=21n

* ripple divider
Xt1 gck enb q1 VDD VSS prescaler_tff
Xt2 q1 enb q2 VDD VSS prescaler_tff
Xt3 q2 enb q3 VDD VSS prescaler_tff

* output select
* 1 fin: static select
Np5 d4 DIV8 VDD VDD pmos_lvt nfin=1 l=21n
Nn5 d4 DIV8 VSS VSS nmos_lvt nfin=1 l=21n
* AOI22 at 2 fins: at most 1.6 GHz into one inverter
Np6 u q2 VDD VDD pmos_lvt nfin=2 l=21n
Np7 u d4 VDD VDD pmos_lvt nfin=2 l=21n
Np8 sel q3 u VDD pmos_lvt nfin=2 l=21n
Np9 sel DIV8 u VDD pmos_lvt nfin=2 l=21n
Nn6 sel q2 v VSS nmos_lvt nfin=2 l=21n
Nn7 v d4 VSS VSS nmos_lvt nfin=2 l=21n
Nn8 sel q3 w VSS nmos_lvt nfin=2 l=21n
Nn9 w DIV8 VSS VSS nmos_lvt nfin=2 l=21n
* 2 fins: drives the counter clock input, a kit INVx2 (6 fins)
Np10 Q sel VDD VDD pmos_lvt nfin=2 l=21n
Nn10 Q sel VSS VSS nmos_lvt nfin=2 l=21n

Cw_enb enb VSS {cw}
Cw_ckn ckn VSS {cw}
Cw_s s VSS {cw}
Cw_gck gck VSS {cw}
Cw_q1 q1 VSS {cw}
Cw_q2 q2 VSS {cw}
Cw_q3 q3 VSS {cw}
Cw_d4 d4 VSS {cw}
Cw_u u VSS {cw}
Cw_sel sel VSS {cw}
Cw_v v VSS {cw}
Cw_w w VSS {cw}
.ends prescaler
