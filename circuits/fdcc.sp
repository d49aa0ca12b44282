* FDCC feedback divider: quantised relaxation capacitor with trimmed charge and discharge DACs

.subckt fdcc_inv A Y VDD VSS nf=1
Np Y A VDD VDD pmos_lvt nfin={nf} l=21n
Nn Y A VSS VSS nmos_lvt nfin={nf} l=21n
.ends fdcc_inv

.subckt fdcc_nand2 A B Y VDD VSS nf=1
Npa Y A VDD VDD pmos_lvt nfin={nf} l=21n
Npb Y B VDD VDD pmos_lvt nfin={nf} l=21n
Nna Y A m VSS nmos_lvt nfin={nf} l=21n
Nnb m B VSS VSS nmos_lvt nfin={nf} l=21n
Cw_m m VSS {cw}
.ends fdcc_nand2

.subckt fdcc_nand3 A B C Y VDD VSS nf=1
Npa Y A VDD VDD pmos_lvt nfin={nf} l=21n
Npb Y B VDD VDD pmos_lvt nfin={nf} l=21n
Npc Y C VDD VDD pmos_lvt nfin={nf} l=21n
Nna Y A m1 VSS nmos_lvt nfin={nf} l=21n
Nnb m1 B m2 VSS nmos_lvt nfin={nf} l=21n
Nnc m2 C VSS VSS nmos_lvt nfin={nf} l=21n
Cw_m1 m1 VSS {cw}
Cw_m2 m2 VSS {cw}
.ends fdcc_nand3

.subckt fdcc_nor2 A B Y VDD VSS nf=1
Npa m A VDD VDD pmos_lvt nfin={nf} l=21n
Npb Y B m VDD pmos_lvt nfin={nf} l=21n
Nna Y A VSS VSS nmos_lvt nfin={nf} l=21n
Nnb Y B VSS VSS nmos_lvt nfin={nf} l=21n
Cw_m m VSS {cw}
.ends fdcc_nor2

.subckt fdcc_nor3 A B C Y VDD VSS nf=1
Npa m1 A VDD VDD pmos_lvt nfin={nf} l=21n
Npb m2 B m1 VDD pmos_lvt nfin={nf} l=21n
Npc Y C m2 VDD pmos_lvt nfin={nf} l=21n
Nna Y A VSS VSS nmos_lvt nfin={nf} l=21n
Nnb Y B VSS VSS nmos_lvt nfin={nf} l=21n
Nnc Y C VSS VSS nmos_lvt nfin={nf} l=21n
Cw_m1 m1 VSS {cw}
Cw_m2 m2 VSS {cw}
.ends fdcc_nor3

* Y = not (A and B or C)
.subckt fdcc_aoi21 A B C Y VDD VSS
Npa m A VDD VDD pmos_lvt nfin=1 l=21n
Npb m B VDD VDD pmos_lvt nfin=1 l=21n
Npc Y C m VDD pmos_lvt nfin=1 l=21n
Nna Y A n VSS nmos_lvt nfin=1 l=21n
Nnb n B VSS VSS nmos_lvt nfin=1 l=21n
Nnc Y C VSS VSS nmos_lvt nfin=1 l=21n
Cw_m m VSS {cw}
Cw_n n VSS {cw}
.ends fdcc_aoi21

* Y = not (A and B or C and D)
.subckt fdcc_aoi22 A B C D Y VDD VSS
Npa m A VDD VDD pmos_lvt nfin=1 l=21n
Npb m B VDD VDD pmos_lvt nfin=1 l=21n
Npc Y C m VDD pmos_lvt nfin=1 l=21n
Npd Y D m VDD pmos_lvt nfin=1 l=21n
Nna Y A n1 VSS nmos_lvt nfin=1 l=21n
Nnb n1 B VSS VSS nmos_lvt nfin=1 l=21n
Nnc Y C n2 VSS nmos_lvt nfin=1 l=21n
Nnd n2 D VSS VSS nmos_lvt nfin=1 l=21n
Cw_m m VSS {cw}
Cw_n1 n1 VSS {cw}
Cw_n2 n2 VSS {cw}
.ends fdcc_aoi22

* TSPC flip-flop, Z is the inverse of D after the rising edge, RB low forces Z high
.subckt fdcc_dffr D CK RB Z VDD VSS
Np1 a D VDD VDD pmos_lvt nfin=1 l=21n
Np2 x CK a VDD pmos_lvt nfin=1 l=21n
Nn1 x D VSS VSS nmos_lvt nfin=1 l=21n
Np3 y CK VDD VDD pmos_lvt nfin=1 l=21n
Nn2 y x b VSS nmos_lvt nfin=1 l=21n
Nn3 b CK VSS VSS nmos_lvt nfin=1 l=21n
Np4 Z y VDD VDD pmos_lvt nfin=1 l=21n
Nn4 Z y c VSS nmos_lvt nfin=2 l=21n $ 2 fins: three in series evaluate Z within 10 ps
Nn5 c CK e VSS nmos_lvt nfin=2 l=21n
Nn6 e RB VSS VSS nmos_lvt nfin=2 l=21n
Np5 Z RB VDD VDD pmos_lvt nfin=1 l=21n $ 1 fin: reset is static, speed does not matter
Cw_a a VSS {cw}
Cw_x x VSS {cw}
Cw_y y VSS {cw}
Cw_b b VSS {cw}
Cw_c c VSS {cw}
Cw_e e VSS {cw}
.ends fdcc_dffr

* the same flip-flop with an asynchronous set, S high forces Z low
.subckt fdcc_dffs D CK S Z VDD VSS
Np1 a D VDD VDD pmos_lvt nfin=1 l=21n
Np2 x CK a VDD pmos_lvt nfin=1 l=21n
Nn1 x D VSS VSS nmos_lvt nfin=1 l=21n
Np3 y CK VDD VDD pmos_lvt nfin=1 l=21n
Nn2 y x b VSS nmos_lvt nfin=1 l=21n
Nn3 b CK VSS VSS nmos_lvt nfin=1 l=21n
Np5 f S VDD VDD pmos_lvt nfin=2 l=21n
Np4 Z y f VDD pmos_lvt nfin=2 l=21n $ 2 fins: two in series pull Z up within 10 ps
Nn4 Z y c VSS nmos_lvt nfin=1 l=21n
Nn5 c CK VSS VSS nmos_lvt nfin=1 l=21n
Nn6 Z S VSS VSS nmos_lvt nfin=1 l=21n $ 1 fin: set is static
Cw_a a VSS {cw}
Cw_x x VSS {cw}
Cw_y y VSS {cw}
Cw_b b VSS {cw}
Cw_c c VSS {cw}
Cw_f f VSS {cw}
.ends fdcc_dffs

* count holding latch, transparent while EN is high, O follows the inverse of D
.subckt fdcc_hold D EN ENB RB O VDD VSS
Nnt D EN s VSS nmos_lvt nfin=2 l=21n $ 2 fins: overrides the keeper within 30 ps
Npt D ENB s VDD pmos_lvt nfin=2 l=21n
Npo O s VDD VDD pmos_lvt nfin=2 l=21n $ 2 fins: drives a pin and a kit inverter
Nno O s VSS VSS nmos_lvt nfin=2 l=21n
Npk s O VDD VDD pmos_lvt nfin=1 l=84n $ 84 nm: weak, so the gate and the clear win
Nnk s O VSS VSS nmos_lvt nfin=1 l=84n
Npr s RB VDD VDD pmos_lvt nfin=1 l=21n $ 1 fin: beats the 84 nm keeper
Cw_s s VSS {cw}
.ends fdcc_hold

