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

* Y = not ((A or B) and C), sized for the over-charge pull-down
.subckt fdcc_oai21 A B C Y VDD VSS
Npa m A VDD VDD pmos_lvt nfin=10 l=21n $ 10 fins: two in series, as the NOR2 it replaced
Npb Y B m VDD pmos_lvt nfin=10 l=21n
Npc Y C VDD VDD pmos_lvt nfin=2 l=21n $ 2 fins: reset only
Nna n A VSS VSS nmos_lvt nfin=20 l=21n $ 20 fins: two in series let go of C1 as fast as one of 10
Nnb n B VSS VSS nmos_lvt nfin=20 l=21n
Nnc Y C n VSS nmos_lvt nfin=20 l=21n
Cw_m m VSS {cw}
Cw_n n VSS {cw}
.ends fdcc_oai21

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

* reference string: IREF into 116 units of 130 ohm, tap n at n x IREF x 130 ohm (tap 100 at 0.13 V)
* The bottom 84 units are drawn as twelve segments of seven.
Cref IREF VSS {20f*cscale} $ 20 fF: filters the bias line, 0.3 ns behind the string
Rstr7 str7 VSS {910*rscale} $ 7 units of 130 ohm, as every segment
Rstr14 str14 str7 {910*rscale}
Rstr21 str21 str14 {910*rscale}
Rstr28 str28 str21 {910*rscale}
Rstr35 str35 str28 {910*rscale}
Rstr42 str42 str35 {910*rscale}
Rstr49 str49 str42 {910*rscale}
Rstr56 str56 str49 {910*rscale}
Rstr63 str63 str56 {910*rscale}
Rstr70 str70 str63 {910*rscale}
Rstr77 str77 str70 {910*rscale}
Rstr84 str84 str77 {910*rscale}
Rstr85 str85 str84 {130*rscale}
Rstr86 str86 str85 {130*rscale}
Rstr87 str87 str86 {130*rscale}
Rstr88 str88 str87 {130*rscale}
Rstr89 str89 str88 {130*rscale}
Rstr90 str90 str89 {130*rscale}
Rstr91 str91 str90 {130*rscale}
Rstr92 str92 str91 {130*rscale}
Rstr93 str93 str92 {130*rscale}
Rstr94 str94 str93 {130*rscale}
Rstr95 str95 str94 {130*rscale}
Rstr96 str96 str95 {130*rscale}
Rstr97 str97 str96 {130*rscale}
Rstr98 str98 str97 {130*rscale}
Rstr99 str99 str98 {130*rscale}
Rstr100 str100 str99 {130*rscale}
Rstr101 str101 str100 {130*rscale}
Rstr102 str102 str101 {130*rscale}
Rstr103 str103 str102 {130*rscale}
Rstr104 str104 str103 {130*rscale}
Rstr105 str105 str104 {130*rscale}
Rstr106 str106 str105 {130*rscale}
Rstr107 str107 str106 {130*rscale}
Rstr108 str108 str107 {130*rscale}
Rstr109 str109 str108 {130*rscale}
Rstr110 str110 str109 {130*rscale}
Rstr111 str111 str110 {130*rscale}
Rstr112 str112 str111 {130*rscale}
Rstr113 str113 str112 {130*rscale}
Rstr114 str114 str113 {130*rscale}
Rstr115 str115 str114 {130*rscale}
Rstr116 IREF str115 {130*rscale} $ one unit above the top tap keeps the mux off the pin

* amplifier bias, about 2 uA
Nbias ota_bias ota_bias VDD VDD pmos_lvt nfin=2 l=84n $ 84 nm: VSG near 0.3 V, so the resistor sets the current
Rbias ota_bias VSS {200e3*rscale}

