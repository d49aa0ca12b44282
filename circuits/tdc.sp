* Inverter-chain TDC, 48 stages sampled by latches that close a fixed time after REF rises

* chain stage
.subckt tdc_inv A Y VDD VSS
* 4 and 3 fins at 42n: 7.0 ps into the next stage, a sampler and cw at tt
* The extra p fin evens rise and fall delays to within 0.4 ps, and 42n is kept for matching.
Np Y A VDD VDD pmos_lvt nfin=4 l=42n
Nn Y A VSS VSS nmos_lvt nfin=3 l=42n
Cw_y Y VSS {cw}
.ends tdc_inv

* latch, transparent while TRACK is high
.subckt tdc_latch D TRACK TRACK_B Q QB VDD VSS
* 2 fins: s follows D within a few ps, which keeps rising and falling taps sampling together
* over corners (within 0.5 ps at tt and 1.4 ps at ss)
Ndp up D VDD VDD pmos_lvt nfin=2 l=21n
Ncp s TRACK_B up VDD pmos_lvt nfin=2 l=21n
Ncn s TRACK down VSS nmos_lvt nfin=2 l=21n
Ndn down D VSS VSS nmos_lvt nfin=2 l=21n

* 1 fin: the outputs drive only the logic inputs
Nap Q s VDD VDD pmos_lvt nfin=1 l=21n
Nan Q s VSS VSS nmos_lvt nfin=1 l=21n
Nbp QB Q VDD VDD pmos_lvt nfin=1 l=21n
Nbn QB Q VSS VSS nmos_lvt nfin=1 l=21n

* feedback gate, 1 fin: closes the loop only while TRACK is low, so writes never fight it
Nfn s TRACK_B QB VSS nmos_lvt nfin=1 l=21n
Nfp s TRACK QB VDD pmos_lvt nfin=1 l=21n

Cw_up up VSS {cw}
Cw_down down VSS {cw}
Cw_s s VSS {cw}
Cw_q Q VSS {cw}
Cw_qb QB VSS {cw}
.ends tdc_latch

.subckt tdc FB CKL SEL REF Q47 Q46 Q45 Q44 Q43 Q42 Q41 Q40 Q39 Q38 Q37 Q36 Q35 Q34 Q33 Q32 Q31 Q30 Q29 Q28 Q27 Q26 Q25 Q24 Q23 Q22 Q21 Q20 Q19 Q18 Q17 Q16 Q15 Q14 Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 VDD VSS

* input select
* Two identical tristate inverters share mux_b, so FB and CKL see the same delay.
* 1 fin: static select
Nsp sel_b SEL VDD VDD pmos_lvt nfin=1 l=21n
Nsn sel_b SEL VSS VSS nmos_lvt nfin=1 l=21n
* 2 fins: about one stage delay into the mux inverter
Nfp1 fb_up FB VDD VDD pmos_lvt nfin=2 l=21n
Nfp2 mux_b SEL fb_up VDD pmos_lvt nfin=2 l=21n
Nfn2 mux_b sel_b fb_down VSS nmos_lvt nfin=2 l=21n
Nfn1 fb_down FB VSS VSS nmos_lvt nfin=2 l=21n
Ncp1 ckl_up CKL VDD VDD pmos_lvt nfin=2 l=21n
Ncp2 mux_b sel_b ckl_up VDD pmos_lvt nfin=2 l=21n
Ncn2 mux_b SEL ckl_down VSS nmos_lvt nfin=2 l=21n
Ncn1 ckl_down CKL VSS VSS nmos_lvt nfin=2 l=21n
Xmux mux_b mux VDD VSS tdc_inv
Cw_sel_b sel_b VSS {cw}
Cw_fb_up fb_up VSS {cw}
Cw_fb_down fb_down VSS {cw}
Cw_ckl_up ckl_up VSS {cw}
Cw_ckl_down ckl_down VSS {cw}
Cw_mux_b mux_b VSS {cw}

