* ==============================================================================
* decision_latch.spice
* NAND set-reset latch holding the comparator decision
* ==============================================================================

* setb and resetb are the comparator's inverter outputs, both high in reset.
* The falling one sets the latch, which then holds through the reset phase.
.subckt decision_latch setb resetb q qb vdda vssa

* ------------------------------------------------------------------------------
* Set side
* ------------------------------------------------------------------------------

xset_pa  q       setb    vdda    vdda  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  nf=1
xset_pb  q       qb      vdda    vdda  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  nf=1
xset_na  q       setb    stack_s vssa  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  nf=1
xset_nb  stack_s qb      vssa    vssa  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  nf=1

* ------------------------------------------------------------------------------
* Reset side
* ------------------------------------------------------------------------------

xreset_pa  qb       resetb  vdda     vdda  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  nf=1
xreset_pb  qb       q       vdda     vdda  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  nf=1
xreset_na  qb       resetb  stack_r  vssa  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  nf=1
xreset_nb  stack_r  q       vssa     vssa  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  nf=1

.ends decision_latch