.subckt fdcc_trigger IN X Y VDD VSS
* Weak and strong legs swap with the state, which puts the trips about 55 mV inside the thresholds.
Npw1 X IN VDD VDD pmos_lvt nfin=1 l=70n $ 70 nm: weak leg sets the lower trip against the strong NMOS
Npw2 X IN VDD VDD pmos_lvt nfin=1 l=70n
Npw3 X IN VDD VDD pmos_lvt nfin=1 l=70n
Npw4 X IN VDD VDD pmos_lvt nfin=1 l=70n
Nps1 stp IN VDD VDD pmos_lvt nfin=8 l=21n $ 8 fins: strong leg puts the upper trip near VDD - VTp - 55 mV
Nps2 stp IN VDD VDD pmos_lvt nfin=8 l=21n
Nps3 stp IN VDD VDD pmos_lvt nfin=8 l=21n
Nps4 stp IN VDD VDD pmos_lvt nfin=8 l=21n
Npe X Y stp VDD pmos_lvt nfin=4 l=21n $ 4 fins: switch drop stays under 5 mV at the trip
Nnw1 X IN VSS VSS nmos_lvt nfin=1 l=74n $ 74 nm: weak leg sets the upper trip against the strong PMOS
Nnw2 X IN VSS VSS nmos_lvt nfin=1 l=74n
Nnw3 X IN VSS VSS nmos_lvt nfin=1 l=74n
Nnw4 X IN VSS VSS nmos_lvt nfin=1 l=74n
Nns1 stn IN VSS VSS nmos_lvt nfin=3 l=21n $ 3 fins: strong leg puts the lower trip near VTn + 55 mV
Nns2 stn IN VSS VSS nmos_lvt nfin=3 l=21n
Nns3 stn IN VSS VSS nmos_lvt nfin=3 l=21n
Nns4 stn IN VSS VSS nmos_lvt nfin=3 l=21n
Nne X Y stn VSS nmos_lvt nfin=4 l=21n $ 4 fins: as the PMOS switch
Xout X Y VDD VSS fdcc_inv nf=6 $ 6 fins: drives the over-charge gates within 20 ps
Cw_stp stp VSS {cw}
Cw_stn stn VSS {cw}
.ends fdcc_trigger

.subckt fdcc CK RST ICHG12 ICHG11 ICHG10 ICHG9 ICHG8 ICHG7 ICHG6 ICHG5 ICHG4 ICHG3 ICHG2 ICHG1 ICHG0
+ IDIS12 IDIS11 IDIS10 IDIS9 IDIS8 IDIS7 IDIS6 IDIS5 IDIS4 IDIS3 IDIS2 IDIS1 IDIS0 IREF CNT_EN FB
+ I_COUNT3 I_COUNT2 I_COUNT1 I_COUNT0 K_COUNT3 K_COUNT2 K_COUNT1 K_COUNT0 VDD VSS

* timing capacitor
C1 ramp VSS {100f*cscale}

* reference current
Nrefa IREF IREF VSS VSS nmos_lvt nfin=1 l=350n $ four 1-fin devices of 350 nm: 2.5 uA each, so a coarse unit is IREF / 16
Nrefb IREF IREF VSS VSS nmos_lvt nfin=1 l=350n
Nrefc IREF IREF VSS VSS nmos_lvt nfin=1 l=350n
Nrefd IREF IREF VSS VSS nmos_lvt nfin=1 l=350n

* charge DAC, coarse binary bits
Ncb0a chg_bit0 IREF chg_bit0a VSS nmos_lvt nfin=1 l=350n $ four in series: a quarter of the 4-unit device, with its offset averaged
Ncb0b chg_bit0a IREF chg_bit0b VSS nmos_lvt nfin=1 l=350n
Ncb0c chg_bit0b IREF chg_bit0c VSS nmos_lvt nfin=1 l=350n
Ncb0d chg_bit0c IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncsb0 chg_sum ICHG5 chg_bit0 VSS nmos_lvt nfin=1 l=21n $ drain switches of about a fin for 3 units, so the sink sees no series resistance
Ncb1a chg_bit1 IREF chg_bit1a VSS nmos_lvt nfin=1 l=350n $ two in series: half the 4-unit device
Ncb1b chg_bit1a IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncsb1 chg_sum ICHG6 chg_bit1 VSS nmos_lvt nfin=1 l=21n
Ncb2a chg_bit2 IREF VSS VSS nmos_lvt nfin=1 l=350n $ 4 units a device, as the reference
Ncsb2 chg_sum ICHG7 chg_bit2 VSS nmos_lvt nfin=2 l=21n
Ncb3a chg_bit3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncb3b chg_bit3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncsb3 chg_sum ICHG8 chg_bit3 VSS nmos_lvt nfin=4 l=21n
Ncb4a chg_bit4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncb4b chg_bit4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncb4c chg_bit4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncb4d chg_bit4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncsb4 chg_sum ICHG9 chg_bit4 VSS nmos_lvt nfin=6 l=21n

* charge DAC, coarse segments: the top three bits as seven 32-unit thermometer legs
Ncg1a chg_seg1 IREF VSS VSS nmos_lvt nfin=1 l=350n $ eight 4-unit devices a leg, as the reference
Ncg1b chg_seg1 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg1c chg_seg1 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg1d chg_seg1 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg1e chg_seg1 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg1f chg_seg1 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg1g chg_seg1 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg1h chg_seg1 IREF VSS VSS nmos_lvt nfin=1 l=350n
Nct1 chg_seg1 ICHG12 chg_sum VSS nmos_lvt nfin=24 l=21n $ 24 fins: three in series drop 35 mV at 17 uA, top code at ss
Nct2 chg_seg1 ICHG11 chg_sum VSS nmos_lvt nfin=24 l=21n
Nct3 chg_seg1 ICHG10 chg_sum VSS nmos_lvt nfin=24 l=21n
Ncg2a chg_seg2 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg2b chg_seg2 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg2c chg_seg2 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg2d chg_seg2 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg2e chg_seg2 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg2f chg_seg2 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg2g chg_seg2 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg2h chg_seg2 IREF VSS VSS nmos_lvt nfin=1 l=350n
Nct4 chg_seg2 ICHG12 chg_sum VSS nmos_lvt nfin=24 l=21n
Nct5 chg_seg2 ICHG11 chg_sum VSS nmos_lvt nfin=24 l=21n
Ncg3a chg_seg3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg3b chg_seg3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg3c chg_seg3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg3d chg_seg3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg3e chg_seg3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg3f chg_seg3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg3g chg_seg3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg3h chg_seg3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Nct6 chg_seg3 ICHG12 chg_sum VSS nmos_lvt nfin=24 l=21n
Nct7 chg_seg3 ICHG11 ct3_1 VSS nmos_lvt nfin=24 l=21n
Nct8 ct3_1 ICHG10 chg_sum VSS nmos_lvt nfin=24 l=21n
Ncg4a chg_seg4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg4b chg_seg4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg4c chg_seg4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg4d chg_seg4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg4e chg_seg4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg4f chg_seg4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg4g chg_seg4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg4h chg_seg4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Nct9 chg_seg4 ICHG12 chg_sum VSS nmos_lvt nfin=24 l=21n
Ncg5a chg_seg5 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg5b chg_seg5 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg5c chg_seg5 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg5d chg_seg5 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg5e chg_seg5 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg5f chg_seg5 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg5g chg_seg5 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg5h chg_seg5 IREF VSS VSS nmos_lvt nfin=1 l=350n
Nct10 chg_seg5 ICHG12 ct5_2 VSS nmos_lvt nfin=24 l=21n
Nct11 ct5_2 ICHG11 chg_sum VSS nmos_lvt nfin=24 l=21n
Nct12 ct5_2 ICHG10 chg_sum VSS nmos_lvt nfin=24 l=21n
Ncg6a chg_seg6 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg6b chg_seg6 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg6c chg_seg6 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg6d chg_seg6 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg6e chg_seg6 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg6f chg_seg6 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg6g chg_seg6 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg6h chg_seg6 IREF VSS VSS nmos_lvt nfin=1 l=350n
Nct13 chg_seg6 ICHG12 ct6_2 VSS nmos_lvt nfin=24 l=21n
Nct14 ct6_2 ICHG11 chg_sum VSS nmos_lvt nfin=24 l=21n
Ncg7a chg_seg7 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg7b chg_seg7 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg7c chg_seg7 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg7d chg_seg7 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg7e chg_seg7 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg7f chg_seg7 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg7g chg_seg7 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ncg7h chg_seg7 IREF VSS VSS nmos_lvt nfin=1 l=350n
Nct15 chg_seg7 ICHG12 ct7_2 VSS nmos_lvt nfin=24 l=21n
Nct16 ct7_2 ICHG11 ct7_1 VSS nmos_lvt nfin=24 l=21n
Nct17 ct7_1 ICHG10 chg_sum VSS nmos_lvt nfin=24 l=21n

