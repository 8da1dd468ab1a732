fulsar idle power bench: supply draw with the clock stopped
* ==============================================================================
* power_idle.sp
* Supply draw with the clock stopped
* ==============================================================================

.include ../circuit/fulsar.spice
.include logic.inc

* ------------------------------------------------------------------------------
* Supplies, reference, clock and reset
* ------------------------------------------------------------------------------

vdda        vdda       0  {vdd}
vddd        vddd       0  {vdd}
vref_source vref_drive 0  {vref}
rref        vref_drive vref  100

* The clock stays low after the reset, so the logic holds its reset state:
* sampling, comparator gated off and every bottom plate at VREF
vclock      clk_drive  0  0
rclock      clk_drive  clk  100
vreset      rst_drive  0  pwl(0 0 500n 0 502n {vdd})
rreset      rst_drive  rst_n  100

* Both inputs at the common mode
vinput_cm   input_cm   0  {vref/2}
rinp        input_cm   vinp  1k
rinn        input_cm   vinn  1k

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------

xdut vinp vinn vref clk en sample
+ dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ outp outn vdda 0 fulsar

.csparam vdd_level  = {vdd}
.csparam vref_level = {vref}

.tran 10n 10u

.control
save i(vdda) i(vref_source) i(vddd) v(sample) v(en)
run

* Averages over the last 6 us, taken from the transient, because a failed
* operating point would leave the latches undecided without a word. A
* failed meas keeps its 1 A start value.
let vdda_current = 1
let vref_current = 1
let vddd_current = 1
meas tran vdda_current avg i(vdda) from=4u to=10u
meas tran vref_current avg i(vref_source) from=4u to=10u
meas tran vddd_current avg i(vddd) from=4u to=10u

* The logic must have left its reset with sample high and en low, since
* outputs that never leave 0 mean that d_cosim did not load
let sample_level = -1
let en_level = -1
meas tran sample_level find v(sample) at=10u
meas tran en_level find v(en) at=10u

if vdda_current gt 0.5 | vref_current gt 0.5 | vddd_current gt 0.5
  echo "a supply average failed, so no idle figure is printed"
else
  if sample_level lt 0.9*vdd_level | en_level gt 0.1*vdd_level | en_level lt -0.5
    echo "the logic is not in its reset state, so no idle figure is printed"
  else
    let vdda_idle_nw = -1e9*vdd_level*vdda_current
    let vref_idle_nw = -1e9*vref_level*vref_current
    let vddd_idle_nw = -1e9*vdd_level*vddd_current
    let idle_nw = vdda_idle_nw + vref_idle_nw + vddd_idle_nw
    print vdda_idle_nw vref_idle_nw vddd_idle_nw idle_nw
  end
end
.endc
