* Hand-written flat core in the style of a Magic extraction, with the pair's
* source and drain swapped on some fingers and a shorted dummy on topp
.subckt core vinp vinn topp topn clk en sample outp outn vdda vssa
X0 xcomparator_tail clkc vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X1 xcomparator_first_p topp xcomparator_tail vdda sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X2 xcomparator_tail topn xcomparator_first_n vdda sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X3 xcomparator_tail topn xcomparator_first_n vdda sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X4 xcomparator_tail topp xcomparator_first_p vdda sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X5 xcomparator_first_n topn xcomparator_tail vdda sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X6 xcomparator_first_p topp xcomparator_tail vdda sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X7 xcomparator_first_n topn xcomparator_tail vdda sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X8 xcomparator_tail topp xcomparator_first_p vdda sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X9 xcomparator_tail topp xcomparator_tail vdda sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X10 vdda vdda xcomparator_tail vdda sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X11 xcomparator_latch_p xcomparator_latch_n xcomparator_first_p vdda sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X12 xcomparator_first_n xcomparator_latch_p xcomparator_latch_n vdda sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X13 xcomparator_latch_p xcomparator_latch_n vssa vssa sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X14 vssa xcomparator_latch_p xcomparator_latch_n vssa sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X15 topp sample vinp vssa sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X16 topp xswitch_p_sampleb topp vdda sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=1.16 ps=9.74 w=1 l=0.35
X17 topn sample vinn vssa sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Cw0 topp xcomparator_tail 4.1250e-15
Cw1 topn xcomparator_tail 4.0981e-15
Cw2 xcomparator_tail vdda 2.3516e-15
Cw3 xcomparator_first_p vssa 1.9210e-15
Cw4 xcomparator_first_n vssa 1.9377e-15
.ends core
