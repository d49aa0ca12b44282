* Output clock gate and clock spine driver

* Static master-slave flip-flop that takes D on the falling edge of CKD
.subckt outbuf_dff CKD CKB D Q VDD VSS
* 1 fin throughout: a static enable at 5 GHz needs no more

* master, open while CKD is high
Nn1 m CKD D VSS nmos_lvt nfin=1 l=21n
Np1 m CKB D VDD pmos_lvt nfin=1 l=21n
Np2 mb m VDD VDD pmos_lvt nfin=1 l=21n
Nn2 mb m VSS VSS nmos_lvt nfin=1 l=21n
Np3 f1 mb VDD VDD pmos_lvt nfin=1 l=21n
Np4 m CKD f1 VDD pmos_lvt nfin=1 l=21n
Nn4 m CKB f2 VSS nmos_lvt nfin=1 l=21n
Nn3 f2 mb VSS VSS nmos_lvt nfin=1 l=21n

* slave, open while CKD is low
Nn5 s CKB mb VSS nmos_lvt nfin=1 l=21n
Np5 s CKD mb VDD pmos_lvt nfin=1 l=21n
Np6 Q s VDD VDD pmos_lvt nfin=1 l=21n
Nn6 Q s VSS VSS nmos_lvt nfin=1 l=21n
Np7 f3 Q VDD VDD pmos_lvt nfin=1 l=21n
Np8 s CKB f3 VDD pmos_lvt nfin=1 l=21n
Nn8 s CKD f4 VSS nmos_lvt nfin=1 l=21n
Nn7 f4 Q VSS VSS nmos_lvt nfin=1 l=21n

Cw_m m VSS {cw}
Cw_mb mb VSS {cw}
Cw_f1 f1 VSS {cw}
Cw_f2 f2 VSS {cw}
Cw_s s VSS {cw}
Cw_f3 f3 VSS {cw}
Cw_f4 f4 VSS {cw}
.ends outbuf_dff

.subckt outbuf CKO OUT_EN CLKOUT VDD VSS
* local clock for the resampling flops
* 1 fin: with the gate this keeps CKO at 6 fins for the 4-fin DCO tap
Np1 ckb CKO VDD VDD pmos_lvt nfin=1 l=21n
Nn1 ckb CKO VSS VSS nmos_lvt nfin=1 l=21n
Np2 ckd ckb VDD VDD pmos_lvt nfin=1 l=21n
Nn2 ckd ckb VSS VSS nmos_lvt nfin=1 l=21n

* enable resampled twice
* The flops take OUT_EN on the falling edge of CKO, so en2 only moves while CKO is low and the
* gate below never cuts a pulse short. At ss en2 settles 63 ps before the next rising edge.
Xs1 ckd ckb OUT_EN en1 VDD VSS outbuf_dff
Xs2 ckd ckb en1 en2 VDD VSS outbuf_dff

* clock gate, 2 fins: small load on CKO, fan-out of 3 into the taper
Np3 g CKO VDD VDD pmos_lvt nfin=2 l=21n
Np4 g en2 VDD VDD pmos_lvt nfin=2 l=21n
Nn3 g CKO h VSS nmos_lvt nfin=2 l=21n
Nn4 h en2 VSS VSS nmos_lvt nfin=2 l=21n

* taper into the spine
* 6, 24, 96 and 320 fins: fan-out of 3 to 4 up to the last stage
Np5 t1 g VDD VDD pmos_lvt nfin=6 l=21n
Nn5 t1 g VSS VSS nmos_lvt nfin=6 l=21n
Np6 t2 t1 VDD VDD pmos_lvt nfin=24 l=21n
Nn6 t2 t1 VSS VSS nmos_lvt nfin=24 l=21n
Np7 t3 t2 VDD VDD pmos_lvt nfin=96 l=21n
Nn7 t3 t2 VSS VSS nmos_lvt nfin=96 l=21n
Np8 t4 t3 VDD VDD pmos_lvt nfin=320 l=21n
Nn8 t4 t3 VSS VSS nmos_lvt nfin=320 l=21n
* 1024 fins: 35 ps far-end slew and 96 % swing at tt, 86 % at ss.
* 1536 fins would buy 4 points of swing at ss for 0.3 mW more.
Np9 CLKOUT t4 VDD VDD pmos_lvt nfin=1024 l=21n
Nn9 CLKOUT t4 VSS VSS nmos_lvt nfin=1024 l=21n

Cw_ckb ckb VSS {cw}
Cw_ckd ckd VSS {cw}
Cw_en1 en1 VSS {cw}
Cw_en2 en2 VSS {cw}
Cw_g g VSS {cw}
Cw_h h VSS {cw}
Cw_t1 t1 VSS {cw}
Cw_t2 t2 VSS {cw}
Cw_t3 t3 VSS {cw}
Cw_t4 t4 VSS {cw}
.ends outbuf
