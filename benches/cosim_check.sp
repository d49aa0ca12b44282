loop_core cosimulation check through d_cosim
* The core runs under d_cosim as loop_core_cosim, built by make -C rtl cosim. ngspice
* lowercases the file names in sim_args, so the build is placed in the run folder as
* loop_core.vvp. The instance form that works with the Icarus shim:
*   acore [rst_n ref q47 ... q0] [locked sat_high sat_low err6 ... err0 fine8 ... fine0] loopcore
*   .model loopcore d_cosim simulation="ivlng" sim_args=["loop_core.vvp"] delay=45p
* Nodes map to the Verilog ports in declaration order, most significant bit first, so the
* inputs fill in_upper[25:0] then in_lower[23:0], which together are loop_core's
* in[49:0], and the outputs fill out[18:0]. The shim garbles a port wider than 32 bits,
* which is why loop_core itself cannot be the top.

.include header.spice
.include cells.spice

* REF at 250 MHz, reset released in the low half of a REF cycle
Vref ref_a 0 PULSE(0 {vdd} 1n 15p 15p 1.985n 4n)
Vreset reset_a 0 PWL(0 0 11.5n 0 11.52n {vdd})

* Thermometer at position 30, q0 to q29 high
Vone one_a 0 {vdd}
Vzero zero_a 0 0

abridge [reset_a ref_a one_a zero_a] [rst_n ref q_one q_zero] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

* Loop core
* delay=45p stands for the clock-to-output delay of a kit flip-flop (DFFHQNx1, lvt, typical
* Liberty), instead of the 1 ns default.
acore [rst_n ref
+ q_zero q_zero q_zero q_zero q_zero q_zero q_zero q_zero q_zero
+ q_zero q_zero q_zero q_zero q_zero q_zero q_zero q_zero q_zero
+ q_one q_one q_one q_one q_one q_one q_one q_one q_one q_one q_one q_one q_one q_one q_one
+ q_one q_one q_one q_one q_one q_one q_one q_one q_one q_one q_one q_one q_one q_one q_one]
+ [locked_d sat_high_d sat_low_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d
+ fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d] loopcore
.model loopcore d_cosim simulation="ivlng" sim_args=["loop_core.vvp"] delay=45p

* Outputs back to analog
aout [locked_d sat_high_d sat_low_d err6_d err5_d err4_d err3_d err2_d err1_d err0_d
+ fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d]
+ [locked sat_high sat_low err6 err5 err4 err3 err2 err1 err0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p

.tran 2p 40n 0 2p
