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
Nref IREF IREF VSS VSS nmos_lvt nfin=20 l=42n $ 20 fins: 0.5 uA a coarse unit from 10 uA, 42 nm for matching

* charge DAC, coarse part: binary NMOS sinks
Ncsink0 csink0 IREF VSS VSS nmos_lvt nfin=1 l=42n $ 1 fin a unit, 42 nm as the reference
Ncsink1 csink1 IREF VSS VSS nmos_lvt nfin=2 l=42n
Ncsink2 csink2 IREF VSS VSS nmos_lvt nfin=4 l=42n
Ncsink3 csink3 IREF VSS VSS nmos_lvt nfin=8 l=42n
Ncsink4 csink4 IREF VSS VSS nmos_lvt nfin=16 l=42n
Ncsink5 csink5 IREF VSS VSS nmos_lvt nfin=32 l=42n
Ncsink6 csink6 IREF VSS VSS nmos_lvt nfin=64 l=42n
Ncsink7 csink7 IREF VSS VSS nmos_lvt nfin=128 l=42n
Nsi0 chg_sum ICHG5 csink0 VSS nmos_lvt nfin=1 l=21n $ switches of about a quarter of the sink, under 20 mV drop
Nsi1 chg_sum ICHG6 csink1 VSS nmos_lvt nfin=1 l=21n
Nsi2 chg_sum ICHG7 csink2 VSS nmos_lvt nfin=1 l=21n
Nsi3 chg_sum ICHG8 csink3 VSS nmos_lvt nfin=2 l=21n
Nsi4 chg_sum ICHG9 csink4 VSS nmos_lvt nfin=4 l=21n
Nsi5 chg_sum ICHG10 csink5 VSS nmos_lvt nfin=8 l=21n
Nsi6 chg_sum ICHG11 csink6 VSS nmos_lvt nfin=16 l=21n
Nsi7 chg_sum ICHG12 csink7 VSS nmos_lvt nfin=32 l=21n

* charge DAC, fine part: 100-unit NMOS reference against 84 units plus switched 1 to 16
Npa chg_sum chg_sum VDD VDD pmos_lvt nfin=32 l=42n $ 32 fins: VSG under 0.4 V at 130 uA
Npb chg_ref chg_sum VDD VDD pmos_lvt nfin=32 l=42n
Nfr chg_ref chg_ref VSS VSS nmos_lvt nfin=100 l=42n $ 100 fins: one fin is 1 % of the coarse current
Nfo chg_fine chg_ref VSS VSS nmos_lvt nfin=84 l=42n $ 84 fins: fine code 16 gives the coarse current
Nfl0 chg_fine chg_ref cleg0 VSS nmos_lvt nfin=1 l=42n
Nfl1 chg_fine chg_ref cleg1 VSS nmos_lvt nfin=2 l=42n
Nfl2 chg_fine chg_ref cleg2 VSS nmos_lvt nfin=4 l=42n
Nfl3 chg_fine chg_ref cleg3 VSS nmos_lvt nfin=8 l=42n
Nfl4 chg_fine chg_ref cleg4 VSS nmos_lvt nfin=16 l=42n
Nfs0 cleg0 ICHG0 VSS VSS nmos_lvt nfin=2 l=21n $ twice the leg: drop under 3 mV
Nfs1 cleg1 ICHG1 VSS VSS nmos_lvt nfin=4 l=21n
Nfs2 cleg2 ICHG2 VSS VSS nmos_lvt nfin=8 l=21n
Nfs3 cleg3 ICHG3 VSS VSS nmos_lvt nfin=16 l=21n
Nfs4 cleg4 ICHG4 VSS VSS nmos_lvt nfin=32 l=21n

* charge output, a small mirror switched in its source so little charge follows a packet
* The replica under the diode copies the drop of the packet switch, so the ratio holds.
Npcr chg_top VSS VDD VDD pmos_lvt nfin=24 l=21n $ 24 fins: as the packet switch
Npc chg_fine chg_fine chg_top VDD pmos_lvt nfin=24 l=42n $ 24 fins: 0.2 V of headroom under the upper trip at ss
Npo ramp chg_fine chg_src VDD pmos_lvt nfin=24 l=42n
Npsw chg_src chg_off VDD VDD pmos_lvt nfin=24 l=21n $ 24 fins: 30 mV drop at 60 uA