* charge DAC, fine part: the coarse current mirrored into a 100-unit NMOS reference
Ncpa0 chg_sum chg_sum VDD VDD pmos_lvt nfin=16 l=42n $ 128 fins in eight: VSG near 0.3 V at 150 uA, for the sink headroom
Ncpa1 chg_sum chg_sum VDD VDD pmos_lvt nfin=16 l=42n
Ncpa2 chg_sum chg_sum VDD VDD pmos_lvt nfin=16 l=42n
Ncpa3 chg_sum chg_sum VDD VDD pmos_lvt nfin=16 l=42n
Ncpa4 chg_sum chg_sum VDD VDD pmos_lvt nfin=16 l=42n
Ncpa5 chg_sum chg_sum VDD VDD pmos_lvt nfin=16 l=42n
Ncpa6 chg_sum chg_sum VDD VDD pmos_lvt nfin=16 l=42n
Ncpa7 chg_sum chg_sum VDD VDD pmos_lvt nfin=16 l=42n
Ncpb0 chg_ref chg_sum VDD VDD pmos_lvt nfin=16 l=42n
Ncpb1 chg_ref chg_sum VDD VDD pmos_lvt nfin=16 l=42n
Ncpb2 chg_ref chg_sum VDD VDD pmos_lvt nfin=16 l=42n
Ncpb3 chg_ref chg_sum VDD VDD pmos_lvt nfin=16 l=42n
Ncpb4 chg_ref chg_sum VDD VDD pmos_lvt nfin=16 l=42n
Ncpb5 chg_ref chg_sum VDD VDD pmos_lvt nfin=16 l=42n
Ncpb6 chg_ref chg_sum VDD VDD pmos_lvt nfin=16 l=42n
Ncpb7 chg_ref chg_sum VDD VDD pmos_lvt nfin=16 l=42n
Ncfr0 chg_ref chg_ref VSS VSS nmos_lvt nfin=10 l=750n $ 100 fins in ten: one fin is 1 % of the coarse current
Ncfr1 chg_ref chg_ref VSS VSS nmos_lvt nfin=10 l=750n
Ncfr2 chg_ref chg_ref VSS VSS nmos_lvt nfin=10 l=750n
Ncfr3 chg_ref chg_ref VSS VSS nmos_lvt nfin=10 l=750n
Ncfr4 chg_ref chg_ref VSS VSS nmos_lvt nfin=10 l=750n
Ncfr5 chg_ref chg_ref VSS VSS nmos_lvt nfin=10 l=750n
Ncfr6 chg_ref chg_ref VSS VSS nmos_lvt nfin=10 l=750n
Ncfr7 chg_ref chg_ref VSS VSS nmos_lvt nfin=10 l=750n
Ncfr8 chg_ref chg_ref VSS VSS nmos_lvt nfin=10 l=750n
Ncfr9 chg_ref chg_ref VSS VSS nmos_lvt nfin=10 l=750n
Ncfb0 chg_fine chg_ref VSS VSS nmos_lvt nfin=7 l=750n $ 84 fins in twelve: fine code 16 gives the coarse current
Ncfb1 chg_fine chg_ref VSS VSS nmos_lvt nfin=7 l=750n
Ncfb2 chg_fine chg_ref VSS VSS nmos_lvt nfin=7 l=750n
Ncfb3 chg_fine chg_ref VSS VSS nmos_lvt nfin=7 l=750n
Ncfb4 chg_fine chg_ref VSS VSS nmos_lvt nfin=7 l=750n
Ncfb5 chg_fine chg_ref VSS VSS nmos_lvt nfin=7 l=750n
Ncfb6 chg_fine chg_ref VSS VSS nmos_lvt nfin=7 l=750n
Ncfb7 chg_fine chg_ref VSS VSS nmos_lvt nfin=7 l=750n
Ncfb8 chg_fine chg_ref VSS VSS nmos_lvt nfin=7 l=750n
Ncfb9 chg_fine chg_ref VSS VSS nmos_lvt nfin=7 l=750n
Ncfb10 chg_fine chg_ref VSS VSS nmos_lvt nfin=7 l=750n
Ncfb11 chg_fine chg_ref VSS VSS nmos_lvt nfin=7 l=750n
Ncfl chg_lsb chg_ref VSS VSS nmos_lvt nfin=1 l=750n $ 1 fin, 1 %: 750 nm sets the gate near 0.42 V at coarse 107, tt
Ncfs chg_fine ICHG0 chg_lsb VSS nmos_lvt nfin=1 l=21n $ drain switch, as the legs'