* sampling window
* The latches open on the REF rising edge and sample as the window closes. The window
* closes 503 ps after REF at tt (679 at ss, 388 at ff), later than an edge takes to reach
* the last tap (354 ps, 478 and 277), so the charge the latches kick into the chain as they
* open never lands on the edge being measured. With a 40 ps pulse that kick moved odd taps
* against even ones by up to 0.8 LSB, depending on the corner.
* 1 fin at 350n: four stages set the window length and track the chain over corners
Nw1p delay1 REF VDD VDD pmos_lvt nfin=1 l=350n
Nw1n delay1 REF VSS VSS nmos_lvt nfin=1 l=350n
Nw2p delay2 delay1 VDD VDD pmos_lvt nfin=1 l=350n
Nw2n delay2 delay1 VSS VSS nmos_lvt nfin=1 l=350n
Nw3p delay3 delay2 VDD VDD pmos_lvt nfin=1 l=350n
Nw3n delay3 delay2 VSS VSS nmos_lvt nfin=1 l=350n
Nw4p delay4 delay3 VDD VDD pmos_lvt nfin=1 l=350n
Nw4n delay4 delay3 VSS VSS nmos_lvt nfin=1 l=350n
* 1 fin at 21n: sharpens the slow edge before the gate
Nw5p delay5 delay4 VDD VDD pmos_lvt nfin=1 l=21n
Nw5n delay5 delay4 VSS VSS nmos_lvt nfin=1 l=21n
* 6 fins: drives the splitter inverter and, through the pass gate, the TRACK driver
Ngp1 window_b REF VDD VDD pmos_lvt nfin=6 l=21n
Ngp2 window_b delay5 VDD VDD pmos_lvt nfin=6 l=21n
Ngn1 window_b REF nand_mid VSS nmos_lvt nfin=6 l=21n
Ngn2 nand_mid delay5 VSS VSS nmos_lvt nfin=6 l=21n

* clock split
* An inverter and an always-on pass gate give TRACK and TRACK_B the same depth.
* 10-fin inverter against a 4-fin pass gate: TRACK_B closes 2 ps ahead of TRACK, which
* brings the odd and even sampling instants within 0.5 ps at tt (1.4 ps at ss, 0.1 at ff).
Nsa window window_b VDD VDD pmos_lvt nfin=10 l=21n
Nsb window window_b VSS VSS nmos_lvt nfin=10 l=21n
Nta window_tg VSS window_b VDD pmos_lvt nfin=4 l=21n
Ntb window_tg VDD window_b VSS nmos_lvt nfin=4 l=21n
* 24 fins: 144 fins of latch gates on each net, 5 to 7 ps edges at tt
Npp TRACK window_tg VDD VDD pmos_lvt nfin=24 l=21n
Npn TRACK window_tg VSS VSS nmos_lvt nfin=24 l=21n
Nbp TRACK_B window VDD VDD pmos_lvt nfin=24 l=21n
Nbn TRACK_B window VSS VSS nmos_lvt nfin=24 l=21n
Cw_delay1 delay1 VSS {cw}
Cw_delay2 delay2 VSS {cw}
Cw_delay3 delay3 VSS {cw}
Cw_delay4 delay4 VSS {cw}
Cw_delay5 delay5 VSS {cw}
Cw_window_b window_b VSS {cw}
Cw_nand_mid nand_mid VSS {cw}
Cw_window window VSS {cw}
Cw_window_tg window_tg VSS {cw}
Cw_track TRACK VSS {cw}
Cw_track_b TRACK_B VSS {cw}

