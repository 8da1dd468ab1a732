* ==============================================================================
* sampling_switch.spice
* Complementary top-plate sampling switch with dummies
* ==============================================================================

.subckt sampling_switch in top sample vdda vssa

* ------------------------------------------------------------------------------
* Second phase
* ------------------------------------------------------------------------------

xphase_p  sampleb  sample  vdda  vdda  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  nf=1
xphase_n  sampleb  sample  vssa  vssa  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------

* The NMOS is long because it leaks with zero gate drive when the top plate
* falls to ground during a conversion while the input stays up to 0.9 V.
xswitch_n  in  sample   top  vssa  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.5   ad=0.29  as=0.29  pd=2.58  ps=2.58  nf=1
xswitch_p  in  sampleb  top  vdda  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58  nf=1

* ------------------------------------------------------------------------------
* Charge-injection dummies
* ------------------------------------------------------------------------------

* Half size, source and drain on the top plate, driven by the opposite phase
xdummy_n  top  sampleb  top  vssa  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.5   ad=0.145  as=0.145  pd=1.58  ps=1.58  nf=1
xdummy_p  top  sample   top  vdda  sky130_fd_pr__pfet_01v8_lvt  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1

.ends sampling_switch