* charge DAC, fine segments: bits 4 to 1 as fifteen 2 % thermometer legs of two 1-fin devices
Ncl1a chg_leg1 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncl1b chg_leg1 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncw1 chg_leg1 ICHG4 chg_fine VSS nmos_lvt nfin=2 l=21n $ 2 fins: four in series drop 50 mV, top code at ss
Ncw2 chg_leg1 ICHG3 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncw3 chg_leg1 ICHG2 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncw4 chg_leg1 ICHG1 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncl2a chg_leg2 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncl2b chg_leg2 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncw5 chg_leg2 ICHG4 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncw6 chg_leg2 ICHG3 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncw7 chg_leg2 ICHG2 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncl3a chg_leg3 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncl3b chg_leg3 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncw8 chg_leg3 ICHG4 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncw9 chg_leg3 ICHG3 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncw10 chg_leg3 ICHG2 cw3_1 VSS nmos_lvt nfin=2 l=21n
Ncw11 cw3_1 ICHG1 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncl4a chg_leg4 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncl4b chg_leg4 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncw12 chg_leg4 ICHG4 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncw13 chg_leg4 ICHG3 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncl5a chg_leg5 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncl5b chg_leg5 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncw14 chg_leg5 ICHG4 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncw15 chg_leg5 ICHG3 cw5_2 VSS nmos_lvt nfin=2 l=21n
Ncw16 cw5_2 ICHG2 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncw17 cw5_2 ICHG1 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncl6a chg_leg6 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncl6b chg_leg6 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncw18 chg_leg6 ICHG4 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncw19 chg_leg6 ICHG3 cw6_2 VSS nmos_lvt nfin=2 l=21n
Ncw20 cw6_2 ICHG2 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncl7a chg_leg7 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncl7b chg_leg7 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncw21 chg_leg7 ICHG4 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncw22 chg_leg7 ICHG3 cw7_2 VSS nmos_lvt nfin=2 l=21n
Ncw23 cw7_2 ICHG2 cw7_1 VSS nmos_lvt nfin=2 l=21n
Ncw24 cw7_1 ICHG1 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncl8a chg_leg8 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncl8b chg_leg8 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncw25 chg_leg8 ICHG4 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncl9a chg_leg9 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncl9b chg_leg9 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncw26 chg_leg9 ICHG4 cw9_3 VSS nmos_lvt nfin=2 l=21n
Ncw27 cw9_3 ICHG3 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncw28 cw9_3 ICHG2 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncw29 cw9_3 ICHG1 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncl10a chg_leg10 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncl10b chg_leg10 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncw30 chg_leg10 ICHG4 cw10_3 VSS nmos_lvt nfin=2 l=21n
Ncw31 cw10_3 ICHG3 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncw32 cw10_3 ICHG2 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncl11a chg_leg11 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncl11b chg_leg11 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncw33 chg_leg11 ICHG4 cw11_3 VSS nmos_lvt nfin=2 l=21n
Ncw34 cw11_3 ICHG3 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncw35 cw11_3 ICHG2 cw11_1 VSS nmos_lvt nfin=2 l=21n
Ncw36 cw11_1 ICHG1 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncl12a chg_leg12 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncl12b chg_leg12 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncw37 chg_leg12 ICHG4 cw12_3 VSS nmos_lvt nfin=2 l=21n
Ncw38 cw12_3 ICHG3 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncl13a chg_leg13 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncl13b chg_leg13 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncw39 chg_leg13 ICHG4 cw13_3 VSS nmos_lvt nfin=2 l=21n
Ncw40 cw13_3 ICHG3 cw13_2 VSS nmos_lvt nfin=2 l=21n
Ncw41 cw13_2 ICHG2 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncw42 cw13_2 ICHG1 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncl14a chg_leg14 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncl14b chg_leg14 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncw43 chg_leg14 ICHG4 cw14_3 VSS nmos_lvt nfin=2 l=21n
Ncw44 cw14_3 ICHG3 cw14_2 VSS nmos_lvt nfin=2 l=21n
Ncw45 cw14_2 ICHG2 chg_fine VSS nmos_lvt nfin=2 l=21n
Ncl15a chg_leg15 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncl15b chg_leg15 chg_ref VSS VSS nmos_lvt nfin=1 l=750n
Ncw46 chg_leg15 ICHG4 cw15_3 VSS nmos_lvt nfin=2 l=21n
Ncw47 cw15_3 ICHG3 cw15_2 VSS nmos_lvt nfin=2 l=21n
Ncw48 cw15_2 ICHG2 cw15_1 VSS nmos_lvt nfin=2 l=21n
Ncw49 cw15_1 ICHG1 chg_fine VSS nmos_lvt nfin=2 l=21n

* charge output, a small mirror switched in its source so little charge follows a packet
* The replica under the diode copies the drop of the packet switch, so the ratio holds.
Npcr chg_top VSS VDD VDD pmos_lvt nfin=24 l=21n $ 24 fins: as the packet switch
Npc0 chg_fine chg_fine chg_top VDD pmos_lvt nfin=12 l=42n $ 96 fins in eight: VSG of 0.3 V leaves the fine legs their headroom at ss
Npc1 chg_fine chg_fine chg_top VDD pmos_lvt nfin=12 l=42n
Npc2 chg_fine chg_fine chg_top VDD pmos_lvt nfin=12 l=42n
Npc3 chg_fine chg_fine chg_top VDD pmos_lvt nfin=12 l=42n
Npc4 chg_fine chg_fine chg_top VDD pmos_lvt nfin=12 l=42n
Npc5 chg_fine chg_fine chg_top VDD pmos_lvt nfin=12 l=42n
Npc6 chg_fine chg_fine chg_top VDD pmos_lvt nfin=12 l=42n
Npc7 chg_fine chg_fine chg_top VDD pmos_lvt nfin=12 l=42n
Npo0 ramp chg_fine chg_src VDD pmos_lvt nfin=12 l=42n
Npo1 ramp chg_fine chg_src VDD pmos_lvt nfin=12 l=42n
Npo2 ramp chg_fine chg_src VDD pmos_lvt nfin=12 l=42n
Npo3 ramp chg_fine chg_src VDD pmos_lvt nfin=12 l=42n
Npo4 ramp chg_fine chg_src VDD pmos_lvt nfin=12 l=42n
Npo5 ramp chg_fine chg_src VDD pmos_lvt nfin=12 l=42n
Npo6 ramp chg_fine chg_src VDD pmos_lvt nfin=12 l=42n
Npo7 ramp chg_fine chg_src VDD pmos_lvt nfin=12 l=42n
Npsw chg_src chg_off VDD VDD pmos_lvt nfin=24 l=21n $ 24 fins: 60 mV drop at 150 uA, the gate driver is sized for this switch

* discharge DAC, coarse binary bits
Ndb0a dis_bit0 IREF dis_bit0a VSS nmos_lvt nfin=1 l=350n $ four in series: a quarter of the 4-unit device, with its offset averaged
Ndb0b dis_bit0a IREF dis_bit0b VSS nmos_lvt nfin=1 l=350n
Ndb0c dis_bit0b IREF dis_bit0c VSS nmos_lvt nfin=1 l=350n
Ndb0d dis_bit0c IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndsb0 dis_sum IDIS5 dis_bit0 VSS nmos_lvt nfin=1 l=21n $ drain switches of about a fin for 3 units, so the sink sees no series resistance
Ndb1a dis_bit1 IREF dis_bit1a VSS nmos_lvt nfin=1 l=350n $ two in series: half the 4-unit device
Ndb1b dis_bit1a IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndsb1 dis_sum IDIS6 dis_bit1 VSS nmos_lvt nfin=1 l=21n
Ndb2a dis_bit2 IREF VSS VSS nmos_lvt nfin=1 l=350n $ 4 units a device, as the reference
Ndsb2 dis_sum IDIS7 dis_bit2 VSS nmos_lvt nfin=2 l=21n
Ndb3a dis_bit3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndb3b dis_bit3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndsb3 dis_sum IDIS8 dis_bit3 VSS nmos_lvt nfin=4 l=21n
Ndb4a dis_bit4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndb4b dis_bit4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndb4c dis_bit4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndb4d dis_bit4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndsb4 dis_sum IDIS9 dis_bit4 VSS nmos_lvt nfin=6 l=21n

