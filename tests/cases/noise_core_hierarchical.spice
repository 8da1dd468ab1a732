* Hand-written hierarchical core in the style of the schematic, in upper
* case and with a continued line, whose comparator takes topp on inn
.SUBCKT COMPARATOR INP INN CLKC OUTP OUTN VDDA VSSA
XTAIL TAIL CLKC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 NF=1
XPAIR_P1 FIRST_P INP TAIL VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 NF=1
XPAIR_P2 FIRST_P INP TAIL VDDA sky130_fd_pr__pfet_01v8_lvt
+ W=8 L=1 NF=1
XPAIR_N1 FIRST_N INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 NF=1
XPAIR_N2 FIRST_N INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 NF=1
XLATCH_PP LATCH_P LATCH_N FIRST_P VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 NF=1
XLATCH_PN LATCH_N LATCH_P FIRST_N VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 NF=1
CWIRE_TAIL TAIL VSSA 4f
.ENDS COMPARATOR

.SUBCKT CORE VINP VINN TOPP TOPN CLK EN SAMPLE OUTP OUTN VDDA VSSA
XCOMPARATOR TOPN TOPP CLKC DECISION_P DECISION_N VDDA VSSA COMPARATOR
XDUMMY TOPP VDDA TOPP VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 NF=1
CWIRE_TOPP TOPP VSSA 15f
.ENDS CORE
