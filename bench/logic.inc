* ==============================================================================
* logic.inc
* Conversion control in d_cosim with its bridges
* ==============================================================================

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* Logic input pin on the decision
xcomp_pin outp 0 0 vddd vddd comp_pin_y sky130_fd_sc_hd__inv_1

* The clock and the decision share one bridge model, so the decision keeps
* its hold margin over the clock edge inside the logic.
abridge_in [rst_n outp clk] [rst_n_d comp_d clk_d] logic_in
.model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p)

* ------------------------------------------------------------------------------
* Conversion control
* ------------------------------------------------------------------------------

* Vector order is fixed by the shell: rst_n comp clk in, then sample en
* dacp6..dacp0 dacn6..dacn0 code7..code0 eoc out. The model takes no sim_args,
* because a string vector makes ngspice lower the case of the whole line, and
* the path of the shared object with it.
acontrol [rst_n_d comp_d clk_d]
+ [sample_d en_d
+  dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d
+  dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d
+  code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d eoc_d]
+ sar_shell
.model sar_shell d_cosim (simulation="$ROOT/build/logic/sar_shell.so" delay=300p)

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

abridge_out
+ [sample_d en_d
+  dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d
+  dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d]
+ [sample_pin en_pin
+  dacp6_pin dacp5_pin dacp4_pin dacp3_pin dacp2_pin dacp1_pin dacp0_pin
+  dacn6_pin dacn5_pin dacn4_pin dacn3_pin dacn2_pin dacn1_pin dacn0_pin]
+ logic_out
abridge_code
+ [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d eoc_d]
+ [code7 code6 code5 code4 code3 code2 code1 code0 eoc]
+ logic_out
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=200p)

* Output drivers
xsample_buffer sample_pin 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
xen_buffer     en_pin     0 0 vddd vddd en     sky130_fd_sc_hd__buf_2
xdacp6_buffer  dacp6_pin  0 0 vddd vddd dacp6  sky130_fd_sc_hd__buf_2
xdacp5_buffer  dacp5_pin  0 0 vddd vddd dacp5  sky130_fd_sc_hd__buf_2
xdacp4_buffer  dacp4_pin  0 0 vddd vddd dacp4  sky130_fd_sc_hd__buf_2
xdacp3_buffer  dacp3_pin  0 0 vddd vddd dacp3  sky130_fd_sc_hd__buf_2
xdacp2_buffer  dacp2_pin  0 0 vddd vddd dacp2  sky130_fd_sc_hd__buf_2
xdacp1_buffer  dacp1_pin  0 0 vddd vddd dacp1  sky130_fd_sc_hd__buf_2
xdacp0_buffer  dacp0_pin  0 0 vddd vddd dacp0  sky130_fd_sc_hd__buf_2
xdacn6_buffer  dacn6_pin  0 0 vddd vddd dacn6  sky130_fd_sc_hd__buf_2
xdacn5_buffer  dacn5_pin  0 0 vddd vddd dacn5  sky130_fd_sc_hd__buf_2
xdacn4_buffer  dacn4_pin  0 0 vddd vddd dacn4  sky130_fd_sc_hd__buf_2
xdacn3_buffer  dacn3_pin  0 0 vddd vddd dacn3  sky130_fd_sc_hd__buf_2
xdacn2_buffer  dacn2_pin  0 0 vddd vddd dacn2  sky130_fd_sc_hd__buf_2
xdacn1_buffer  dacn1_pin  0 0 vddd vddd dacn1  sky130_fd_sc_hd__buf_2
xdacn0_buffer  dacn0_pin  0 0 vddd vddd dacn0  sky130_fd_sc_hd__buf_2