* delay line
* Even taps fall and odd taps rise when a rising edge arrives. tap48 is a dummy that
* loads tap47 like the others.
Xd0 mux tap0 VDD VSS tdc_inv
Xd1 tap0 tap1 VDD VSS tdc_inv
Xd2 tap1 tap2 VDD VSS tdc_inv
Xd3 tap2 tap3 VDD VSS tdc_inv
Xd4 tap3 tap4 VDD VSS tdc_inv
Xd5 tap4 tap5 VDD VSS tdc_inv
Xd6 tap5 tap6 VDD VSS tdc_inv
Xd7 tap6 tap7 VDD VSS tdc_inv
Xd8 tap7 tap8 VDD VSS tdc_inv
Xd9 tap8 tap9 VDD VSS tdc_inv
Xd10 tap9 tap10 VDD VSS tdc_inv
Xd11 tap10 tap11 VDD VSS tdc_inv
Xd12 tap11 tap12 VDD VSS tdc_inv
Xd13 tap12 tap13 VDD VSS tdc_inv
Xd14 tap13 tap14 VDD VSS tdc_inv
Xd15 tap14 tap15 VDD VSS tdc_inv
Xd16 tap15 tap16 VDD VSS tdc_inv
Xd17 tap16 tap17 VDD VSS tdc_inv
Xd18 tap17 tap18 VDD VSS tdc_inv
Xd19 tap18 tap19 VDD VSS tdc_inv
Xd20 tap19 tap20 VDD VSS tdc_inv
Xd21 tap20 tap21 VDD VSS tdc_inv
Xd22 tap21 tap22 VDD VSS tdc_inv
Xd23 tap22 tap23 VDD VSS tdc_inv
Xd24 tap23 tap24 VDD VSS tdc_inv
Xd25 tap24 tap25 VDD VSS tdc_inv
Xd26 tap25 tap26 VDD VSS tdc_inv
Xd27 tap26 tap27 VDD VSS tdc_inv
Xd28 tap27 tap28 VDD VSS tdc_inv
Xd29 tap28 tap29 VDD VSS tdc_inv
Xd30 tap29 tap30 VDD VSS tdc_inv
Xd31 tap30 tap31 VDD VSS tdc_inv
Xd32 tap31 tap32 VDD VSS tdc_inv
Xd33 tap32 tap33 VDD VSS tdc_inv
Xd34 tap33 tap34 VDD VSS tdc_inv
Xd35 tap34 tap35 VDD VSS tdc_inv
Xd36 tap35 tap36 VDD VSS tdc_inv
Xd37 tap36 tap37 VDD VSS tdc_inv
Xd38 tap37 tap38 VDD VSS tdc_inv
Xd39 tap38 tap39 VDD VSS tdc_inv
Xd40 tap39 tap40 VDD VSS tdc_inv
Xd41 tap40 tap41 VDD VSS tdc_inv
Xd42 tap41 tap42 VDD VSS tdc_inv
Xd43 tap42 tap43 VDD VSS tdc_inv
Xd44 tap43 tap44 VDD VSS tdc_inv
Xd45 tap44 tap45 VDD VSS tdc_inv
Xd46 tap45 tap46 VDD VSS tdc_inv
Xd47 tap46 tap47 VDD VSS tdc_inv
Xd48 tap47 tap48 VDD VSS tdc_inv

