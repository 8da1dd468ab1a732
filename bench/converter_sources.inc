* ==============================================================================
* converter_sources.inc
* Supplies, clock, reset and the converter instance
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, reference and clock
* ------------------------------------------------------------------------------

vdda        vdda      0 {vdd}
vddd        vddd      0 {vdd}
vref_source vref_drive 0 {vref}
rref        vref_drive vref 100
vclock      clk_drive 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclock      clk_drive clk 100
vreset      rst_drive 0 pwl(0 0 500n 0 502n {vdd})
rreset      rst_drive rst_n 100

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------

xdut vinp vinn vref clk en sample
+ dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ outp outn vdda 0 fulsar