* charge DAC, fine code as a tap of the string
Ncip0 chg_fn0 ICHG0 VDD VDD pmos_lvt nfin=1 l=21n $ 1 fin: drives static mux gates
Ncin0 chg_fn0 ICHG0 VSS VSS nmos_lvt nfin=1 l=21n
Ncip1 chg_fn1 ICHG1 VDD VDD pmos_lvt nfin=1 l=21n
Ncin1 chg_fn1 ICHG1 VSS VSS nmos_lvt nfin=1 l=21n
Ncip2 chg_fn2 ICHG2 VDD VDD pmos_lvt nfin=1 l=21n
Ncin2 chg_fn2 ICHG2 VSS VSS nmos_lvt nfin=1 l=21n
Ncip3 chg_fn3 ICHG3 VDD VDD pmos_lvt nfin=1 l=21n
Ncin3 chg_fn3 ICHG3 VSS VSS nmos_lvt nfin=1 l=21n
Ncip4 chg_fn4 ICHG4 VDD VDD pmos_lvt nfin=1 l=21n
Ncin4 chg_fn4 ICHG4 VSS VSS nmos_lvt nfin=1 l=21n
Ncx0_0 chg_m0_0 chg_fn0 str84 VSS nmos_lvt nfin=2 l=21n $ 2 fins: the tap settles in 0.4 ns into the amplifier gates, no current flows
Ncx0_1 chg_m0_0 ICHG0 str85 VSS nmos_lvt nfin=2 l=21n
Ncx0_2 chg_m0_1 chg_fn0 str86 VSS nmos_lvt nfin=2 l=21n
Ncx0_3 chg_m0_1 ICHG0 str87 VSS nmos_lvt nfin=2 l=21n
Ncx0_4 chg_m0_2 chg_fn0 str88 VSS nmos_lvt nfin=2 l=21n
Ncx0_5 chg_m0_2 ICHG0 str89 VSS nmos_lvt nfin=2 l=21n
Ncx0_6 chg_m0_3 chg_fn0 str90 VSS nmos_lvt nfin=2 l=21n
Ncx0_7 chg_m0_3 ICHG0 str91 VSS nmos_lvt nfin=2 l=21n
Ncx0_8 chg_m0_4 chg_fn0 str92 VSS nmos_lvt nfin=2 l=21n
Ncx0_9 chg_m0_4 ICHG0 str93 VSS nmos_lvt nfin=2 l=21n
Ncx0_10 chg_m0_5 chg_fn0 str94 VSS nmos_lvt nfin=2 l=21n
Ncx0_11 chg_m0_5 ICHG0 str95 VSS nmos_lvt nfin=2 l=21n
Ncx0_12 chg_m0_6 chg_fn0 str96 VSS nmos_lvt nfin=2 l=21n
Ncx0_13 chg_m0_6 ICHG0 str97 VSS nmos_lvt nfin=2 l=21n
Ncx0_14 chg_m0_7 chg_fn0 str98 VSS nmos_lvt nfin=2 l=21n
Ncx0_15 chg_m0_7 ICHG0 str99 VSS nmos_lvt nfin=2 l=21n
Ncx0_16 chg_m0_8 chg_fn0 str100 VSS nmos_lvt nfin=2 l=21n
Ncx0_17 chg_m0_8 ICHG0 str101 VSS nmos_lvt nfin=2 l=21n
Ncx0_18 chg_m0_9 chg_fn0 str102 VSS nmos_lvt nfin=2 l=21n
Ncx0_19 chg_m0_9 ICHG0 str103 VSS nmos_lvt nfin=2 l=21n
Ncx0_20 chg_m0_10 chg_fn0 str104 VSS nmos_lvt nfin=2 l=21n
Ncx0_21 chg_m0_10 ICHG0 str105 VSS nmos_lvt nfin=2 l=21n
Ncx0_22 chg_m0_11 chg_fn0 str106 VSS nmos_lvt nfin=2 l=21n
Ncx0_23 chg_m0_11 ICHG0 str107 VSS nmos_lvt nfin=2 l=21n
Ncx0_24 chg_m0_12 chg_fn0 str108 VSS nmos_lvt nfin=2 l=21n
Ncx0_25 chg_m0_12 ICHG0 str109 VSS nmos_lvt nfin=2 l=21n
Ncx0_26 chg_m0_13 chg_fn0 str110 VSS nmos_lvt nfin=2 l=21n
Ncx0_27 chg_m0_13 ICHG0 str111 VSS nmos_lvt nfin=2 l=21n
Ncx0_28 chg_m0_14 chg_fn0 str112 VSS nmos_lvt nfin=2 l=21n
Ncx0_29 chg_m0_14 ICHG0 str113 VSS nmos_lvt nfin=2 l=21n
Ncx0_30 chg_m0_15 chg_fn0 str114 VSS nmos_lvt nfin=2 l=21n
Ncx0_31 chg_m0_15 ICHG0 str115 VSS nmos_lvt nfin=2 l=21n
Ncx1_0 chg_m1_0 chg_fn1 chg_m0_0 VSS nmos_lvt nfin=2 l=21n
Ncx1_1 chg_m1_0 ICHG1 chg_m0_1 VSS nmos_lvt nfin=2 l=21n
Ncx1_2 chg_m1_1 chg_fn1 chg_m0_2 VSS nmos_lvt nfin=2 l=21n
Ncx1_3 chg_m1_1 ICHG1 chg_m0_3 VSS nmos_lvt nfin=2 l=21n
Ncx1_4 chg_m1_2 chg_fn1 chg_m0_4 VSS nmos_lvt nfin=2 l=21n
Ncx1_5 chg_m1_2 ICHG1 chg_m0_5 VSS nmos_lvt nfin=2 l=21n
Ncx1_6 chg_m1_3 chg_fn1 chg_m0_6 VSS nmos_lvt nfin=2 l=21n
Ncx1_7 chg_m1_3 ICHG1 chg_m0_7 VSS nmos_lvt nfin=2 l=21n
Ncx1_8 chg_m1_4 chg_fn1 chg_m0_8 VSS nmos_lvt nfin=2 l=21n
Ncx1_9 chg_m1_4 ICHG1 chg_m0_9 VSS nmos_lvt nfin=2 l=21n
Ncx1_10 chg_m1_5 chg_fn1 chg_m0_10 VSS nmos_lvt nfin=2 l=21n
Ncx1_11 chg_m1_5 ICHG1 chg_m0_11 VSS nmos_lvt nfin=2 l=21n
Ncx1_12 chg_m1_6 chg_fn1 chg_m0_12 VSS nmos_lvt nfin=2 l=21n
Ncx1_13 chg_m1_6 ICHG1 chg_m0_13 VSS nmos_lvt nfin=2 l=21n
Ncx1_14 chg_m1_7 chg_fn1 chg_m0_14 VSS nmos_lvt nfin=2 l=21n
Ncx1_15 chg_m1_7 ICHG1 chg_m0_15 VSS nmos_lvt nfin=2 l=21n
Ncx2_0 chg_m2_0 chg_fn2 chg_m1_0 VSS nmos_lvt nfin=2 l=21n
Ncx2_1 chg_m2_0 ICHG2 chg_m1_1 VSS nmos_lvt nfin=2 l=21n
Ncx2_2 chg_m2_1 chg_fn2 chg_m1_2 VSS nmos_lvt nfin=2 l=21n
Ncx2_3 chg_m2_1 ICHG2 chg_m1_3 VSS nmos_lvt nfin=2 l=21n
Ncx2_4 chg_m2_2 chg_fn2 chg_m1_4 VSS nmos_lvt nfin=2 l=21n
Ncx2_5 chg_m2_2 ICHG2 chg_m1_5 VSS nmos_lvt nfin=2 l=21n
Ncx2_6 chg_m2_3 chg_fn2 chg_m1_6 VSS nmos_lvt nfin=2 l=21n
Ncx2_7 chg_m2_3 ICHG2 chg_m1_7 VSS nmos_lvt nfin=2 l=21n
Ncx3_0 chg_m3_0 chg_fn3 chg_m2_0 VSS nmos_lvt nfin=2 l=21n
Ncx3_1 chg_m3_0 ICHG3 chg_m2_1 VSS nmos_lvt nfin=2 l=21n
Ncx3_2 chg_m3_1 chg_fn3 chg_m2_2 VSS nmos_lvt nfin=2 l=21n
Ncx3_3 chg_m3_1 ICHG3 chg_m2_3 VSS nmos_lvt nfin=2 l=21n
Ncx4_0 chg_tap chg_fn4 chg_m3_0 VSS nmos_lvt nfin=2 l=21n
Ncx4_1 chg_tap ICHG4 chg_m3_1 VSS nmos_lvt nfin=2 l=21n