* discharge DAC, coarse segments: the top three bits as seven 32-unit thermometer legs
Ndg1a dis_seg1 IREF VSS VSS nmos_lvt nfin=1 l=350n $ eight 4-unit devices a leg, as the reference
Ndg1b dis_seg1 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg1c dis_seg1 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg1d dis_seg1 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg1e dis_seg1 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg1f dis_seg1 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg1g dis_seg1 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg1h dis_seg1 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndt1 dis_seg1 IDIS12 dis_sum VSS nmos_lvt nfin=24 l=21n $ 24 fins: three in series drop 35 mV at 17 uA, top code at ss
Ndt2 dis_seg1 IDIS11 dis_sum VSS nmos_lvt nfin=24 l=21n
Ndt3 dis_seg1 IDIS10 dis_sum VSS nmos_lvt nfin=24 l=21n
Ndg2a dis_seg2 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg2b dis_seg2 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg2c dis_seg2 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg2d dis_seg2 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg2e dis_seg2 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg2f dis_seg2 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg2g dis_seg2 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg2h dis_seg2 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndt4 dis_seg2 IDIS12 dis_sum VSS nmos_lvt nfin=24 l=21n
Ndt5 dis_seg2 IDIS11 dis_sum VSS nmos_lvt nfin=24 l=21n
Ndg3a dis_seg3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg3b dis_seg3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg3c dis_seg3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg3d dis_seg3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg3e dis_seg3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg3f dis_seg3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg3g dis_seg3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg3h dis_seg3 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndt6 dis_seg3 IDIS12 dis_sum VSS nmos_lvt nfin=24 l=21n
Ndt7 dis_seg3 IDIS11 dt3_1 VSS nmos_lvt nfin=24 l=21n
Ndt8 dt3_1 IDIS10 dis_sum VSS nmos_lvt nfin=24 l=21n
Ndg4a dis_seg4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg4b dis_seg4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg4c dis_seg4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg4d dis_seg4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg4e dis_seg4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg4f dis_seg4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg4g dis_seg4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg4h dis_seg4 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndt9 dis_seg4 IDIS12 dis_sum VSS nmos_lvt nfin=24 l=21n
Ndg5a dis_seg5 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg5b dis_seg5 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg5c dis_seg5 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg5d dis_seg5 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg5e dis_seg5 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg5f dis_seg5 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg5g dis_seg5 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg5h dis_seg5 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndt10 dis_seg5 IDIS12 dt5_2 VSS nmos_lvt nfin=24 l=21n
Ndt11 dt5_2 IDIS11 dis_sum VSS nmos_lvt nfin=24 l=21n
Ndt12 dt5_2 IDIS10 dis_sum VSS nmos_lvt nfin=24 l=21n
Ndg6a dis_seg6 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg6b dis_seg6 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg6c dis_seg6 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg6d dis_seg6 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg6e dis_seg6 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg6f dis_seg6 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg6g dis_seg6 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg6h dis_seg6 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndt13 dis_seg6 IDIS12 dt6_2 VSS nmos_lvt nfin=24 l=21n
Ndt14 dt6_2 IDIS11 dis_sum VSS nmos_lvt nfin=24 l=21n
Ndg7a dis_seg7 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg7b dis_seg7 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg7c dis_seg7 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg7d dis_seg7 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg7e dis_seg7 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg7f dis_seg7 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg7g dis_seg7 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndg7h dis_seg7 IREF VSS VSS nmos_lvt nfin=1 l=350n
Ndt15 dis_seg7 IDIS12 dt7_2 VSS nmos_lvt nfin=24 l=21n
Ndt16 dt7_2 IDIS11 dt7_1 VSS nmos_lvt nfin=24 l=21n
Ndt17 dt7_1 IDIS10 dis_sum VSS nmos_lvt nfin=24 l=21n

* discharge DAC, fine part: the coarse current mirrored into a 100-unit NMOS reference
Ndpa0 dis_sum dis_sum VDD VDD pmos_lvt nfin=16 l=42n $ 128 fins in eight: VSG near 0.3 V at 150 uA, for the sink headroom
Ndpa1 dis_sum dis_sum VDD VDD pmos_lvt nfin=16 l=42n
Ndpa2 dis_sum dis_sum VDD VDD pmos_lvt nfin=16 l=42n
Ndpa3 dis_sum dis_sum VDD VDD pmos_lvt nfin=16 l=42n
Ndpa4 dis_sum dis_sum VDD VDD pmos_lvt nfin=16 l=42n
Ndpa5 dis_sum dis_sum VDD VDD pmos_lvt nfin=16 l=42n
Ndpa6 dis_sum dis_sum VDD VDD pmos_lvt nfin=16 l=42n
Ndpa7 dis_sum dis_sum VDD VDD pmos_lvt nfin=16 l=42n
Ndpb0 dis_ref dis_sum VDD VDD pmos_lvt nfin=16 l=42n
Ndpb1 dis_ref dis_sum VDD VDD pmos_lvt nfin=16 l=42n
Ndpb2 dis_ref dis_sum VDD VDD pmos_lvt nfin=16 l=42n
Ndpb3 dis_ref dis_sum VDD VDD pmos_lvt nfin=16 l=42n
Ndpb4 dis_ref dis_sum VDD VDD pmos_lvt nfin=16 l=42n
Ndpb5 dis_ref dis_sum VDD VDD pmos_lvt nfin=16 l=42n
Ndpb6 dis_ref dis_sum VDD VDD pmos_lvt nfin=16 l=42n
Ndpb7 dis_ref dis_sum VDD VDD pmos_lvt nfin=16 l=42n
Ndfr0 dis_ref dis_ref VSS VSS nmos_lvt nfin=10 l=750n $ 100 fins in ten: one fin is 1 % of the coarse current
Ndfr1 dis_ref dis_ref VSS VSS nmos_lvt nfin=10 l=750n
Ndfr2 dis_ref dis_ref VSS VSS nmos_lvt nfin=10 l=750n
Ndfr3 dis_ref dis_ref VSS VSS nmos_lvt nfin=10 l=750n
Ndfr4 dis_ref dis_ref VSS VSS nmos_lvt nfin=10 l=750n
Ndfr5 dis_ref dis_ref VSS VSS nmos_lvt nfin=10 l=750n
Ndfr6 dis_ref dis_ref VSS VSS nmos_lvt nfin=10 l=750n
Ndfr7 dis_ref dis_ref VSS VSS nmos_lvt nfin=10 l=750n
Ndfr8 dis_ref dis_ref VSS VSS nmos_lvt nfin=10 l=750n
Ndfr9 dis_ref dis_ref VSS VSS nmos_lvt nfin=10 l=750n
Ndfb0 dis_fine dis_ref VSS VSS nmos_lvt nfin=7 l=750n $ 84 fins in twelve: fine code 16 gives the coarse current
Ndfb1 dis_fine dis_ref VSS VSS nmos_lvt nfin=7 l=750n
Ndfb2 dis_fine dis_ref VSS VSS nmos_lvt nfin=7 l=750n
Ndfb3 dis_fine dis_ref VSS VSS nmos_lvt nfin=7 l=750n
Ndfb4 dis_fine dis_ref VSS VSS nmos_lvt nfin=7 l=750n
Ndfb5 dis_fine dis_ref VSS VSS nmos_lvt nfin=7 l=750n
Ndfb6 dis_fine dis_ref VSS VSS nmos_lvt nfin=7 l=750n
Ndfb7 dis_fine dis_ref VSS VSS nmos_lvt nfin=7 l=750n
Ndfb8 dis_fine dis_ref VSS VSS nmos_lvt nfin=7 l=750n
Ndfb9 dis_fine dis_ref VSS VSS nmos_lvt nfin=7 l=750n
Ndfb10 dis_fine dis_ref VSS VSS nmos_lvt nfin=7 l=750n
Ndfb11 dis_fine dis_ref VSS VSS nmos_lvt nfin=7 l=750n
Ndfl dis_lsb dis_ref VSS VSS nmos_lvt nfin=1 l=750n $ 1 fin, 1 %: 750 nm sets the gate near 0.42 V at coarse 107, tt
Ndfs dis_fine IDIS0 dis_lsb VSS nmos_lvt nfin=1 l=21n $ drain switch, as the legs'

