fulsar convert bench: one conversion on transistors
* ==============================================================================
* convert.sp
* One conversion with its comparator decision times
* ==============================================================================

.include ../circuit/fulsar.spice
.include logic.inc
.include converter_sources.inc

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

* vin is the differential input in volts
.param vin = 0.35
.csparam vdd_level = {vdd}

vinp_source vinp_drive 0 {vref/2 + vin/2}
vinn_source vinn_drive 0 {vref/2 - vin/2}
rinp vinp_drive vinp 1k
rinn vinn_drive vinn 1k

.tran 2n 13u

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------

* The frame starts at 1 us, so decision k follows the falling clock edge at
* 2.5 + k us, and the code is read in the next sample phase. Each time runs
* from the clock's falling edge at the macro pin.
.control
save v(clk) v(xdut.xcore.decision_p) v(xdut.xcore.decision_n) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run

* Either comparator output falls at the decision
let decision_low = (v(xdut.xcore.decision_p) + v(xdut.xcore.decision_n) - abs(v(xdut.xcore.decision_p) - v(xdut.xcore.decision_n)))/2
let decision = 1
while decision < 9
  let nominal = 2.4e-6 + decision*1e-6
  let edge = -1
  let ready = -1
  meas tran edge when v(clk)=$&vdd_level/2 fall=1 from=$&nominal
  meas tran ready when decision_low=$&vdd_level/2 fall=1 from=$&edge
  let decision_ns = (ready - edge)*1e9
  echo "decision_ns_$&decision = $&decision_ns"
  let decision = decision + 1
end

let code = 0
let bit = 0
while bit < 8
  let level = -1
  meas tran level find v(code$&bit) at=12.5e-6
  if level > vdd_level*0.9
    let code = code + 2^bit
  else
    if level > vdd_level*0.1
      let code = 1000
    end
  end
  let bit = bit + 1
end
echo "code = $&code"
.endc