* samplers
* An odd tap is high once the edge has passed, so its Q is the latch Q. An even tap is low,
* so it takes QB.
Xs0 tap0 TRACK TRACK_B spare0 Q0 VDD VSS tdc_latch
Xs1 tap1 TRACK TRACK_B Q1 spare1 VDD VSS tdc_latch
Xs2 tap2 TRACK TRACK_B spare2 Q2 VDD VSS tdc_latch
Xs3 tap3 TRACK TRACK_B Q3 spare3 VDD VSS tdc_latch
Xs4 tap4 TRACK TRACK_B spare4 Q4 VDD VSS tdc_latch
Xs5 tap5 TRACK TRACK_B Q5 spare5 VDD VSS tdc_latch
Xs6 tap6 TRACK TRACK_B spare6 Q6 VDD VSS tdc_latch
Xs7 tap7 TRACK TRACK_B Q7 spare7 VDD VSS tdc_latch
Xs8 tap8 TRACK TRACK_B spare8 Q8 VDD VSS tdc_latch
Xs9 tap9 TRACK TRACK_B Q9 spare9 VDD VSS tdc_latch
Xs10 tap10 TRACK TRACK_B spare10 Q10 VDD VSS tdc_latch
Xs11 tap11 TRACK TRACK_B Q11 spare11 VDD VSS tdc_latch
Xs12 tap12 TRACK TRACK_B spare12 Q12 VDD VSS tdc_latch
Xs13 tap13 TRACK TRACK_B Q13 spare13 VDD VSS tdc_latch
Xs14 tap14 TRACK TRACK_B spare14 Q14 VDD VSS tdc_latch
Xs15 tap15 TRACK TRACK_B Q15 spare15 VDD VSS tdc_latch
Xs16 tap16 TRACK TRACK_B spare16 Q16 VDD VSS tdc_latch
Xs17 tap17 TRACK TRACK_B Q17 spare17 VDD VSS tdc_latch
Xs18 tap18 TRACK TRACK_B spare18 Q18 VDD VSS tdc_latch
Xs19 tap19 TRACK TRACK_B Q19 spare19 VDD VSS tdc_latch
Xs20 tap20 TRACK TRACK_B spare20 Q20 VDD VSS tdc_latch
Xs21 tap21 TRACK TRACK_B Q21 spare21 VDD VSS tdc_latch
Xs22 tap22 TRACK TRACK_B spare22 Q22 VDD VSS tdc_latch
Xs23 tap23 TRACK TRACK_B Q23 spare23 VDD VSS tdc_latch
Xs24 tap24 TRACK TRACK_B spare24 Q24 VDD VSS tdc_latch
Xs25 tap25 TRACK TRACK_B Q25 spare25 VDD VSS tdc_latch
Xs26 tap26 TRACK TRACK_B spare26 Q26 VDD VSS tdc_latch
Xs27 tap27 TRACK TRACK_B Q27 spare27 VDD VSS tdc_latch
Xs28 tap28 TRACK TRACK_B spare28 Q28 VDD VSS tdc_latch
Xs29 tap29 TRACK TRACK_B Q29 spare29 VDD VSS tdc_latch
Xs30 tap30 TRACK TRACK_B spare30 Q30 VDD VSS tdc_latch
Xs31 tap31 TRACK TRACK_B Q31 spare31 VDD VSS tdc_latch
Xs32 tap32 TRACK TRACK_B spare32 Q32 VDD VSS tdc_latch
Xs33 tap33 TRACK TRACK_B Q33 spare33 VDD VSS tdc_latch
Xs34 tap34 TRACK TRACK_B spare34 Q34 VDD VSS tdc_latch
Xs35 tap35 TRACK TRACK_B Q35 spare35 VDD VSS tdc_latch
Xs36 tap36 TRACK TRACK_B spare36 Q36 VDD VSS tdc_latch
Xs37 tap37 TRACK TRACK_B Q37 spare37 VDD VSS tdc_latch
Xs38 tap38 TRACK TRACK_B spare38 Q38 VDD VSS tdc_latch
Xs39 tap39 TRACK TRACK_B Q39 spare39 VDD VSS tdc_latch
Xs40 tap40 TRACK TRACK_B spare40 Q40 VDD VSS tdc_latch
Xs41 tap41 TRACK TRACK_B Q41 spare41 VDD VSS tdc_latch
Xs42 tap42 TRACK TRACK_B spare42 Q42 VDD VSS tdc_latch
Xs43 tap43 TRACK TRACK_B Q43 spare43 VDD VSS tdc_latch
Xs44 tap44 TRACK TRACK_B spare44 Q44 VDD VSS tdc_latch
Xs45 tap45 TRACK TRACK_B Q45 spare45 VDD VSS tdc_latch
Xs46 tap46 TRACK TRACK_B spare46 Q46 VDD VSS tdc_latch
Xs47 tap47 TRACK TRACK_B Q47 spare47 VDD VSS tdc_latch

.ends tdc