* discharge DAC, fine segments: bits 4 to 1 as fifteen 2 % thermometer legs of two 1-fin devices
Ndl1a dis_leg1 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndl1b dis_leg1 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndw1 dis_leg1 IDIS4 dis_fine VSS nmos_lvt nfin=2 l=21n $ 2 fins: four in series drop 50 mV, top code at ss
Ndw2 dis_leg1 IDIS3 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndw3 dis_leg1 IDIS2 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndw4 dis_leg1 IDIS1 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndl2a dis_leg2 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndl2b dis_leg2 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndw5 dis_leg2 IDIS4 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndw6 dis_leg2 IDIS3 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndw7 dis_leg2 IDIS2 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndl3a dis_leg3 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndl3b dis_leg3 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndw8 dis_leg3 IDIS4 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndw9 dis_leg3 IDIS3 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndw10 dis_leg3 IDIS2 dw3_1 VSS nmos_lvt nfin=2 l=21n
Ndw11 dw3_1 IDIS1 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndl4a dis_leg4 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndl4b dis_leg4 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndw12 dis_leg4 IDIS4 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndw13 dis_leg4 IDIS3 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndl5a dis_leg5 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndl5b dis_leg5 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndw14 dis_leg5 IDIS4 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndw15 dis_leg5 IDIS3 dw5_2 VSS nmos_lvt nfin=2 l=21n
Ndw16 dw5_2 IDIS2 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndw17 dw5_2 IDIS1 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndl6a dis_leg6 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndl6b dis_leg6 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndw18 dis_leg6 IDIS4 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndw19 dis_leg6 IDIS3 dw6_2 VSS nmos_lvt nfin=2 l=21n
Ndw20 dw6_2 IDIS2 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndl7a dis_leg7 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndl7b dis_leg7 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndw21 dis_leg7 IDIS4 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndw22 dis_leg7 IDIS3 dw7_2 VSS nmos_lvt nfin=2 l=21n
Ndw23 dw7_2 IDIS2 dw7_1 VSS nmos_lvt nfin=2 l=21n
Ndw24 dw7_1 IDIS1 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndl8a dis_leg8 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndl8b dis_leg8 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndw25 dis_leg8 IDIS4 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndl9a dis_leg9 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndl9b dis_leg9 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndw26 dis_leg9 IDIS4 dw9_3 VSS nmos_lvt nfin=2 l=21n
Ndw27 dw9_3 IDIS3 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndw28 dw9_3 IDIS2 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndw29 dw9_3 IDIS1 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndl10a dis_leg10 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndl10b dis_leg10 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndw30 dis_leg10 IDIS4 dw10_3 VSS nmos_lvt nfin=2 l=21n
Ndw31 dw10_3 IDIS3 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndw32 dw10_3 IDIS2 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndl11a dis_leg11 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndl11b dis_leg11 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndw33 dis_leg11 IDIS4 dw11_3 VSS nmos_lvt nfin=2 l=21n
Ndw34 dw11_3 IDIS3 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndw35 dw11_3 IDIS2 dw11_1 VSS nmos_lvt nfin=2 l=21n
Ndw36 dw11_1 IDIS1 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndl12a dis_leg12 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndl12b dis_leg12 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndw37 dis_leg12 IDIS4 dw12_3 VSS nmos_lvt nfin=2 l=21n
Ndw38 dw12_3 IDIS3 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndl13a dis_leg13 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndl13b dis_leg13 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndw39 dis_leg13 IDIS4 dw13_3 VSS nmos_lvt nfin=2 l=21n
Ndw40 dw13_3 IDIS3 dw13_2 VSS nmos_lvt nfin=2 l=21n
Ndw41 dw13_2 IDIS2 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndw42 dw13_2 IDIS1 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndl14a dis_leg14 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndl14b dis_leg14 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndw43 dis_leg14 IDIS4 dw14_3 VSS nmos_lvt nfin=2 l=21n
Ndw44 dw14_3 IDIS3 dw14_2 VSS nmos_lvt nfin=2 l=21n
Ndw45 dw14_2 IDIS2 dis_fine VSS nmos_lvt nfin=2 l=21n
Ndl15a dis_leg15 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndl15b dis_leg15 dis_ref VSS VSS nmos_lvt nfin=1 l=750n
Ndw46 dis_leg15 IDIS4 dw15_3 VSS nmos_lvt nfin=2 l=21n
Ndw47 dw15_3 IDIS3 dw15_2 VSS nmos_lvt nfin=2 l=21n
Ndw48 dw15_2 IDIS2 dw15_1 VSS nmos_lvt nfin=2 l=21n
Ndw49 dw15_1 IDIS1 dis_fine VSS nmos_lvt nfin=2 l=21n

* discharge output: the fine sum turned round by a PMOS mirror, then an NMOS mirror switched in its source
Ndp0 dis_fine dis_fine VDD VDD pmos_lvt nfin=8 l=42n $ 64 fins in eight: the turn-round has VDD less one NMOS gate to work in
Ndp1 dis_fine dis_fine VDD VDD pmos_lvt nfin=8 l=42n
Ndp2 dis_fine dis_fine VDD VDD pmos_lvt nfin=8 l=42n
Ndp3 dis_fine dis_fine VDD VDD pmos_lvt nfin=8 l=42n
Ndp4 dis_fine dis_fine VDD VDD pmos_lvt nfin=8 l=42n
Ndp5 dis_fine dis_fine VDD VDD pmos_lvt nfin=8 l=42n
Ndp6 dis_fine dis_fine VDD VDD pmos_lvt nfin=8 l=42n
Ndp7 dis_fine dis_fine VDD VDD pmos_lvt nfin=8 l=42n
Ndq0 dis_bias dis_fine VDD VDD pmos_lvt nfin=8 l=42n
Ndq1 dis_bias dis_fine VDD VDD pmos_lvt nfin=8 l=42n
Ndq2 dis_bias dis_fine VDD VDD pmos_lvt nfin=8 l=42n
Ndq3 dis_bias dis_fine VDD VDD pmos_lvt nfin=8 l=42n
Ndq4 dis_bias dis_fine VDD VDD pmos_lvt nfin=8 l=42n
Ndq5 dis_bias dis_fine VDD VDD pmos_lvt nfin=8 l=42n
Ndq6 dis_bias dis_fine VDD VDD pmos_lvt nfin=8 l=42n
Ndq7 dis_bias dis_fine VDD VDD pmos_lvt nfin=8 l=42n
Ndd0 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=8 l=42n $ 64 fins in eight: 0.2 V of headroom over the lower trip at ss
Ndd1 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=8 l=42n
Ndd2 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=8 l=42n
Ndd3 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=8 l=42n
Ndd4 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=8 l=42n
Ndd5 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=8 l=42n
Ndd6 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=8 l=42n
Ndd7 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=8 l=42n
Nddr dis_bot VDD VSS VSS nmos_lvt nfin=24 l=21n $ 24 fins: as the packet switch
Nout0 ramp dis_bias dis_src VSS nmos_lvt nfin=8 l=42n
Nout1 ramp dis_bias dis_src VSS nmos_lvt nfin=8 l=42n
Nout2 ramp dis_bias dis_src VSS nmos_lvt nfin=8 l=42n
Nout3 ramp dis_bias dis_src VSS nmos_lvt nfin=8 l=42n
Nout4 ramp dis_bias dis_src VSS nmos_lvt nfin=8 l=42n
Nout5 ramp dis_bias dis_src VSS nmos_lvt nfin=8 l=42n
Nout6 ramp dis_bias dis_src VSS nmos_lvt nfin=8 l=42n
Nout7 ramp dis_bias dis_src VSS nmos_lvt nfin=8 l=42n
Nnsw dis_src dis_on VSS VSS nmos_lvt nfin=24 l=21n $ 24 fins: 60 mV drop at 150 uA, the gate driver is sized for this switch

* over-charging Schmitt trigger
Xst ramp stx trig VDD VSS fdcc_trigger

* over-charge to the rail until the phase has turned
Xpull trig fbd_n pull_up VDD VSS fdcc_nand2 nf=10 $ 10 fins: 15 ps into the 96-fin gate
Xdrop trig fb_n drop VDD VSS fdcc_nor2 nf=10
Npoc ramp pull_up VDD VDD pmos_lvt nfin=96 l=21n $ 96 fins: within 1 % of VDD 92 ps after the trip at ss
Nnoc ramp drop VSS VSS nmos_lvt nfin=72 l=21n $ 72 fins: within 1 % of VSS 86 ps after the trip at ss

