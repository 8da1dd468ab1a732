fulsar supply ripple bench: ten DC inputs converted clean and disturbed
* ==============================================================================
* converter_ripple.sp
* Ten DC inputs, clean and under supply disturbance
* ==============================================================================

.include ../circuit/fulsar.spice
.include logic.inc

* disturbance scales the supply disturbance, and shift_lsb moves every input
* of the disturbed half, so that the figure can be checked against a known
* input change with the disturbance off
.param disturbance = 1
.param shift_lsb   = 0

* ------------------------------------------------------------------------------
* Supplies and disturbance
* ------------------------------------------------------------------------------

* VDDA and VDDD ride one disturbance from frame 11 on: a 50 mV sine at
* 113 kHz and a 50 mV droop of 1.3 us every 7.3 us with 5 ns edges. No two of
* the periods (sine, droop, 10 us frame, 1 us clock) are in a small ratio, so
* each conversion meets the disturbance at another phase, the droops land on
* every part of the sine, and their edges walk through the clock cycle into
* two evaluations (frames 17 and 18).
vdda           vdda           supply_ripple  {vdd}
vddd           vddd           supply_ripple  {vdd}
vripple_sine   supply_ripple  supply_droop   sin(0 {0.05*disturbance} 113k 111u)
vripple_droop  supply_droop   0              pulse(0 {-0.05*disturbance} 111.503u 5n 5n 1.3u 7.3u)

* ------------------------------------------------------------------------------
* Reference, clock and reset
* ------------------------------------------------------------------------------

* The reference is not disturbed, because the codes are ratiometric to it
vref_source  vref_drive  0  {vref}
rref         vref_drive  vref  100
vclock       clk_drive   0  pulse(0 {vdd} 0 2n 2n 498n 1u)
rclock       clk_drive   clk  100
vreset       rst_drive   0  pwl(0 0 500n 0 502n {vdd})
rreset       rst_drive   rst_n  100

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------

xdut vinp vinn vref clk en sample
+ dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ outp outn vdda 0 fulsar

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* The ten inputs of the converter bench, in its order, in frames 1 to 10
* (clean) and again in frames 12 to 21 (disturbed). Frames 0 and 11 hold the
* input that precedes frame 1, so both halves track from the same level.
.param lsb    = {2*vref/256}
.param code0  = 242
.param code1  = 13
.param code2  = 242
.param code3  = 38
.param code4  = 217
.param code5  = 64
.param code6  = 191
.param code7  = 89
.param code8  = 166
.param code9  = 115
.param code10 = 140
.func  vdiff(c) {(c - 127.5)*lsb}
.func  vp(c)    {vref/2 + vdiff(c)/2}
.func  vn(c)    {vref/2 - vdiff(c)/2}
.func  sp(c)    {vp(c + shift_lsb)}
.func  sn(c)    {vn(c + shift_lsb)}

.csparam vref_level   = {vref}
.csparam vdd_level    = {vdd}
.csparam input_code_0 = {code1}
.csparam input_code_1 = {code2}
.csparam input_code_2 = {code3}
.csparam input_code_3 = {code4}
.csparam input_code_4 = {code5}
.csparam input_code_5 = {code6}
.csparam input_code_6 = {code7}
.csparam input_code_7 = {code8}
.csparam input_code_8 = {code9}
.csparam input_code_9 = {code10}