* discharge DAC, coarse part
Ndsink0 dsink0 IREF VSS VSS nmos_lvt nfin=1 l=42n
Ndsink1 dsink1 IREF VSS VSS nmos_lvt nfin=2 l=42n
Ndsink2 dsink2 IREF VSS VSS nmos_lvt nfin=4 l=42n
Ndsink3 dsink3 IREF VSS VSS nmos_lvt nfin=8 l=42n
Ndsink4 dsink4 IREF VSS VSS nmos_lvt nfin=16 l=42n
Ndsink5 dsink5 IREF VSS VSS nmos_lvt nfin=32 l=42n
Ndsink6 dsink6 IREF VSS VSS nmos_lvt nfin=64 l=42n
Ndsink7 dsink7 IREF VSS VSS nmos_lvt nfin=128 l=42n
Nsd0 dis_ref IDIS5 dsink0 VSS nmos_lvt nfin=1 l=21n
Nsd1 dis_ref IDIS6 dsink1 VSS nmos_lvt nfin=1 l=21n
Nsd2 dis_ref IDIS7 dsink2 VSS nmos_lvt nfin=1 l=21n
Nsd3 dis_ref IDIS8 dsink3 VSS nmos_lvt nfin=2 l=21n
Nsd4 dis_ref IDIS9 dsink4 VSS nmos_lvt nfin=4 l=21n
Nsd5 dis_ref IDIS10 dsink5 VSS nmos_lvt nfin=8 l=21n
Nsd6 dis_ref IDIS11 dsink6 VSS nmos_lvt nfin=16 l=21n
Nsd7 dis_ref IDIS12 dsink7 VSS nmos_lvt nfin=32 l=21n

* discharge DAC, fine part on the PMOS side, then an NMOS mirror to C1
Npdd dis_ref dis_ref VDD VDD pmos_lvt nfin=100 l=42n $ 100 fins: one fin is 1 % of the coarse current
Npf dis_bias dis_ref VDD VDD pmos_lvt nfin=84 l=42n $ 84 fins: fine code 16 gives the coarse current
Npm0 dis_bias dleg0 VDD VDD pmos_lvt nfin=1 l=42n
Npm1 dis_bias dleg1 VDD VDD pmos_lvt nfin=2 l=42n
Npm2 dis_bias dleg2 VDD VDD pmos_lvt nfin=4 l=42n
Npm3 dis_bias dleg3 VDD VDD pmos_lvt nfin=8 l=42n
Npm4 dis_bias dleg4 VDD VDD pmos_lvt nfin=16 l=42n
Ntd0 dleg0 IDIS0 dis_ref VSS nmos_lvt nfin=1 l=21n $ static gate switches, 1 fin each
Ntd1 dleg1 IDIS1 dis_ref VSS nmos_lvt nfin=1 l=21n
Ntd2 dleg2 IDIS2 dis_ref VSS nmos_lvt nfin=1 l=21n
Ntd3 dleg3 IDIS3 dis_ref VSS nmos_lvt nfin=1 l=21n
Ntd4 dleg4 IDIS4 dis_ref VSS nmos_lvt nfin=1 l=21n
Nud0 dleg0 IDIS0 VDD VDD pmos_lvt nfin=1 l=21n
Nud1 dleg1 IDIS1 VDD VDD pmos_lvt nfin=1 l=21n
Nud2 dleg2 IDIS2 VDD VDD pmos_lvt nfin=1 l=21n
Nud3 dleg3 IDIS3 VDD VDD pmos_lvt nfin=1 l=21n
Nud4 dleg4 IDIS4 VDD VDD pmos_lvt nfin=1 l=21n
Ndd dis_bias dis_bias dis_bot VSS nmos_lvt nfin=24 l=42n $ 24 fins: 0.2 V of headroom over the lower trip at ss
Nddr dis_bot VDD VSS VSS nmos_lvt nfin=24 l=21n $ 24 fins: as the packet switch
Nout ramp dis_bias dis_src VSS nmos_lvt nfin=24 l=42n
Nnsw dis_src dis_on VSS VSS nmos_lvt nfin=24 l=21n $ 24 fins: 30 mV drop at 60 uA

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
Cw_csink0 csink0 VSS {cw}
Cw_csink1 csink1 VSS {cw}
Cw_csink2 csink2 VSS {cw}
Cw_csink3 csink3 VSS {cw}
Cw_csink4 csink4 VSS {cw}
Cw_csink5 csink5 VSS {cw}
Cw_csink6 csink6 VSS {cw}
Cw_csink7 csink7 VSS {cw}
Cw_chg_sum chg_sum VSS {cw}
Cw_chg_ref chg_ref VSS {cw}
Cw_chg_fine chg_fine VSS {cw}
Cw_chg_top chg_top VSS {cw}
Cw_chg_src chg_src VSS {cw}
Cw_cleg0 cleg0 VSS {cw}
Cw_cleg1 cleg1 VSS {cw}
Cw_cleg2 cleg2 VSS {cw}
Cw_cleg3 cleg3 VSS {cw}
Cw_cleg4 cleg4 VSS {cw}
Cw_chg_off chg_off VSS {cw}
Cw_dsink0 dsink0 VSS {cw}
Cw_dsink1 dsink1 VSS {cw}
Cw_dsink2 dsink2 VSS {cw}
Cw_dsink3 dsink3 VSS {cw}
Cw_dsink4 dsink4 VSS {cw}
Cw_dsink5 dsink5 VSS {cw}
Cw_dsink6 dsink6 VSS {cw}
Cw_dsink7 dsink7 VSS {cw}
Cw_dis_ref dis_ref VSS {cw}
Cw_dis_bias dis_bias VSS {cw}
Cw_dleg0 dleg0 VSS {cw}
Cw_dleg1 dleg1 VSS {cw}
Cw_dleg2 dleg2 VSS {cw}
Cw_dleg3 dleg3 VSS {cw}
Cw_dleg4 dleg4 VSS {cw}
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
