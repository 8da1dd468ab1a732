fulsar model fit: bank steps, sampled voltage and droop through the top level
* ==============================================================================
* model_dac.sp
* Bank steps and held voltage through the top level
* ==============================================================================

* fulsar/model_fit.py writes the frames in place of the mark below: the inputs,
* and sample and the bank bits in the order that a conversion of each input
* would take, so the top plates fall as they do in a real conversion. The
* comparator stays in reset (en low), so the plates see no kickback and every
* change of a plate is a bank step or droop.

.include ../circuit/fulsar.spice
.include converter_sources.inc

.csparam vdd_level = {vdd}

* ------------------------------------------------------------------------------
* Control through kit buffers
* ------------------------------------------------------------------------------

ven_pin  en_pin  0  0

xsample_buffer sample_pin 0 0 vddd vddd sample sky130_fd_sc_hd__buf_2
xen_buffer     en_pin     0 0 vddd vddd en     sky130_fd_sc_hd__buf_2
xdacp6_buffer  dacp6_pin  0 0 vddd vddd dacp6  sky130_fd_sc_hd__buf_2
xdacp5_buffer  dacp5_pin  0 0 vddd vddd dacp5  sky130_fd_sc_hd__buf_2
xdacp4_buffer  dacp4_pin  0 0 vddd vddd dacp4  sky130_fd_sc_hd__buf_2
xdacp3_buffer  dacp3_pin  0 0 vddd vddd dacp3  sky130_fd_sc_hd__buf_2
xdacp2_buffer  dacp2_pin  0 0 vddd vddd dacp2  sky130_fd_sc_hd__buf_2
xdacp1_buffer  dacp1_pin  0 0 vddd vddd dacp1  sky130_fd_sc_hd__buf_2
xdacp0_buffer  dacp0_pin  0 0 vddd vddd dacp0  sky130_fd_sc_hd__buf_2
xdacn6_buffer  dacn6_pin  0 0 vddd vddd dacn6  sky130_fd_sc_hd__buf_2
xdacn5_buffer  dacn5_pin  0 0 vddd vddd dacn5  sky130_fd_sc_hd__buf_2
xdacn4_buffer  dacn4_pin  0 0 vddd vddd dacn4  sky130_fd_sc_hd__buf_2
xdacn3_buffer  dacn3_pin  0 0 vddd vddd dacn3  sky130_fd_sc_hd__buf_2
xdacn2_buffer  dacn2_pin  0 0 vddd vddd dacn2  sky130_fd_sc_hd__buf_2
xdacn1_buffer  dacn1_pin  0 0 vddd vddd dacn1  sky130_fd_sc_hd__buf_2
xdacn0_buffer  dacn0_pin  0 0 vddd vddd dacn0  sky130_fd_sc_hd__buf_2

* Logic input pin on the decision
xcomp_pin  outp  0  0  vddd  vddd  comp_pin_y  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Frames
* ------------------------------------------------------------------------------

FRAME_SOURCES

rinp  vinp_drive  vinp  1k
rinn  vinn_drive  vinn  1k

* ------------------------------------------------------------------------------
* Top plates before each decision
* ------------------------------------------------------------------------------

* Frame k starts at the rising clock edge at 1 + 10k us, and its decisions
* would be taken at the falling edges 2.5 to 9.5 us later. Each plate is
* read 5 ns before those edges.
.control
save v(xdut.topp) v(xdut.topn) v(vinp) v(vinn)
tran 5n $&frame_end
let frame = 0
while frame < frame_count
  let decision = 0
  while decision < 8
    let read_time = 1e-6 + 10e-6*frame + 2.495e-6 + 1e-6*decision
    let topp_level = -10
    let topn_level = -10
    let vinp_level = -10
    let vinn_level = -10
    meas tran topp_level find v(xdut.topp) at=$&read_time
    meas tran topn_level find v(xdut.topn) at=$&read_time
    meas tran vinp_level find v(vinp) at=$&read_time
    meas tran vinn_level find v(vinn) at=$&read_time
    echo "plates $&frame $&decision $&topp_level $&topn_level $&vinp_level $&vinn_level"
    let decision = decision + 1
  end
  let frame = frame + 1
end
echo "plates_read = $&frame"
.endc

.end