* packet timing: charge while CK is low, discharge while CK is high one cycle after FB rose
Xchg CK FB clear chg_on VDD VSS fdcc_nor3 nf=2
Xchgi chg_on chg_off VDD VSS fdcc_inv nf=4 $ 4 fins: 24-fin switch gate in 8 ps
Xdis CK FB fbd dis_onb VDD VSS fdcc_nand3 nf=2
Xdisi dis_onb dis_on VDD VSS fdcc_inv nf=4 $ 4 fins: 24-fin switch gate in 8 ps

* reset, released on a CK rising edge
Xsync RST CK RST clear_z VDD VSS fdcc_dffs
Xclear clear_z clear VDD VSS fdcc_inv nf=2
Xclearn clear clear_n VDD VSS fdcc_inv nf=2
Nclr ramp clear VSS VSS nmos_lvt nfin=4 l=21n $ 4 fins: nothing else drives C1 in reset

* resynchroniser and its one-cycle delay
* The delayed copy is set in reset, which keeps the over-charge off while C1 is cleared.
Xfbff trig CK clear_n fb_z VDD VSS fdcc_dffr
Xfb fb_z FB VDD VSS fdcc_inv nf=4 $ 4 fins: drives the TDC input and the gating
Xfbn FB fb_n VDD VSS fdcc_inv
Xfbdff FB CK clear fbd_z VDD VSS fdcc_dffs
Xfbd fbd_z fbd VDD VSS fdcc_inv nf=2
Xfbdn fbd fbd_n VDD VSS fdcc_inv

* step counter clock gate, enable and reset latched while CK is low
* The counter leaves reset in a low half, so it never counts the cycle that releases it.
Xckn CK ck_n VDD VSS fdcc_inv nf=2
Npen1 en_a CNT_EN VDD VDD pmos_lvt nfin=1 l=21n
Npen2 en_a clear_n VDD VDD pmos_lvt nfin=1 l=21n
Npen3 count_off CK en_a VDD pmos_lvt nfin=1 l=21n
Nnen3 count_off ck_n en_b VSS nmos_lvt nfin=1 l=21n
Nnen2 en_b CNT_EN en_c VSS nmos_lvt nfin=1 l=21n
Nnen1 en_c clear_n VSS VSS nmos_lvt nfin=1 l=21n
Xckc ck_n count_off ckc VDD VSS fdcc_nor2 nf=2 $ 2 fins: clocks five flip-flops
* a counter that is off sits in reset, so none of its dynamic nodes floats
Xrun count_off run VDD VSS fdcc_inv

* phase turned, seen one cycle late from FB and its delayed copy
Xturn FB fbd fb_n fbd_n turn VDD VSS fdcc_aoi22
Xsame turn same VDD VSS fdcc_inv

* saturating counter, loaded with 1 on a turn
Xc0 next0 ckc run z0 VDD VSS fdcc_dffr
Xc1 next1 ckc run z1 VDD VSS fdcc_dffr
Xc2 next2 ckc run z2 VDD VSS fdcc_dffr
Xc3 next3 ckc run z3 VDD VSS fdcc_dffr
Xq0 z0 q0 VDD VSS fdcc_inv
Xq1 z1 q1 VDD VSS fdcc_inv
Xq2 z2 q2 VDD VSS fdcc_inv
Xq3 z3 q3 VDD VSS fdcc_inv
Xq0n q0 q0n VDD VSS fdcc_inv nf=2
Xq1n q1 q1n VDD VSS fdcc_inv nf=2
Xq2n q2 q2n VDD VSS fdcc_inv nf=2
Xq3n q3 q3n VDD VSS fdcc_inv nf=2

* next state
Xa01 q0 q1 a01_n VDD VSS fdcc_nand2
Xa01i a01_n a01 VDD VSS fdcc_inv
Xa012 a01_n q2n a012 VDD VSS fdcc_nor2
Xa012i a012 a012_n VDD VSS fdcc_inv
Xsat a012 q3 sat_n VDD VSS fdcc_nand2
Xx1 q0 q1n q0n q1 x1 VDD VSS fdcc_aoi22
Xx2 q2 a01_n q2n a01 x2 VDD VSS fdcc_aoi22
Xn0 same q0 sat_n next0 VDD VSS fdcc_nand3
Xn1 x1 sat_n turn next1 VDD VSS fdcc_aoi21
Xn2 x2 sat_n turn next2 VDD VSS fdcc_aoi21
Xn3 q3n a012_n turn next3 VDD VSS fdcc_aoi21

* count latches, open in the CK low half after a phase ends
Xgi run FB fbd_n load_i_n VDD VSS fdcc_nand3
Xeni load_i_n CK en_i VDD VSS fdcc_nor2
Xenin en_i en_i_n VDD VSS fdcc_inv
Xgk run fb_n fbd load_k_n VDD VSS fdcc_nand3
Xenk load_k_n CK en_k VDD VSS fdcc_nor2
Xenkn en_k en_k_n VDD VSS fdcc_inv
Xhi0 q0n en_i en_i_n clear_n I_COUNT0 VDD VSS fdcc_hold
Xhi1 q1n en_i en_i_n clear_n I_COUNT1 VDD VSS fdcc_hold
Xhi2 q2n en_i en_i_n clear_n I_COUNT2 VDD VSS fdcc_hold
Xhi3 q3n en_i en_i_n clear_n I_COUNT3 VDD VSS fdcc_hold
Xhk0 q0n en_k en_k_n clear_n K_COUNT0 VDD VSS fdcc_hold
Xhk1 q1n en_k en_k_n clear_n K_COUNT1 VDD VSS fdcc_hold
Xhk2 q2n en_k en_k_n clear_n K_COUNT2 VDD VSS fdcc_hold
Xhk3 q3n en_k en_k_n clear_n K_COUNT3 VDD VSS fdcc_hold