vinp_source vinp_drive 0 pwl(0 {vp(code0)}
+  10.95u {vp(code0)}   11u {vp(code1)}    20.95u {vp(code1)}   21u {vp(code2)}
+  30.95u {vp(code2)}   31u {vp(code3)}    40.95u {vp(code3)}   41u {vp(code4)}
+  50.95u {vp(code4)}   51u {vp(code5)}    60.95u {vp(code5)}   61u {vp(code6)}
+  70.95u {vp(code6)}   71u {vp(code7)}    80.95u {vp(code7)}   81u {vp(code8)}
+  90.95u {vp(code8)}   91u {vp(code9)}   100.95u {vp(code9)}  101u {vp(code10)}
+ 110.95u {vp(code10)} 111u {sp(code0)}   120.95u {sp(code0)}  121u {sp(code1)}
+ 130.95u {sp(code1)}  131u {sp(code2)}   140.95u {sp(code2)}  141u {sp(code3)}
+ 150.95u {sp(code3)}  151u {sp(code4)}   160.95u {sp(code4)}  161u {sp(code5)}
+ 170.95u {sp(code5)}  171u {sp(code6)}   180.95u {sp(code6)}  181u {sp(code7)}
+ 190.95u {sp(code7)}  191u {sp(code8)}   200.95u {sp(code8)}  201u {sp(code9)}
+ 210.95u {sp(code9)}  211u {sp(code10)})
vinn_source vinn_drive 0 pwl(0 {vn(code0)}
+  10.95u {vn(code0)}   11u {vn(code1)}    20.95u {vn(code1)}   21u {vn(code2)}
+  30.95u {vn(code2)}   31u {vn(code3)}    40.95u {vn(code3)}   41u {vn(code4)}
+  50.95u {vn(code4)}   51u {vn(code5)}    60.95u {vn(code5)}   61u {vn(code6)}
+  70.95u {vn(code6)}   71u {vn(code7)}    80.95u {vn(code7)}   81u {vn(code8)}
+  90.95u {vn(code8)}   91u {vn(code9)}   100.95u {vn(code9)}  101u {vn(code10)}
+ 110.95u {vn(code10)} 111u {sn(code0)}   120.95u {sn(code0)}  121u {sn(code1)}
+ 130.95u {sn(code1)}  131u {sn(code2)}   140.95u {sn(code2)}  141u {sn(code3)}
+ 150.95u {sn(code3)}  151u {sn(code4)}   160.95u {sn(code4)}  161u {sn(code5)}
+ 170.95u {sn(code5)}  171u {sn(code6)}   180.95u {sn(code6)}  181u {sn(code7)}
+ 190.95u {sn(code7)}  191u {sn(code8)}   200.95u {sn(code8)}  201u {sn(code9)}
+ 210.95u {sn(code9)}  211u {sn(code10)})
rinp vinp_drive vinp 1k
rinn vinn_drive vinn 1k

.tran 5n 223u

.control
save v(xdut.topp) v(xdut.topn) v(vdda) v(vddd) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run

* Disturbance as applied over frames 11 to 21
meas tran vdda_low  min v(vdda) from=111u to=221u
meas tran vdda_high max v(vdda) from=111u to=221u
meas tran vddd_low  min v(vddd) from=111u to=221u
meas tran vddd_high max v(vddd) from=111u to=221u
let vdda_disturbance_mv = 1000*(vdda_high - vdd_level)
if 1000*(vdd_level - vdda_low) > vdda_disturbance_mv
  let vdda_disturbance_mv = 1000*(vdd_level - vdda_low)
end
let vddd_disturbance_mv = 1000*(vddd_high - vdd_level)
if 1000*(vdd_level - vddd_low) > vddd_disturbance_mv
  let vddd_disturbance_mv = 1000*(vdd_level - vddd_low)
end
print vdda_disturbance_mv
print vddd_disturbance_mv

* Code and final residue of each input, clean and disturbed. Frame k starts
* at 1 + 10k us. Its last bank step is taken 9 us in, and the residue is read
* 450 ns later with the comparator still in reset. The code is read in the
* next frame's sample phase.
let lsb = 2*vref_level/256
let top_difference = v(xdut.topp) - v(xdut.topn)
let input = 0
while input < 10
  let input_lsb = input_code_$&input - 127.5
  echo "input_lsb_$&input = $&input_lsb"
  let half = 0
  while half < 2
    let frame = input + 1 + 11*half
    let residue_time = 10.45e-6 + 10e-6*frame
    let read_time = 12.5e-6 + 10e-6*frame
    let residue = -10
    meas tran residue find top_difference at=$&residue_time
    let residue_lsb = residue/lsb
    let code = 0
    let bit = 0
    while bit < 8
      let level = -1
      meas tran level find v(code$&bit) at=$&read_time
      if level > vdd_level*0.9
        let code = code + 2^bit
      else
        if level > vdd_level*0.1
          let code = 1000
        end
      end
      let bit = bit + 1
    end
    if half = 0
      echo "clean_code_$&input = $&code"
      echo "clean_residue_$&input = $&residue_lsb"
    else
      echo "disturbed_code_$&input = $&code"
      echo "disturbed_residue_$&input = $&residue_lsb"
    end
    let half = half + 1
  end
  let input = input + 1
end
echo "inputs_read = 10"
.endc