* charge DAC, two-stage amplifier holding the tap across the coarse conductance
Nctail chg_tail ota_bias VDD VDD pmos_lvt nfin=16 l=84n $ 8 times the bias device: 16 uA at tt
Ncia0 chg_oa chg_tap chg_tail VDD pmos_lvt nfin=1 l=210n $ 16 a side: offsets average to about 7 mV, 210n keeps the tail node high
Ncia1 chg_oa chg_tap chg_tail VDD pmos_lvt nfin=1 l=210n
Ncia2 chg_oa chg_tap chg_tail VDD pmos_lvt nfin=1 l=210n
Ncia3 chg_oa chg_tap chg_tail VDD pmos_lvt nfin=1 l=210n
Ncia4 chg_oa chg_tap chg_tail VDD pmos_lvt nfin=1 l=210n
Ncia5 chg_oa chg_tap chg_tail VDD pmos_lvt nfin=1 l=210n
Ncia6 chg_oa chg_tap chg_tail VDD pmos_lvt nfin=1 l=210n
Ncia7 chg_oa chg_tap chg_tail VDD pmos_lvt nfin=1 l=210n
Ncia8 chg_oa chg_tap chg_tail VDD pmos_lvt nfin=1 l=210n
Ncia9 chg_oa chg_tap chg_tail VDD pmos_lvt nfin=1 l=210n
Ncia10 chg_oa chg_tap chg_tail VDD pmos_lvt nfin=1 l=210n
Ncia11 chg_oa chg_tap chg_tail VDD pmos_lvt nfin=1 l=210n
Ncia12 chg_oa chg_tap chg_tail VDD pmos_lvt nfin=1 l=210n
Ncia13 chg_oa chg_tap chg_tail VDD pmos_lvt nfin=1 l=210n
Ncia14 chg_oa chg_tap chg_tail VDD pmos_lvt nfin=1 l=210n
Ncia15 chg_oa chg_tap chg_tail VDD pmos_lvt nfin=1 l=210n
Ncib0 chg_ob chg_level chg_tail VDD pmos_lvt nfin=1 l=210n
Ncib1 chg_ob chg_level chg_tail VDD pmos_lvt nfin=1 l=210n
Ncib2 chg_ob chg_level chg_tail VDD pmos_lvt nfin=1 l=210n
Ncib3 chg_ob chg_level chg_tail VDD pmos_lvt nfin=1 l=210n
Ncib4 chg_ob chg_level chg_tail VDD pmos_lvt nfin=1 l=210n
Ncib5 chg_ob chg_level chg_tail VDD pmos_lvt nfin=1 l=210n
Ncib6 chg_ob chg_level chg_tail VDD pmos_lvt nfin=1 l=210n
Ncib7 chg_ob chg_level chg_tail VDD pmos_lvt nfin=1 l=210n
Ncib8 chg_ob chg_level chg_tail VDD pmos_lvt nfin=1 l=210n
Ncib9 chg_ob chg_level chg_tail VDD pmos_lvt nfin=1 l=210n
Ncib10 chg_ob chg_level chg_tail VDD pmos_lvt nfin=1 l=210n
Ncib11 chg_ob chg_level chg_tail VDD pmos_lvt nfin=1 l=210n
Ncib12 chg_ob chg_level chg_tail VDD pmos_lvt nfin=1 l=210n
Ncib13 chg_ob chg_level chg_tail VDD pmos_lvt nfin=1 l=210n
Ncib14 chg_ob chg_level chg_tail VDD pmos_lvt nfin=1 l=210n
Ncib15 chg_ob chg_level chg_tail VDD pmos_lvt nfin=1 l=210n
Ncma0 chg_oa chg_ob VSS VSS nmos_lvt nfin=1 l=84n $ 16 a side, 84n: the load's offsets add less than the pair's
Ncma1 chg_oa chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncma2 chg_oa chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncma3 chg_oa chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncma4 chg_oa chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncma5 chg_oa chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncma6 chg_oa chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncma7 chg_oa chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncma8 chg_oa chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncma9 chg_oa chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncma10 chg_oa chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncma11 chg_oa chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncma12 chg_oa chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncma13 chg_oa chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncma14 chg_oa chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncma15 chg_oa chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncmb0 chg_ob chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncmb1 chg_ob chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncmb2 chg_ob chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncmb3 chg_ob chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncmb4 chg_ob chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncmb5 chg_ob chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncmb6 chg_ob chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncmb7 chg_ob chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncmb8 chg_ob chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncmb9 chg_ob chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncmb10 chg_ob chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncmb11 chg_ob chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncmb12 chg_ob chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncmb13 chg_ob chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncmb14 chg_ob chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncmb15 chg_ob chg_ob VSS VSS nmos_lvt nfin=1 l=84n
Ncg2 chg_drive chg_oa VSS VSS nmos_lvt nfin=8 l=84n $ second stage, so the sink gate can rise to VDD less 0.1 V, at the load's current density
Ncl2 chg_drive ota_bias VDD VDD pmos_lvt nfin=4 l=84n $ 4 uA: slews the compensation and the sink gate at 0.4 V/ns
Ccc chg_drive chg_cz {10f*cscale} $ 10 fF with 15 kohm: Miller compensation, the zero moved past the crossover
Rcz chg_cz chg_oa {15e3*rscale}
Ncsk chg_fine chg_drive chg_level VSS nmos_lvt nfin=64 l=21n $ sink follower, 64 fins: gate under 0.5 V at the top code, ss

* charge DAC, coarse code as a binary switched conductance of 1600, 800, ... 12.5 string units
Ncsw0 chg_level ICHG5 chg_br0 VSS nmos_lvt nfin=1 l=42n $ switch at the top, so its drain never dips below VSS; 42 nm, one fin a weight unit: Ron / R about 5 %, little leakage
Rcb0 chg_br0 VSS {208000*rscale}
Ncsw1 chg_level ICHG6 chg_br1 VSS nmos_lvt nfin=2 l=42n
Rcb1 chg_br1 VSS {104000*rscale}
Ncsw2 chg_level ICHG7 chg_br2 VSS nmos_lvt nfin=4 l=42n
Rcb2 chg_br2 VSS {52000*rscale}
Ncsw3 chg_level ICHG8 chg_br3 VSS nmos_lvt nfin=8 l=42n
Rcb3 chg_br3 VSS {26000*rscale}
Ncsw4 chg_level ICHG9 chg_br4 VSS nmos_lvt nfin=8 l=42n
Ncsw4_1 chg_level ICHG9 chg_br4 VSS nmos_lvt nfin=8 l=42n
Rcb4 chg_br4 VSS {13000*rscale}
Ncsw5 chg_level ICHG10 chg_br5 VSS nmos_lvt nfin=8 l=42n
Ncsw5_1 chg_level ICHG10 chg_br5 VSS nmos_lvt nfin=8 l=42n
Ncsw5_2 chg_level ICHG10 chg_br5 VSS nmos_lvt nfin=8 l=42n
Ncsw5_3 chg_level ICHG10 chg_br5 VSS nmos_lvt nfin=8 l=42n
Rcb5 chg_br5 VSS {6500*rscale}
Ncsw6 chg_level ICHG11 chg_br6 VSS nmos_lvt nfin=8 l=42n
Ncsw6_1 chg_level ICHG11 chg_br6 VSS nmos_lvt nfin=8 l=42n
Ncsw6_2 chg_level ICHG11 chg_br6 VSS nmos_lvt nfin=8 l=42n
Ncsw6_3 chg_level ICHG11 chg_br6 VSS nmos_lvt nfin=8 l=42n
Ncsw6_4 chg_level ICHG11 chg_br6 VSS nmos_lvt nfin=8 l=42n
Ncsw6_5 chg_level ICHG11 chg_br6 VSS nmos_lvt nfin=8 l=42n
Ncsw6_6 chg_level ICHG11 chg_br6 VSS nmos_lvt nfin=8 l=42n
Ncsw6_7 chg_level ICHG11 chg_br6 VSS nmos_lvt nfin=8 l=42n
Rcb6 chg_br6 VSS {3250*rscale}
Ncsw7 chg_level ICHG12 chg_br7 VSS nmos_lvt nfin=8 l=42n
Ncsw7_1 chg_level ICHG12 chg_br7 VSS nmos_lvt nfin=8 l=42n
Ncsw7_2 chg_level ICHG12 chg_br7 VSS nmos_lvt nfin=8 l=42n
Ncsw7_3 chg_level ICHG12 chg_br7 VSS nmos_lvt nfin=8 l=42n
Ncsw7_4 chg_level ICHG12 chg_br7 VSS nmos_lvt nfin=8 l=42n
Ncsw7_5 chg_level ICHG12 chg_br7 VSS nmos_lvt nfin=8 l=42n
Ncsw7_6 chg_level ICHG12 chg_br7 VSS nmos_lvt nfin=8 l=42n
Ncsw7_7 chg_level ICHG12 chg_br7 VSS nmos_lvt nfin=8 l=42n
Ncsw7_8 chg_level ICHG12 chg_br7 VSS nmos_lvt nfin=8 l=42n
Ncsw7_9 chg_level ICHG12 chg_br7 VSS nmos_lvt nfin=8 l=42n
Ncsw7_10 chg_level ICHG12 chg_br7 VSS nmos_lvt nfin=8 l=42n
Ncsw7_11 chg_level ICHG12 chg_br7 VSS nmos_lvt nfin=8 l=42n
Ncsw7_12 chg_level ICHG12 chg_br7 VSS nmos_lvt nfin=8 l=42n
Ncsw7_13 chg_level ICHG12 chg_br7 VSS nmos_lvt nfin=8 l=42n
Ncsw7_14 chg_level ICHG12 chg_br7 VSS nmos_lvt nfin=8 l=42n
Ncsw7_15 chg_level ICHG12 chg_br7 VSS nmos_lvt nfin=8 l=42n
Rcb7 chg_br7 VSS {1625*rscale}

