fulsar comparator input-referred offset, bisection search
* ==============================================================================
* comparator_offset.sp
* Comparator input-referred offset by bisection
* ==============================================================================

.include ../circuit/core.spice

.param cm    = 0.45
.param trial = 0

.csparam vdd_level = {vdd}

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

* One evaluation a trial, starting at 100 ns from reset, after the top plates
* have settled
vdda    vdda       0  {vdd}
vclock  clk_drive  0  pulse({vdd} 0 100n 2n 2n 498n 1u)
rclock  clk_drive  clk  100

* ------------------------------------------------------------------------------
* Logic drive and receivers
* ------------------------------------------------------------------------------

.include comparator_logic.inc

* ------------------------------------------------------------------------------
* Top plates
* ------------------------------------------------------------------------------

vtopp_source  topp_drive  0  {cm+trial/2}
vtopn_source  topn_drive  0  {cm-trial/2}
rtopp  topp_drive  topp  1k
rtopn  topn_drive  topn  1k
xarray_p  topp  0  sky130_fd_pr__cap_mim_m3_1  w=69.43  l=69.43
xarray_n  topn  0  sky130_fd_pr__cap_mim_m3_1  w=69.43  l=69.43

vinput_cm  input_cm  0  {cm}
rinp       input_cm  vinp  1k
rinn       input_cm  vinn  1k

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

xcore  vinp  vinn  topp  topn  clk  en  sample  outp  outn  vdda  0  core

* ------------------------------------------------------------------------------
* Bisection
* ------------------------------------------------------------------------------

* The offset is the differential input at which outp turns high. Each trial
* starts from reset, so no earlier decision biases it. Thirteen steps over
* +-40 mV leave about 10 uV.
.control
save v(outp) v(outn)
let low = -0.04
let high = 0.04
let step = 0
while step < 13
  let middle = (low + high)/2
  alterparam trial = $&middle
  reset
  tran 0.2n 300n
  meas tran outp_level find v(outp) at=280n
  meas tran outn_level find v(outn) at=280n
  if abs(outp_level - outn_level) < $&vdd_level/2
    echo "no decision at a differential input of $&middle V"
    quit 1
  end
  if outp_level > outn_level
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = 1e3*(low + high)/2
echo "offset_mv = $&offset_mv"
.endc

.end
