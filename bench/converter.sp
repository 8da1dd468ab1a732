fulsar converter bench: ten DC inputs on transistors
* ==============================================================================
* converter.sp
* Whole converter on transistors, ten DC inputs
* ==============================================================================

.include ../circuit/fulsar.spice
.include logic.inc
.include converter_sources.inc

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* Frame k starts at the rising clock edge at 1 + 10k us. Frame 0 is discarded.
* The inputs alternate between the ends of the range, so that incomplete
* tracking gives errors of both signs, which no offset fit can remove.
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
.csparam vdd_level  = {vdd}
.csparam vref_level = {vref}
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
.func  vp(c)    {vref/2 + vdiff(c)/2}
.func  vn(c)    {vref/2 - vdiff(c)/2}

vinp_source vinp_drive 0 pwl(0 {vp(code0)}
+ 10.95u {vp(code0)} 11u {vp(code1)}   20.95u {vp(code1)} 21u {vp(code2)}
+ 30.95u {vp(code2)} 31u {vp(code3)}   40.95u {vp(code3)} 41u {vp(code4)}
+ 50.95u {vp(code4)} 51u {vp(code5)}   60.95u {vp(code5)} 61u {vp(code6)}
+ 70.95u {vp(code6)} 71u {vp(code7)}   80.95u {vp(code7)} 81u {vp(code8)}
+ 90.95u {vp(code8)} 91u {vp(code9)}  100.95u {vp(code9)} 101u {vp(code10)})
vinn_source vinn_drive 0 pwl(0 {vn(code0)}
+ 10.95u {vn(code0)} 11u {vn(code1)}   20.95u {vn(code1)} 21u {vn(code2)}
+ 30.95u {vn(code2)} 31u {vn(code3)}   40.95u {vn(code3)} 41u {vn(code4)}
+ 50.95u {vn(code4)} 51u {vn(code5)}   60.95u {vn(code5)} 61u {vn(code6)}
+ 70.95u {vn(code6)} 71u {vn(code7)}   80.95u {vn(code7)} 81u {vn(code8)}
+ 90.95u {vn(code8)} 91u {vn(code9)}  100.95u {vn(code9)} 101u {vn(code10)})
rinp vinp_drive vinp 1k
rinn vinn_drive vinn 1k

.tran 5n 113u

.control
save v(clk) v(outp) v(outn) v(xdut.xcore.decision_p) v(xdut.xcore.decision_n) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdda) i(vref_source) i(vddd)
run

* Power over whole frames 1 to 10
meas tran vdda_current avg i(vdda) from=11u to=111u
meas tran vref_current avg i(vref_source) from=11u to=111u
let power_uw = -1e6*(vdd_level*vdda_current + vref_level*vref_current)
print power_uw

* Logic supply over the same frames, left out of the power row. Its buffers
* charge the reference drivers' gates.
meas tran vddd_current avg i(vddd) from=11u to=111u
let logic_power_uw = -1e6*vdd_level*vddd_current
print logic_power_uw

* Decision hold after each capture edge of frame 1. The latch keeps the
* decision until one comparator output falls in the next evaluation.
let decision_low = (v(xdut.xcore.decision_p) + v(xdut.xcore.decision_n) - abs(v(xdut.xcore.decision_p) - v(xdut.xcore.decision_n)))/2
let hold_ns = 1e6
let nominal = 14e-6
while nominal < 21.5e-6
  let edge = -1
  let next_decision = -1
  meas tran edge when v(clk)=$&vdd_level/2 rise=1 from=$&nominal
  meas tran next_decision when decision_low=$&vdd_level/2 fall=1 from=$&edge
  let hold = (next_decision - edge)*1e9
  if hold < hold_ns
    let hold_ns = hold
  end
  let nominal = nominal + 1e-6
end
print hold_ns

* Frame codes, read in the sample phase after each frame
let frame = 0
while frame < 10
  let read_time = 22.5e-6 + 10e-6*frame
  let input_lsb = input_code_$&frame - 127.5
  echo "input_lsb_$&frame = $&input_lsb"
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
  echo "frame_code_$&frame = $&code"
  let frame = frame + 1
end
echo "frames_read = 10"
.endc