* wire loads
Cw_ramp ramp VSS {cw}
Cw_chg_off chg_off VSS {cw}
Cw_chg_bit0 chg_bit0 VSS {cw}
Cw_chg_bit0a chg_bit0a VSS {cw}
Cw_chg_bit0b chg_bit0b VSS {cw}
Cw_chg_bit0c chg_bit0c VSS {cw}
Cw_chg_sum chg_sum VSS {cw}
Cw_chg_bit1 chg_bit1 VSS {cw}
Cw_chg_bit1a chg_bit1a VSS {cw}
Cw_chg_bit2 chg_bit2 VSS {cw}
Cw_chg_bit3 chg_bit3 VSS {cw}
Cw_chg_bit4 chg_bit4 VSS {cw}
Cw_chg_seg1 chg_seg1 VSS {cw}
Cw_chg_seg2 chg_seg2 VSS {cw}
Cw_chg_seg3 chg_seg3 VSS {cw}
Cw_ct3_1 ct3_1 VSS {cw}
Cw_chg_seg4 chg_seg4 VSS {cw}
Cw_chg_seg5 chg_seg5 VSS {cw}
Cw_ct5_2 ct5_2 VSS {cw}
Cw_chg_seg6 chg_seg6 VSS {cw}
Cw_ct6_2 ct6_2 VSS {cw}
Cw_chg_seg7 chg_seg7 VSS {cw}
Cw_ct7_2 ct7_2 VSS {cw}
Cw_ct7_1 ct7_1 VSS {cw}
Cw_chg_ref chg_ref VSS {cw}
Cw_chg_fine chg_fine VSS {cw}
Cw_chg_lsb chg_lsb VSS {cw}
Cw_chg_leg1 chg_leg1 VSS {cw}
Cw_chg_leg2 chg_leg2 VSS {cw}
Cw_chg_leg3 chg_leg3 VSS {cw}
Cw_cw3_1 cw3_1 VSS {cw}
Cw_chg_leg4 chg_leg4 VSS {cw}
Cw_chg_leg5 chg_leg5 VSS {cw}
Cw_cw5_2 cw5_2 VSS {cw}
Cw_chg_leg6 chg_leg6 VSS {cw}
Cw_cw6_2 cw6_2 VSS {cw}
Cw_chg_leg7 chg_leg7 VSS {cw}
Cw_cw7_2 cw7_2 VSS {cw}
Cw_cw7_1 cw7_1 VSS {cw}
Cw_chg_leg8 chg_leg8 VSS {cw}
Cw_chg_leg9 chg_leg9 VSS {cw}
Cw_cw9_3 cw9_3 VSS {cw}
Cw_chg_leg10 chg_leg10 VSS {cw}
Cw_cw10_3 cw10_3 VSS {cw}
Cw_chg_leg11 chg_leg11 VSS {cw}
Cw_cw11_3 cw11_3 VSS {cw}
Cw_cw11_1 cw11_1 VSS {cw}
Cw_chg_leg12 chg_leg12 VSS {cw}
Cw_cw12_3 cw12_3 VSS {cw}
Cw_chg_leg13 chg_leg13 VSS {cw}
Cw_cw13_3 cw13_3 VSS {cw}
Cw_cw13_2 cw13_2 VSS {cw}
Cw_chg_leg14 chg_leg14 VSS {cw}
Cw_cw14_3 cw14_3 VSS {cw}
Cw_cw14_2 cw14_2 VSS {cw}
Cw_chg_leg15 chg_leg15 VSS {cw}
Cw_cw15_3 cw15_3 VSS {cw}
Cw_cw15_2 cw15_2 VSS {cw}
Cw_cw15_1 cw15_1 VSS {cw}
Cw_dis_bit0 dis_bit0 VSS {cw}
Cw_dis_bit0a dis_bit0a VSS {cw}
Cw_dis_bit0b dis_bit0b VSS {cw}
Cw_dis_bit0c dis_bit0c VSS {cw}
Cw_dis_sum dis_sum VSS {cw}
Cw_dis_bit1 dis_bit1 VSS {cw}
Cw_dis_bit1a dis_bit1a VSS {cw}
Cw_dis_bit2 dis_bit2 VSS {cw}
Cw_dis_bit3 dis_bit3 VSS {cw}
Cw_dis_bit4 dis_bit4 VSS {cw}
Cw_dis_seg1 dis_seg1 VSS {cw}
Cw_dis_seg2 dis_seg2 VSS {cw}
Cw_dis_seg3 dis_seg3 VSS {cw}
Cw_dt3_1 dt3_1 VSS {cw}
Cw_dis_seg4 dis_seg4 VSS {cw}
Cw_dis_seg5 dis_seg5 VSS {cw}
Cw_dt5_2 dt5_2 VSS {cw}
Cw_dis_seg6 dis_seg6 VSS {cw}
Cw_dt6_2 dt6_2 VSS {cw}
Cw_dis_seg7 dis_seg7 VSS {cw}
Cw_dt7_2 dt7_2 VSS {cw}
Cw_dt7_1 dt7_1 VSS {cw}
Cw_dis_ref dis_ref VSS {cw}
Cw_dis_fine dis_fine VSS {cw}
Cw_dis_lsb dis_lsb VSS {cw}
Cw_dis_leg1 dis_leg1 VSS {cw}
Cw_dis_leg2 dis_leg2 VSS {cw}
Cw_dis_leg3 dis_leg3 VSS {cw}
Cw_dw3_1 dw3_1 VSS {cw}
Cw_dis_leg4 dis_leg4 VSS {cw}
Cw_dis_leg5 dis_leg5 VSS {cw}
Cw_dw5_2 dw5_2 VSS {cw}
Cw_dis_leg6 dis_leg6 VSS {cw}
Cw_dw6_2 dw6_2 VSS {cw}
Cw_dis_leg7 dis_leg7 VSS {cw}
Cw_dw7_2 dw7_2 VSS {cw}
Cw_dw7_1 dw7_1 VSS {cw}
Cw_dis_leg8 dis_leg8 VSS {cw}
Cw_dis_leg9 dis_leg9 VSS {cw}
Cw_dw9_3 dw9_3 VSS {cw}
Cw_dis_leg10 dis_leg10 VSS {cw}
Cw_dw10_3 dw10_3 VSS {cw}
Cw_dis_leg11 dis_leg11 VSS {cw}
Cw_dw11_3 dw11_3 VSS {cw}
Cw_dw11_1 dw11_1 VSS {cw}
Cw_dis_leg12 dis_leg12 VSS {cw}
Cw_dw12_3 dw12_3 VSS {cw}
Cw_dis_leg13 dis_leg13 VSS {cw}
Cw_dw13_3 dw13_3 VSS {cw}
Cw_dw13_2 dw13_2 VSS {cw}
Cw_dis_leg14 dis_leg14 VSS {cw}
Cw_dw14_3 dw14_3 VSS {cw}
Cw_dw14_2 dw14_2 VSS {cw}
Cw_dis_leg15 dis_leg15 VSS {cw}
Cw_dw15_3 dw15_3 VSS {cw}
Cw_dw15_2 dw15_2 VSS {cw}
Cw_dw15_1 dw15_1 VSS {cw}
Cw_chg_top chg_top VSS {cw}
Cw_chg_src chg_src VSS {cw}
Cw_dis_bias dis_bias VSS {cw}
Cw_dis_bot dis_bot VSS {cw}
Cw_dis_src dis_src VSS {cw}
Cw_dis_on dis_on VSS {cw}
Cw_stx stx VSS {cw}
Cw_trig trig VSS {cw}
Cw_fbd_n fbd_n VSS {cw}
Cw_pull_up pull_up VSS {cw}
Cw_fb_n fb_n VSS {cw}
Cw_drop drop VSS {cw}
Cw_clear clear VSS {cw}
Cw_chg_on chg_on VSS {cw}
Cw_fbd fbd VSS {cw}
Cw_dis_onb dis_onb VSS {cw}
Cw_clear_z clear_z VSS {cw}
Cw_clear_n clear_n VSS {cw}
Cw_fb_z fb_z VSS {cw}
Cw_fbd_z fbd_z VSS {cw}
Cw_ck_n ck_n VSS {cw}
Cw_en_a en_a VSS {cw}
Cw_count_off count_off VSS {cw}
Cw_en_b en_b VSS {cw}
Cw_en_c en_c VSS {cw}
Cw_ckc ckc VSS {cw}
Cw_run run VSS {cw}
Cw_turn turn VSS {cw}
Cw_same same VSS {cw}
Cw_next0 next0 VSS {cw}
Cw_z0 z0 VSS {cw}
Cw_next1 next1 VSS {cw}
Cw_z1 z1 VSS {cw}
Cw_next2 next2 VSS {cw}
Cw_z2 z2 VSS {cw}
Cw_next3 next3 VSS {cw}
Cw_z3 z3 VSS {cw}
Cw_q0 q0 VSS {cw}
Cw_q1 q1 VSS {cw}
Cw_q2 q2 VSS {cw}
Cw_q3 q3 VSS {cw}
Cw_q0n q0n VSS {cw}
Cw_q1n q1n VSS {cw}
Cw_q2n q2n VSS {cw}
Cw_q3n q3n VSS {cw}
Cw_a01_n a01_n VSS {cw}
Cw_a01 a01 VSS {cw}
Cw_a012 a012 VSS {cw}
Cw_a012_n a012_n VSS {cw}
Cw_sat_n sat_n VSS {cw}
Cw_x1 x1 VSS {cw}
Cw_x2 x2 VSS {cw}
Cw_load_i_n load_i_n VSS {cw}
Cw_en_i en_i VSS {cw}
Cw_en_i_n en_i_n VSS {cw}
Cw_load_k_n load_k_n VSS {cw}
Cw_en_k en_k VSS {cw}
Cw_en_k_n en_k_n VSS {cw}
.ends fdcc