* charge output, a wide mirror switched in its source
* The replica under the diode copies the drop of the packet switch, so the ratio holds.
Npcr chg_top VSS VDD VDD pmos_lvt nfin=24 l=21n $ 24 fins: as the packet switch
Npc0 chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n $ 384 fins in sixteen: weak inversion over most of the range, so an offset is a gain and not a bend
Npc1 chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n
Npc2 chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n
Npc3 chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n
Npc4 chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n
Npc5 chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n
Npc6 chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n
Npc7 chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n
Npc8 chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n
Npc9 chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n
Npc10 chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n
Npc11 chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n
Npc12 chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n
Npc13 chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n
Npc14 chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n
Npc15 chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n
Npo0 ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n $ as the diode
Npo1 ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n
Npo2 ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n
Npo3 ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n
Npo4 ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n
Npo5 ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n
Npo6 ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n
Npo7 ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n
Npo8 ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n
Npo9 ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n
Npo10 ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n
Npo11 ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n
Npo12 ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n
Npo13 ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n
Npo14 ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n
Npo15 ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n
Npsw chg_src chg_off VDD VDD pmos_lvt nfin=24 l=21n $ 24 fins: 60 mV drop at 150 uA, the gate driver is sized for this switch

* discharge DAC, fine code as a tap of the string
Ndip0 dis_fn0 IDIS0 VDD VDD pmos_lvt nfin=1 l=21n $ 1 fin: drives static mux gates
Ndin0 dis_fn0 IDIS0 VSS VSS nmos_lvt nfin=1 l=21n
Ndip1 dis_fn1 IDIS1 VDD VDD pmos_lvt nfin=1 l=21n
Ndin1 dis_fn1 IDIS1 VSS VSS nmos_lvt nfin=1 l=21n
Ndip2 dis_fn2 IDIS2 VDD VDD pmos_lvt nfin=1 l=21n
Ndin2 dis_fn2 IDIS2 VSS VSS nmos_lvt nfin=1 l=21n
Ndip3 dis_fn3 IDIS3 VDD VDD pmos_lvt nfin=1 l=21n
Ndin3 dis_fn3 IDIS3 VSS VSS nmos_lvt nfin=1 l=21n
Ndip4 dis_fn4 IDIS4 VDD VDD pmos_lvt nfin=1 l=21n
Ndin4 dis_fn4 IDIS4 VSS VSS nmos_lvt nfin=1 l=21n
Ndx0_0 dis_m0_0 dis_fn0 str84 VSS nmos_lvt nfin=2 l=21n $ 2 fins: the tap settles in 0.4 ns into the amplifier gates, no current flows
Ndx0_1 dis_m0_0 IDIS0 str85 VSS nmos_lvt nfin=2 l=21n
Ndx0_2 dis_m0_1 dis_fn0 str86 VSS nmos_lvt nfin=2 l=21n
Ndx0_3 dis_m0_1 IDIS0 str87 VSS nmos_lvt nfin=2 l=21n
Ndx0_4 dis_m0_2 dis_fn0 str88 VSS nmos_lvt nfin=2 l=21n
Ndx0_5 dis_m0_2 IDIS0 str89 VSS nmos_lvt nfin=2 l=21n
Ndx0_6 dis_m0_3 dis_fn0 str90 VSS nmos_lvt nfin=2 l=21n
Ndx0_7 dis_m0_3 IDIS0 str91 VSS nmos_lvt nfin=2 l=21n
Ndx0_8 dis_m0_4 dis_fn0 str92 VSS nmos_lvt nfin=2 l=21n
Ndx0_9 dis_m0_4 IDIS0 str93 VSS nmos_lvt nfin=2 l=21n
Ndx0_10 dis_m0_5 dis_fn0 str94 VSS nmos_lvt nfin=2 l=21n
Ndx0_11 dis_m0_5 IDIS0 str95 VSS nmos_lvt nfin=2 l=21n
Ndx0_12 dis_m0_6 dis_fn0 str96 VSS nmos_lvt nfin=2 l=21n
Ndx0_13 dis_m0_6 IDIS0 str97 VSS nmos_lvt nfin=2 l=21n
Ndx0_14 dis_m0_7 dis_fn0 str98 VSS nmos_lvt nfin=2 l=21n
Ndx0_15 dis_m0_7 IDIS0 str99 VSS nmos_lvt nfin=2 l=21n
Ndx0_16 dis_m0_8 dis_fn0 str100 VSS nmos_lvt nfin=2 l=21n
Ndx0_17 dis_m0_8 IDIS0 str101 VSS nmos_lvt nfin=2 l=21n
Ndx0_18 dis_m0_9 dis_fn0 str102 VSS nmos_lvt nfin=2 l=21n
Ndx0_19 dis_m0_9 IDIS0 str103 VSS nmos_lvt nfin=2 l=21n
Ndx0_20 dis_m0_10 dis_fn0 str104 VSS nmos_lvt nfin=2 l=21n
Ndx0_21 dis_m0_10 IDIS0 str105 VSS nmos_lvt nfin=2 l=21n
Ndx0_22 dis_m0_11 dis_fn0 str106 VSS nmos_lvt nfin=2 l=21n
Ndx0_23 dis_m0_11 IDIS0 str107 VSS nmos_lvt nfin=2 l=21n
Ndx0_24 dis_m0_12 dis_fn0 str108 VSS nmos_lvt nfin=2 l=21n
Ndx0_25 dis_m0_12 IDIS0 str109 VSS nmos_lvt nfin=2 l=21n
Ndx0_26 dis_m0_13 dis_fn0 str110 VSS nmos_lvt nfin=2 l=21n
Ndx0_27 dis_m0_13 IDIS0 str111 VSS nmos_lvt nfin=2 l=21n
Ndx0_28 dis_m0_14 dis_fn0 str112 VSS nmos_lvt nfin=2 l=21n
Ndx0_29 dis_m0_14 IDIS0 str113 VSS nmos_lvt nfin=2 l=21n
Ndx0_30 dis_m0_15 dis_fn0 str114 VSS nmos_lvt nfin=2 l=21n
Ndx0_31 dis_m0_15 IDIS0 str115 VSS nmos_lvt nfin=2 l=21n
Ndx1_0 dis_m1_0 dis_fn1 dis_m0_0 VSS nmos_lvt nfin=2 l=21n
Ndx1_1 dis_m1_0 IDIS1 dis_m0_1 VSS nmos_lvt nfin=2 l=21n
Ndx1_2 dis_m1_1 dis_fn1 dis_m0_2 VSS nmos_lvt nfin=2 l=21n
Ndx1_3 dis_m1_1 IDIS1 dis_m0_3 VSS nmos_lvt nfin=2 l=21n
Ndx1_4 dis_m1_2 dis_fn1 dis_m0_4 VSS nmos_lvt nfin=2 l=21n
Ndx1_5 dis_m1_2 IDIS1 dis_m0_5 VSS nmos_lvt nfin=2 l=21n
Ndx1_6 dis_m1_3 dis_fn1 dis_m0_6 VSS nmos_lvt nfin=2 l=21n
Ndx1_7 dis_m1_3 IDIS1 dis_m0_7 VSS nmos_lvt nfin=2 l=21n
Ndx1_8 dis_m1_4 dis_fn1 dis_m0_8 VSS nmos_lvt nfin=2 l=21n
Ndx1_9 dis_m1_4 IDIS1 dis_m0_9 VSS nmos_lvt nfin=2 l=21n
Ndx1_10 dis_m1_5 dis_fn1 dis_m0_10 VSS nmos_lvt nfin=2 l=21n
Ndx1_11 dis_m1_5 IDIS1 dis_m0_11 VSS nmos_lvt nfin=2 l=21n
Ndx1_12 dis_m1_6 dis_fn1 dis_m0_12 VSS nmos_lvt nfin=2 l=21n
Ndx1_13 dis_m1_6 IDIS1 dis_m0_13 VSS nmos_lvt nfin=2 l=21n
Ndx1_14 dis_m1_7 dis_fn1 dis_m0_14 VSS nmos_lvt nfin=2 l=21n
Ndx1_15 dis_m1_7 IDIS1 dis_m0_15 VSS nmos_lvt nfin=2 l=21n
Ndx2_0 dis_m2_0 dis_fn2 dis_m1_0 VSS nmos_lvt nfin=2 l=21n
Ndx2_1 dis_m2_0 IDIS2 dis_m1_1 VSS nmos_lvt nfin=2 l=21n
Ndx2_2 dis_m2_1 dis_fn2 dis_m1_2 VSS nmos_lvt nfin=2 l=21n
Ndx2_3 dis_m2_1 IDIS2 dis_m1_3 VSS nmos_lvt nfin=2 l=21n
Ndx2_4 dis_m2_2 dis_fn2 dis_m1_4 VSS nmos_lvt nfin=2 l=21n
Ndx2_5 dis_m2_2 IDIS2 dis_m1_5 VSS nmos_lvt nfin=2 l=21n
Ndx2_6 dis_m2_3 dis_fn2 dis_m1_6 VSS nmos_lvt nfin=2 l=21n
Ndx2_7 dis_m2_3 IDIS2 dis_m1_7 VSS nmos_lvt nfin=2 l=21n
Ndx3_0 dis_m3_0 dis_fn3 dis_m2_0 VSS nmos_lvt nfin=2 l=21n
Ndx3_1 dis_m3_0 IDIS3 dis_m2_1 VSS nmos_lvt nfin=2 l=21n
Ndx3_2 dis_m3_1 dis_fn3 dis_m2_2 VSS nmos_lvt nfin=2 l=21n
Ndx3_3 dis_m3_1 IDIS3 dis_m2_3 VSS nmos_lvt nfin=2 l=21n
Ndx4_0 dis_tap dis_fn4 dis_m3_0 VSS nmos_lvt nfin=2 l=21n
Ndx4_1 dis_tap IDIS4 dis_m3_1 VSS nmos_lvt nfin=2 l=21n

