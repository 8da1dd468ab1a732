* ==============================================================================
* clock_buffer.spice
* Comparator clock gating and reset delay
* ==============================================================================

.subckt clock_buffer clk en clkc vdda vssa

* ------------------------------------------------------------------------------
* Reset delay chain
* ------------------------------------------------------------------------------

* Long channels set the delay, 1 ns or more at ff_1v98_85, so the comparator
* holds its decision past the edge on which the logic takes it.
xdelay1_p  delay1  clk     vdda  vdda  sky130_fd_pr__pfet_01v8  w=0.42  l=2  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
xdelay1_n  delay1  clk     vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=2  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
xdelay2_p  delay2  delay1  vdda  vdda  sky130_fd_pr__pfet_01v8  w=0.42  l=2  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
xdelay2_n  delay2  delay1  vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=2  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1

* en takes twice the delay. It changes just after a rising clk edge, so its
* delayed copy always moves while resetb is low and makes no glitch on clkc.
xenable1_p  enable1  en       vdda  vdda  sky130_fd_pr__pfet_01v8  w=0.42  l=2  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
xenable1_n  enable1  en       vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=2  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
xenable2_p  enable2  enable1  vdda  vdda  sky130_fd_pr__pfet_01v8  w=0.42  l=2  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
xenable2_n  enable2  enable1  vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=2  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
xenable3_p  enable3  enable2  vdda  vdda  sky130_fd_pr__pfet_01v8  w=0.42  l=2  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
xenable3_n  enable3  enable2  vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=2  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
xenable4_p  enable4  enable3  vdda  vdda  sky130_fd_pr__pfet_01v8  w=0.42  l=2  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
xenable4_n  enable4  enable3  vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=2  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1

* ------------------------------------------------------------------------------
* Reset gate
* ------------------------------------------------------------------------------

* resetb falls only once both clk and its delayed copy are high, and rises
* straight after clk falls, so only the start of the reset is delayed.
xnand1_pa  resetb  clk      vdda    vdda  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
xnand1_pb  resetb  delay2   vdda    vdda  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
xnand1_na  resetb  clk      stack1  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
xnand1_nb  stack1  delay2   vssa    vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1

* ------------------------------------------------------------------------------
* Enable gate and driver
* ------------------------------------------------------------------------------

* clkc = not (resetb and delayed en)
xnand2_pa  clkc    resetb   vdda    vdda  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  nf=1
xnand2_pb  clkc    enable4  vdda    vdda  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  nf=1
xnand2_na  clkc    resetb   stack2  vssa  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  nf=1
xnand2_nb  stack2  enable4  vssa    vssa  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58  nf=1

.ends clock_buffer
