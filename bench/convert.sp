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
* 2.5 + k us and the code is read in the next sample phase.
.control
save v(clk) DECISION_NODES v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
run

let decision = 1
while decision < 9
  let edge = 2.5e-6 + decision*1e-6
  let ready = -1
  meas tran ready when DECISION_EXPRESSION=$&vdd_level/2 rise=1 from=$&edge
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