* discharge DAC, two-stage amplifier holding the tap across the coarse conductance
Ndtail dis_tail ota_bias VDD VDD pmos_lvt nfin=16 l=84n $ 8 times the bias device: 16 uA at tt
Ndia0 dis_oa dis_tap dis_tail VDD pmos_lvt nfin=1 l=210n $ 16 a side: offsets average to about 7 mV, 210n keeps the tail node high
Ndia1 dis_oa dis_tap dis_tail VDD pmos_lvt nfin=1 l=210n
Ndia2 dis_oa dis_tap dis_tail VDD pmos_lvt nfin=1 l=210n
Ndia3 dis_oa dis_tap dis_tail VDD pmos_lvt nfin=1 l=210n
Ndia4 dis_oa dis_tap dis_tail VDD pmos_lvt nfin=1 l=210n
Ndia5 dis_oa dis_tap dis_tail VDD pmos_lvt nfin=1 l=210n
Ndia6 dis_oa dis_tap dis_tail VDD pmos_lvt nfin=1 l=210n
Ndia7 dis_oa dis_tap dis_tail VDD pmos_lvt nfin=1 l=210n
Ndia8 dis_oa dis_tap dis_tail VDD pmos_lvt nfin=1 l=210n
Ndia9 dis_oa dis_tap dis_tail VDD pmos_lvt nfin=1 l=210n
Ndia10 dis_oa dis_tap dis_tail VDD pmos_lvt nfin=1 l=210n
Ndia11 dis_oa dis_tap dis_tail VDD pmos_lvt nfin=1 l=210n
Ndia12 dis_oa dis_tap dis_tail VDD pmos_lvt nfin=1 l=210n
Ndia13 dis_oa dis_tap dis_tail VDD pmos_lvt nfin=1 l=210n
Ndia14 dis_oa dis_tap dis_tail VDD pmos_lvt nfin=1 l=210n
Ndia15 dis_oa dis_tap dis_tail VDD pmos_lvt nfin=1 l=210n
Ndib0 dis_ob dis_level dis_tail VDD pmos_lvt nfin=1 l=210n
Ndib1 dis_ob dis_level dis_tail VDD pmos_lvt nfin=1 l=210n
Ndib2 dis_ob dis_level dis_tail VDD pmos_lvt nfin=1 l=210n
Ndib3 dis_ob dis_level dis_tail VDD pmos_lvt nfin=1 l=210n
Ndib4 dis_ob dis_level dis_tail VDD pmos_lvt nfin=1 l=210n
Ndib5 dis_ob dis_level dis_tail VDD pmos_lvt nfin=1 l=210n
Ndib6 dis_ob dis_level dis_tail VDD pmos_lvt nfin=1 l=210n
Ndib7 dis_ob dis_level dis_tail VDD pmos_lvt nfin=1 l=210n
Ndib8 dis_ob dis_level dis_tail VDD pmos_lvt nfin=1 l=210n
Ndib9 dis_ob dis_level dis_tail VDD pmos_lvt nfin=1 l=210n
Ndib10 dis_ob dis_level dis_tail VDD pmos_lvt nfin=1 l=210n
Ndib11 dis_ob dis_level dis_tail VDD pmos_lvt nfin=1 l=210n
Ndib12 dis_ob dis_level dis_tail VDD pmos_lvt nfin=1 l=210n
Ndib13 dis_ob dis_level dis_tail VDD pmos_lvt nfin=1 l=210n
Ndib14 dis_ob dis_level dis_tail VDD pmos_lvt nfin=1 l=210n
Ndib15 dis_ob dis_level dis_tail VDD pmos_lvt nfin=1 l=210n
Ndma0 dis_oa dis_ob VSS VSS nmos_lvt nfin=1 l=84n $ 16 a side, 84n: the load's offsets add less than the pair's
Ndma1 dis_oa dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndma2 dis_oa dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndma3 dis_oa dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndma4 dis_oa dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndma5 dis_oa dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndma6 dis_oa dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndma7 dis_oa dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndma8 dis_oa dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndma9 dis_oa dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndma10 dis_oa dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndma11 dis_oa dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndma12 dis_oa dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndma13 dis_oa dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndma14 dis_oa dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndma15 dis_oa dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndmb0 dis_ob dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndmb1 dis_ob dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndmb2 dis_ob dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndmb3 dis_ob dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndmb4 dis_ob dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndmb5 dis_ob dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndmb6 dis_ob dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndmb7 dis_ob dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndmb8 dis_ob dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndmb9 dis_ob dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndmb10 dis_ob dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndmb11 dis_ob dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndmb12 dis_ob dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndmb13 dis_ob dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndmb14 dis_ob dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndmb15 dis_ob dis_ob VSS VSS nmos_lvt nfin=1 l=84n
Ndg2 dis_drive dis_oa VSS VSS nmos_lvt nfin=8 l=84n $ second stage, so the sink gate can rise to VDD less 0.1 V, at the load's current density
Ndl2 dis_drive ota_bias VDD VDD pmos_lvt nfin=4 l=84n $ 4 uA: slews the compensation and the sink gate at 0.4 V/ns
Cdc dis_drive dis_cz {10f*cscale} $ 10 fF with 15 kohm: Miller compensation, the zero moved past the crossover
Rdz dis_cz dis_oa {15e3*rscale}
Ndsk dis_fine dis_drive dis_level VSS nmos_lvt nfin=64 l=21n $ sink follower, 64 fins: gate under 0.5 V at the top code, ss

* discharge DAC, coarse code as a binary switched conductance of 1600, 800, ... 12.5 string units
Ndsw0 dis_level IDIS5 dis_br0 VSS nmos_lvt nfin=1 l=42n $ switch at the top, so its drain never dips below VSS; 42 nm, one fin a weight unit: Ron / R about 5 %, little leakage
Rdb0 dis_br0 VSS {208000*rscale}
Ndsw1 dis_level IDIS6 dis_br1 VSS nmos_lvt nfin=2 l=42n
Rdb1 dis_br1 VSS {104000*rscale}
Ndsw2 dis_level IDIS7 dis_br2 VSS nmos_lvt nfin=4 l=42n
Rdb2 dis_br2 VSS {52000*rscale}
Ndsw3 dis_level IDIS8 dis_br3 VSS nmos_lvt nfin=8 l=42n
Rdb3 dis_br3 VSS {26000*rscale}
Ndsw4 dis_level IDIS9 dis_br4 VSS nmos_lvt nfin=8 l=42n
Ndsw4_1 dis_level IDIS9 dis_br4 VSS nmos_lvt nfin=8 l=42n
Rdb4 dis_br4 VSS {13000*rscale}
Ndsw5 dis_level IDIS10 dis_br5 VSS nmos_lvt nfin=8 l=42n
Ndsw5_1 dis_level IDIS10 dis_br5 VSS nmos_lvt nfin=8 l=42n
Ndsw5_2 dis_level IDIS10 dis_br5 VSS nmos_lvt nfin=8 l=42n
Ndsw5_3 dis_level IDIS10 dis_br5 VSS nmos_lvt nfin=8 l=42n
Rdb5 dis_br5 VSS {6500*rscale}
Ndsw6 dis_level IDIS11 dis_br6 VSS nmos_lvt nfin=8 l=42n
Ndsw6_1 dis_level IDIS11 dis_br6 VSS nmos_lvt nfin=8 l=42n
Ndsw6_2 dis_level IDIS11 dis_br6 VSS nmos_lvt nfin=8 l=42n
Ndsw6_3 dis_level IDIS11 dis_br6 VSS nmos_lvt nfin=8 l=42n
Ndsw6_4 dis_level IDIS11 dis_br6 VSS nmos_lvt nfin=8 l=42n
Ndsw6_5 dis_level IDIS11 dis_br6 VSS nmos_lvt nfin=8 l=42n
Ndsw6_6 dis_level IDIS11 dis_br6 VSS nmos_lvt nfin=8 l=42n
Ndsw6_7 dis_level IDIS11 dis_br6 VSS nmos_lvt nfin=8 l=42n
Rdb6 dis_br6 VSS {3250*rscale}
Ndsw7 dis_level IDIS12 dis_br7 VSS nmos_lvt nfin=8 l=42n
Ndsw7_1 dis_level IDIS12 dis_br7 VSS nmos_lvt nfin=8 l=42n
Ndsw7_2 dis_level IDIS12 dis_br7 VSS nmos_lvt nfin=8 l=42n
Ndsw7_3 dis_level IDIS12 dis_br7 VSS nmos_lvt nfin=8 l=42n
Ndsw7_4 dis_level IDIS12 dis_br7 VSS nmos_lvt nfin=8 l=42n
Ndsw7_5 dis_level IDIS12 dis_br7 VSS nmos_lvt nfin=8 l=42n
Ndsw7_6 dis_level IDIS12 dis_br7 VSS nmos_lvt nfin=8 l=42n
Ndsw7_7 dis_level IDIS12 dis_br7 VSS nmos_lvt nfin=8 l=42n
Ndsw7_8 dis_level IDIS12 dis_br7 VSS nmos_lvt nfin=8 l=42n
Ndsw7_9 dis_level IDIS12 dis_br7 VSS nmos_lvt nfin=8 l=42n
Ndsw7_10 dis_level IDIS12 dis_br7 VSS nmos_lvt nfin=8 l=42n
Ndsw7_11 dis_level IDIS12 dis_br7 VSS nmos_lvt nfin=8 l=42n
Ndsw7_12 dis_level IDIS12 dis_br7 VSS nmos_lvt nfin=8 l=42n
Ndsw7_13 dis_level IDIS12 dis_br7 VSS nmos_lvt nfin=8 l=42n
Ndsw7_14 dis_level IDIS12 dis_br7 VSS nmos_lvt nfin=8 l=42n
Ndsw7_15 dis_level IDIS12 dis_br7 VSS nmos_lvt nfin=8 l=42n
Rdb7 dis_br7 VSS {1625*rscale}

* discharge output: the sink current turned round by a PMOS mirror, then an NMOS mirror switched in its source
Ndp0 dis_fine dis_fine VDD VDD pmos_lvt nfin=16 l=42n $ 256 fins in sixteen: weak inversion over most of the range, as the charge output
Ndp1 dis_fine dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndp2 dis_fine dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndp3 dis_fine dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndp4 dis_fine dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndp5 dis_fine dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndp6 dis_fine dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndp7 dis_fine dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndp8 dis_fine dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndp9 dis_fine dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndp10 dis_fine dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndp11 dis_fine dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndp12 dis_fine dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndp13 dis_fine dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndp14 dis_fine dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndp15 dis_fine dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndq0 dis_bias dis_fine VDD VDD pmos_lvt nfin=16 l=42n $ as the turn-round diode
Ndq1 dis_bias dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndq2 dis_bias dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndq3 dis_bias dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndq4 dis_bias dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndq5 dis_bias dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndq6 dis_bias dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndq7 dis_bias dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndq8 dis_bias dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndq9 dis_bias dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndq10 dis_bias dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndq11 dis_bias dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndq12 dis_bias dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndq13 dis_bias dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndq14 dis_bias dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndq15 dis_bias dis_fine VDD VDD pmos_lvt nfin=16 l=42n
Ndd0 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=16 l=42n $ 256 fins in sixteen, as the turn-round
Ndd1 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=16 l=42n
Ndd2 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=16 l=42n
Ndd3 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=16 l=42n
Ndd4 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=16 l=42n
Ndd5 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=16 l=42n
Ndd6 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=16 l=42n
Ndd7 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=16 l=42n
Ndd8 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=16 l=42n
Ndd9 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=16 l=42n
Ndd10 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=16 l=42n
Ndd11 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=16 l=42n
Ndd12 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=16 l=42n
Ndd13 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=16 l=42n
Ndd14 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=16 l=42n
Ndd15 dis_bias dis_bias dis_bot VSS nmos_lvt nfin=16 l=42n
Nddr dis_bot VDD VSS VSS nmos_lvt nfin=24 l=21n $ 24 fins: as the packet switch
Nout0 ramp dis_bias dis_src VSS nmos_lvt nfin=16 l=42n $ as the diode
Nout1 ramp dis_bias dis_src VSS nmos_lvt nfin=16 l=42n
Nout2 ramp dis_bias dis_src VSS nmos_lvt nfin=16 l=42n
Nout3 ramp dis_bias dis_src VSS nmos_lvt nfin=16 l=42n
Nout4 ramp dis_bias dis_src VSS nmos_lvt nfin=16 l=42n
Nout5 ramp dis_bias dis_src VSS nmos_lvt nfin=16 l=42n
Nout6 ramp dis_bias dis_src VSS nmos_lvt nfin=16 l=42n
Nout7 ramp dis_bias dis_src VSS nmos_lvt nfin=16 l=42n
Nout8 ramp dis_bias dis_src VSS nmos_lvt nfin=16 l=42n
Nout9 ramp dis_bias dis_src VSS nmos_lvt nfin=16 l=42n
Nout10 ramp dis_bias dis_src VSS nmos_lvt nfin=16 l=42n
Nout11 ramp dis_bias dis_src VSS nmos_lvt nfin=16 l=42n
Nout12 ramp dis_bias dis_src VSS nmos_lvt nfin=16 l=42n
Nout13 ramp dis_bias dis_src VSS nmos_lvt nfin=16 l=42n
Nout14 ramp dis_bias dis_src VSS nmos_lvt nfin=16 l=42n
Nout15 ramp dis_bias dis_src VSS nmos_lvt nfin=16 l=42n
Nnsw dis_src dis_on VSS VSS nmos_lvt nfin=24 l=21n $ 24 fins: 60 mV drop at 150 uA, the gate driver is sized for this switch

* over-charging Schmitt trigger
Xst ramp stx trig VDD VSS fdcc_trigger

* over-charge to the rail until the phase has turned
Xpull trig fbd_n pull_up VDD VSS fdcc_nand2 nf=10 $ 10 fins: 15 ps into the 96-fin gate
* The over-charge pull-down also holds C1 in reset, whatever state the trigger was left in, so the
* first charge phase starts as every later one does, from this device letting go after a CK rising edge.
* Its reset leg waits for the pull-up to be off, which a reset raised mid over-charge would otherwise fight.
Xholdn clear pull_up hold_n VDD VSS fdcc_nand2 nf=4 $ 4 fins: the 20-fin leg that lets go of C1
Xdrop trig fb_n hold_n drop VDD VSS fdcc_oai21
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
Cw_str7 str7 VSS {cw}
Cw_str14 str14 VSS {cw}
Cw_str21 str21 VSS {cw}
Cw_str28 str28 VSS {cw}
Cw_str35 str35 VSS {cw}
Cw_str42 str42 VSS {cw}
Cw_str49 str49 VSS {cw}
Cw_str56 str56 VSS {cw}
Cw_str63 str63 VSS {cw}
Cw_str70 str70 VSS {cw}
Cw_str77 str77 VSS {cw}
Cw_str84 str84 VSS {cw}
Cw_str85 str85 VSS {cw}
Cw_str86 str86 VSS {cw}
Cw_str87 str87 VSS {cw}
Cw_str88 str88 VSS {cw}
Cw_str89 str89 VSS {cw}
Cw_str90 str90 VSS {cw}
Cw_str91 str91 VSS {cw}
Cw_str92 str92 VSS {cw}
Cw_str93 str93 VSS {cw}
Cw_str94 str94 VSS {cw}
Cw_str95 str95 VSS {cw}
Cw_str96 str96 VSS {cw}
Cw_str97 str97 VSS {cw}
Cw_str98 str98 VSS {cw}
Cw_str99 str99 VSS {cw}
Cw_str100 str100 VSS {cw}
Cw_str101 str101 VSS {cw}
Cw_str102 str102 VSS {cw}
Cw_str103 str103 VSS {cw}
Cw_str104 str104 VSS {cw}
Cw_str105 str105 VSS {cw}
Cw_str106 str106 VSS {cw}
Cw_str107 str107 VSS {cw}
Cw_str108 str108 VSS {cw}
Cw_str109 str109 VSS {cw}
Cw_str110 str110 VSS {cw}
Cw_str111 str111 VSS {cw}
Cw_str112 str112 VSS {cw}
Cw_str113 str113 VSS {cw}
Cw_str114 str114 VSS {cw}
Cw_str115 str115 VSS {cw}
Cw_ota_bias ota_bias VSS {cw}
Cw_chg_fn0 chg_fn0 VSS {cw}
Cw_chg_fn1 chg_fn1 VSS {cw}
Cw_chg_fn2 chg_fn2 VSS {cw}
Cw_chg_fn3 chg_fn3 VSS {cw}
Cw_chg_fn4 chg_fn4 VSS {cw}
Cw_chg_m0_0 chg_m0_0 VSS {cw}
Cw_chg_m0_1 chg_m0_1 VSS {cw}
Cw_chg_m0_2 chg_m0_2 VSS {cw}
Cw_chg_m0_3 chg_m0_3 VSS {cw}
Cw_chg_m0_4 chg_m0_4 VSS {cw}
Cw_chg_m0_5 chg_m0_5 VSS {cw}
Cw_chg_m0_6 chg_m0_6 VSS {cw}
Cw_chg_m0_7 chg_m0_7 VSS {cw}
Cw_chg_m0_8 chg_m0_8 VSS {cw}
Cw_chg_m0_9 chg_m0_9 VSS {cw}
Cw_chg_m0_10 chg_m0_10 VSS {cw}
Cw_chg_m0_11 chg_m0_11 VSS {cw}
Cw_chg_m0_12 chg_m0_12 VSS {cw}
Cw_chg_m0_13 chg_m0_13 VSS {cw}
Cw_chg_m0_14 chg_m0_14 VSS {cw}
Cw_chg_m0_15 chg_m0_15 VSS {cw}
Cw_chg_m1_0 chg_m1_0 VSS {cw}
Cw_chg_m1_1 chg_m1_1 VSS {cw}
Cw_chg_m1_2 chg_m1_2 VSS {cw}
Cw_chg_m1_3 chg_m1_3 VSS {cw}
Cw_chg_m1_4 chg_m1_4 VSS {cw}
Cw_chg_m1_5 chg_m1_5 VSS {cw}
Cw_chg_m1_6 chg_m1_6 VSS {cw}
Cw_chg_m1_7 chg_m1_7 VSS {cw}
Cw_chg_m2_0 chg_m2_0 VSS {cw}
Cw_chg_m2_1 chg_m2_1 VSS {cw}
Cw_chg_m2_2 chg_m2_2 VSS {cw}
Cw_chg_m2_3 chg_m2_3 VSS {cw}
Cw_chg_m3_0 chg_m3_0 VSS {cw}
Cw_chg_m3_1 chg_m3_1 VSS {cw}
Cw_chg_tap chg_tap VSS {cw}
Cw_chg_tail chg_tail VSS {cw}
Cw_chg_oa chg_oa VSS {cw}
Cw_chg_ob chg_ob VSS {cw}
Cw_chg_drive chg_drive VSS {cw}
Cw_chg_cz chg_cz VSS {cw}
Cw_chg_level chg_level VSS {cw}
Cw_chg_br0 chg_br0 VSS {cw}
Cw_chg_br1 chg_br1 VSS {cw}
Cw_chg_br2 chg_br2 VSS {cw}
Cw_chg_br3 chg_br3 VSS {cw}
Cw_chg_br4 chg_br4 VSS {cw}
Cw_chg_br5 chg_br5 VSS {cw}
Cw_chg_br6 chg_br6 VSS {cw}
Cw_chg_br7 chg_br7 VSS {cw}
Cw_dis_fn0 dis_fn0 VSS {cw}
Cw_dis_fn1 dis_fn1 VSS {cw}
Cw_dis_fn2 dis_fn2 VSS {cw}
Cw_dis_fn3 dis_fn3 VSS {cw}
Cw_dis_fn4 dis_fn4 VSS {cw}
Cw_dis_m0_0 dis_m0_0 VSS {cw}
Cw_dis_m0_1 dis_m0_1 VSS {cw}
Cw_dis_m0_2 dis_m0_2 VSS {cw}
Cw_dis_m0_3 dis_m0_3 VSS {cw}
Cw_dis_m0_4 dis_m0_4 VSS {cw}
Cw_dis_m0_5 dis_m0_5 VSS {cw}
Cw_dis_m0_6 dis_m0_6 VSS {cw}
Cw_dis_m0_7 dis_m0_7 VSS {cw}
Cw_dis_m0_8 dis_m0_8 VSS {cw}
Cw_dis_m0_9 dis_m0_9 VSS {cw}
Cw_dis_m0_10 dis_m0_10 VSS {cw}
Cw_dis_m0_11 dis_m0_11 VSS {cw}
Cw_dis_m0_12 dis_m0_12 VSS {cw}
Cw_dis_m0_13 dis_m0_13 VSS {cw}
Cw_dis_m0_14 dis_m0_14 VSS {cw}
Cw_dis_m0_15 dis_m0_15 VSS {cw}
Cw_dis_m1_0 dis_m1_0 VSS {cw}
Cw_dis_m1_1 dis_m1_1 VSS {cw}
Cw_dis_m1_2 dis_m1_2 VSS {cw}
Cw_dis_m1_3 dis_m1_3 VSS {cw}
Cw_dis_m1_4 dis_m1_4 VSS {cw}
Cw_dis_m1_5 dis_m1_5 VSS {cw}
Cw_dis_m1_6 dis_m1_6 VSS {cw}
Cw_dis_m1_7 dis_m1_7 VSS {cw}
Cw_dis_m2_0 dis_m2_0 VSS {cw}
Cw_dis_m2_1 dis_m2_1 VSS {cw}
Cw_dis_m2_2 dis_m2_2 VSS {cw}
Cw_dis_m2_3 dis_m2_3 VSS {cw}
Cw_dis_m3_0 dis_m3_0 VSS {cw}
Cw_dis_m3_1 dis_m3_1 VSS {cw}
Cw_dis_tap dis_tap VSS {cw}
Cw_dis_tail dis_tail VSS {cw}
Cw_dis_oa dis_oa VSS {cw}
Cw_dis_ob dis_ob VSS {cw}
Cw_dis_drive dis_drive VSS {cw}
Cw_dis_cz dis_cz VSS {cw}
Cw_dis_level dis_level VSS {cw}
Cw_dis_br0 dis_br0 VSS {cw}
Cw_dis_br1 dis_br1 VSS {cw}
Cw_dis_br2 dis_br2 VSS {cw}
Cw_dis_br3 dis_br3 VSS {cw}
Cw_dis_br4 dis_br4 VSS {cw}
Cw_dis_br5 dis_br5 VSS {cw}
Cw_dis_br6 dis_br6 VSS {cw}
Cw_dis_br7 dis_br7 VSS {cw}
Cw_chg_off chg_off VSS {cw}
Cw_chg_fine chg_fine VSS {cw}
Cw_dis_fine dis_fine VSS {cw}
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
Cw_hold_n hold_n VSS {cw}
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
