.. ============================================================================
.. datasheet.rst
.. Datasheet of fulsar, filled by doc/datasheet.py
.. ============================================================================

.. Filled from datasheet_template.rst and the runs under build/ at commit
.. 196bfca by doc/datasheet.py. Edit the template and run make datasheet, not
.. this file.

================
fulsar Datasheet
================

1 Design
========

fulsar is an 8-bit, 100 kS/s fully differential SAR ADC hard macro on SKY130
for wearable ECG and EEG acquisition. Each input is sampled on the top plate of
a binary-weighted array of 128 MIM units per side, and the bottom plates are
switched from VREF to ground one bank at a time (monotonic switching). A
PMOS-input StrongARM comparator with a set-reset decision latch resolves each
bit, and the conversion control is synthesisable SystemVerilog. Every analog
block is differential, so supply and common-mode disturbances reach the code
only through mismatch.

::

    vinp --[sampling switch]--+-- topp ---------------+
                              |                       |
                       [cdac P, 128 units]      [comparator]--[decision latch]--> outp, outn --> logic
                       [reference drivers P]          ^
                                                 [clock buffer]<-- clk, en
    vinn --[sampling switch]--+-- topn ---------------+
                       [cdac N, 128 units]
                       [reference drivers N]

    logic (sar_control.sv): clk, rst_n, comp --> sample, en, dacp[6:0], dacn[6:0], code[7:0], eoc

The key figures are given in the following table. The measured ones come from
the sign-off run of commit 196bfca on 2026-12-26 and are the worst of each row over its corners.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Limit
   * - Resolution
     - 8 bit
     -
   * - Sample rate
     - 100 kS/s, 1 MHz clock
     -
   * - Full scale, differential
     - 1.8 V peak-to-peak at VREF = 0.9 V
     -
   * - LSB
     - 7.03 mV
     -
   * - Supply
     - 1.62 V to 1.98 V
     -
   * - Temperature
     - -20 C to 85 C
     -
   * - Code error after best-fit gain and offset
     - 0.369 LSB at ff_1v98_85
     - 1.5 LSB
   * - Analog supply plus reference power
     - 0.748 uW at tt_1v80_27
     - 10 uW at tt_1v80_27
   * - Whole IP power, routed control on transistors
     - 1.78 uW at tt_1v80_27
     - 3.0 uW at tt_1v80_27 (own row)
   * - SNDR on the model
     - 49.5 dB at tt_1v80_27
     - 47 dB
   * - Comparator noise, a .noise estimate
     - 0.219 mV at ff_1v98_85
     - 0.8 mV rms
   * - Comparator offset sigma, untrimmed
     - 2.92 mV at tt_1v80_27
     - 5 mV

2 Pins
======

The macro's pins are given in the following table. The logic pins (clk, en,
sample, dacp, dacn, outp, outn) swing between ground and the supply.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - ``vinp``
     - analog input
     - Positive input, 0 to 0.9 V around a 0.45 V common mode
   * - ``vinn``
     - analog input
     - Negative input, 0 to 0.9 V around a 0.45 V common mode
   * - ``vref``
     - analog input
     - Reference, 0.9 V, switched onto the bottom plates by the reference drivers
   * - ``clk``
     - input
     - Conversion clock, 1 MHz. The comparator evaluates while it is low
   * - ``en``
     - input
     - Comparator clock enable, from the conversion control
   * - ``sample``
     - input
     - Closes the sampling switches while high, from the conversion control
   * - ``dacp[6:0]``
     - input
     - Grounds bank k of the P array while bit k is high
   * - ``dacn[6:0]``
     - input
     - Grounds bank k of the N array while bit k is high
   * - ``outp``
     - output
     - Decision, high when the P top plate is the higher, held by the decision latch
   * - ``outn``
     - output
     - Complement of outp
   * - ``vdda``
     - supply
     - Analog supply, 1.62 V to 1.98 V
   * - ``vssa``
     - ground
     - Analog ground

The conversion control (module ``sar_control``, parameter BITS = 8) has the
pins in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - ``clk``
     - input
     - Conversion clock. Every register takes the rising edge
   * - ``rst_n``
     - input
     - Asynchronous reset, active low
   * - ``comp``
     - input
     - Decision of the macro (outp)
   * - ``sample``
     - output
     - To the macro's sample pin, high in cycles 0 and 1
   * - ``en``
     - output
     - To the macro's en pin, high in cycles 2 to 9
   * - ``dacp[6:0]``
     - output
     - To the macro's dacp pins
   * - ``dacn[6:0]``
     - output
     - To the macro's dacn pins
   * - ``code[7:0]``
     - output
     - Output code of the last frame, offset binary
   * - ``eoc``
     - output
     - End of conversion, high for one cycle when code is updated

Only a five-bit Johnson counter, en and eoc take every clock edge. Each
bank's dacp and dacn registers are clocked once a frame, by the counter bit
that moves at that bank's decision edge, so one of them rises there and
neither glitches. The code register is clocked by the counter's top bit,
which falls at the edge that opens each frame, and sample is the complement
of en. The routed control is timed with its counter bits as generated
clocks.

3 Operation and Timing
======================

A conversion frame is ten cycles of the 1 MHz clock, two to sample and eight to
decide. The logic registers on the rising edge, and the comparator evaluates
while the clock is low. The clock buffer gates the comparator clock with en,
which changes only while the clock is high. The logic takes each decision at
the rising edge that also returns the comparator to reset, and the decision
latch holds it until the next evaluation.

The frame is given in the following table. Cycle k starts at the rising clock
edge at k us.

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 25 45

   * - Cycle
     - sample
     - en
     - Comparator
     - Bottom plates
   * - 0, 1
     - 1
     - 0
     - reset
     - all at VREF, top plates track the inputs
   * - 2
     - 0
     - 1
     - decides d7 at 2.5 us
     - all at VREF, switches open at the rising edge
   * - 3 to 9
     - 0
     - 1
     - decides d6 to d0
     - at each rising edge the next bank (64 units down to 1) is grounded on the side that was higher
   * - next 0
     - 1
     - 0
     - reset
     - code and eoc are updated, every plate returns to VREF

The timing of one frame is drawn below. The row marked evaluate gives the
decision taken in each low clock phase, and bN marks the edge at which bank N
is grounded.

::

    time (us)   0     1     2     3     4     5     6     7     8     9     10
    cycle       0     1     2     3     4     5     6     7     8     9     0
    clk         ‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___‾‾‾___
    sample      ‾‾‾‾‾‾‾‾‾‾‾‾________________________________________________‾‾‾‾‾‾
    en          ____________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾______
    evaluate                   d7    d6    d5    d4    d3    d2    d1    d0
    dacp, dacn  VREF              |b6   |b5   |b4   |b3   |b2   |b1   |b0   |VREF
    eoc         ____________________________________________________________‾‾‾‾‾‾

The output code is offset binary. Code c covers a differential input from
(c - 128) LSB to (c - 127) LSB, and 1 LSB is 7.03 mV at VREF = 0.9 V. The
decision bits d7 to d1 are the dacp bits of the frame, and d0 is the last
decision.

The testbenches drive the macro through the sources in the following table,
and every figure of this datasheet holds with them.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Source
     - Resistance
     - Drive
   * - Clock
     - 100 ohm
     - 1 MHz, 50 % duty, 2 ns edges
   * - Reference VREF
     - 100 ohm
     - 0.9 V, no decoupling inside the macro
   * - Inputs vinp, vinn
     - 1 kohm each
     - 50 ns steps between DC levels
   * - Supplies VDDA, VDDD
     - none
     - ideal sources

4 Electrical Characteristics
============================

Each row holds at every corner of the following table, unless the row names
fewer.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt_1v80_27
     - tt
     - 1.8
     - 27
     - typical, typical
   * - ss_1v62_m20
     - ss
     - 1.62
     - -20
     - high, high
   * - ff_1v98_85
     - ff
     - 1.98
     - 85
     - low, low

Every row of the converter's configuration is given in the following table,
from the sign-off run of commit 196bfca on 2026-12-26. The netlist column gives the sign-off tool's
label: "layout" is the drawn netlist extracted alone, "configured" the
netlists that the configuration lists with their layouts, and "schematic" a
run in which a listed block is still on its schematic. A row judged under
mismatch gives its worst sample, or its sigma, at tt_1v80_27. Stretch rows are
printed and gate nothing.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Unit
     - Netlist
     - tt_1v80_27
     - ss_1v62_m20
     - ff_1v98_85
     - Status
   * - Ten DC inputs within 90% of full scale, error after best-fit gain and offset (``converter_error_typical``)
     - at most 1
     - LSB
     - configured
     - 0.296
     -
     -
     - met
   * - Ten DC inputs within 90% of full scale, error after best-fit gain and offset (``converter_error``)
     - at most 1.5
     - LSB
     - configured
     - 0.296
     - 0.296
     - 0.369
     - met
   * - Analog supply plus reference, averaged over whole conversions (``power``)
     - at most 10
     - uW
     - configured
     - 0.748
     -
     -
     - met
   * - Decision time at 3.5 mV overdrive, slowest common mode and polarity (``comparator_delay``)
     - at most 60
     - ns
     - configured
     - 19.4
     - 36.8
     - 14.2
     - met
   * - Input-referred rms noise, a .noise estimate at the regeneration-phase bias point, band-limited by the integration time (``comparator_noise``)
     - at most 0.8
     - mV
     - configured
     - 0.149
     - 0.127
     - 0.219
     - met
   * - Untrimmed input-referred offset, sigma of fixed-seed mismatch samples (``comparator_offset_sigma``)
     - at most 5
     - mV
     - configured
     - 2.72 at 0.45 V; 2.92 at 0.01 V
     -
     -
     - met
   * - Model SNDR, coherent 9.351 kHz sine at -0.5 dBFS, 4096 samples (``model_sndr``)
     - at least 47
     - dB
     - configured
     - 49.5
     - 49.5
     - 49.7
     - met
   * - Model SNDR, coherent 9.351 kHz sine at -0.5 dBFS, 4096 samples (``model_sndr_stretch``)
     - at least 49
     - dB
     - configured
     - 49.5
     - 49.5
     - 49.7
     - met (stretch), stretch
   * - Largest DNL magnitude on the model, one figure per mismatch sample (``model_dnl_stretch``)
     - at most 0.3
     - LSB
     - configured
     - 0.252, worst of 20 samples
     -
     -
     - met (stretch), stretch
   * - Largest code difference between the model and the transistors on the ten DC inputs (``model_agreement``)
     - at most 1
     - LSB
     - configured
     - 0
     - 0
     - 1
     - met
   * - Failed checks of the self-checking bench around the model (``logic_bench``)
     - at most 0
     -
     - configured
     - 0
     -
     -
     - met
   * - Outputs left unknown after reset in Icarus (``logic_reset``)
     - at most 0
     -
     - configured
     - 0
     -
     -
     - met
   * - Worst setup slack at the slow and fast corners with a 5% derate (``logic_setup_slack``)
     - at least 0
     - ns
     - configured
     - 97.0
     -
     -
     - met
   * - Worst hold slack at the slow and fast corners with a 5% derate (``logic_hold_slack``)
     - at least 0
     - ns
     - configured
     - 0.247
     -
     -
     - met
   * - Violations left by the router in the stock flow (``logic_route``)
     - at most 0
     -
     - configured
     - 0
     -
     -
     - met
   * - Analog supply, reference and logic supply with the routed control as the kit's cells, averaged over whole conversions (``control_total_power``)
     - at most 3
     - uW
     - configured
     - 1.78
     -
     -
     - met
   * - Logic supply of the routed control as the kit's cells, averaged over whole conversions (``control_logic_power``)
     - at most 1.2
     - uW
     - configured
     - 0.986
     -
     -
     - met
   * - Codes of the ten DC inputs that differ between the routed control on transistors and the RTL in d_cosim (``control_codes``)
     - at most 0
     -
     - configured
     - 0
     -
     -
     - met
   * - Control outputs that differ from the d_cosim run before any rising edge (``control_sequence``)
     - at most 0
     -
     - configured
     - 0
     -
     -
     - met
   * - Latest crossing of a macro pin after its rising edge, routed control on transistors (``control_settle``)
     - at most 100
     - ns
     - configured
     - 5.67
     -
     -
     - met
   * - Decision held after the logic's capture edge, shortest in a frame (``decision_hold``)
     - at least 250
     - ns
     - configured
     - 511
     - 519
     - 508
     - met
   * - Ten DC inputs within 90% of full scale, error after best-fit gain and offset, every mismatch sample (``converter_error_mismatch``)
     - at most 1
     - LSB
     - configured
     - 0.479, worst of 8 samples
     -
     -
     - met
   * - Largest input-referred change of the ten DC inputs under a 50 mV sine and a 50 mV droop burst on VDDA and VDDD, code plus final residue (``converter_ripple``)
     - at most 0.5
     - LSB
     - configured
     - 0.0111, worst of 8 samples
     -
     -
     - met
   * - Change of one sample's offset between 0.45 V and 0.01 V common mode (``comparator_offset_drift``)
     - at most 2.1
     - mV
     - configured
     - 1.66, worst of 30 samples
     -
     -
     - met
   * - Largest change of one sample's offset under a 50 mV VDDA droop, static and as a 5 ns edge inside the integration, at 0.45 V and 0.01 V common mode (``comparator_supply``)
     - at most 0.7
     - mV
     - configured
     - 0.422, worst of 30 samples
     -
     -
     - met
   * - Model SNDR with the bank weights fitted from the top level and every other parameter ideal, coherent sine at -0.5 dBFS (``model_weights_sndr``)
     - at least 47
     - dB
     - configured
     - 49.5
     - 49.5
     - 49.7
     - met
   * - Failed checks of the self-checking testbench around the model, routed netlist (``logic_netlist_bench``)
     - at most 0
     -
     - configured
     - 0
     -
     -
     - met
   * - Outputs left unknown after reset, routed netlist (``logic_netlist_reset``)
     - at most 0
     -
     - configured
     - 0
     -
     -
     - met

The comparator's offset is also held on the core's schematic, as the
specification asks for it on the schematic and extracted. That row is given
in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Unit
     - Netlist
     - tt_1v80_27
     - Status
   * - Untrimmed input-referred offset on the schematic, sigma of fixed-seed mismatch samples (``comparator_offset_sigma``)
     - at most 5
     - mV
     - schematic
     - 2.67 at 0.45 V; 2.63 at 0.01 V
     - met
   * - Change of one sample's offset between 0.45 V and 0.01 V common mode, on the schematic (``comparator_offset_drift``)
     - at most 2.1
     - mV
     - schematic
     - 1.28, worst of 30 samples
     - met

5 Comparator
============

The comparator rows are taken on the extracted core with the array
capacitance on its top plates. The noise is an estimate, because ngspice has
no periodic noise analysis. It is the latch output noise from .noise at the
balanced regeneration-phase bias point, band-limited by the integration time
and referred to the input by the integration gain, plus the input pair's
thermal noise during the integration.

The offset and the noise against the top-plate common mode, as fitted by the
model bench without mismatch, are given in the following table. The common
mode falls from 0.45 V at d7 towards ground at d0.

.. list-table::
   :header-rows: 1

   * - Common mode (V)
     - Offset tt_1v80_27 (mV)
     - Offset ss_1v62_m20 (mV)
     - Offset ff_1v98_85 (mV)
     - Noise tt_1v80_27 (mV rms)
     - Noise ss_1v62_m20 (mV rms)
     - Noise ff_1v98_85 (mV rms)
   * - 0.45
     - 0.0150
     - 0.0150
     - 0.0150
     - 0.149
     - 0.127
     - 0.219
   * - 0.116
     - 0.0240
     - 0.0150
     - 0.0150
     - 0.146
     - 0.117
     - 0.213
   * - 0.032
     - 0.0240
     - 0.0150
     - 0.0240
     - 0.145
     - 0.125
     - 0.209
   * - 0.018
     - 0.0240
     - 0.0150
     - 0.0240
     - 0.145
     - 0.121
     - 0.208
   * - 0.011
     - 0.0240
     - 0.0150
     - 0.0240
     - 0.145
     - 0.121
     - 0.207
   * - 0.008
     - 0.0240
     - 0.0150
     - 0.0240
     - 0.145
     - 0.121
     - 0.207

The decision time against overdrive is given in the following table. The
model takes the fitted line at each common mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode (V)
     - Overdrive (mV)
     - Decision time (ns)
     - Fit (ns)
   * - tt_1v80_27
     - 0.45
     - 0.1, 0.5, 3.5, 20, 100
     - 23.3, 21.6, 19.4, 16.9, 13.8
     - 20.60 + 1.354 ln(1 mV / overdrive)
   * - tt_1v80_27
     - 0.01
     - 0.1, 0.5, 3.5, 20, 100
     - 28.8, 24.2, 19.1, 16.0, 14.8
     - 23.02 + 2.080 ln(1 mV / overdrive)
   * - ss_1v62_m20
     - 0.45
     - 0.1, 0.5, 3.5, 20, 100
     - 44.7, 41.3, 36.8, 32.4, 25.1
     - 39.27 + 2.742 ln(1 mV / overdrive)
   * - ss_1v62_m20
     - 0.01
     - 0.1, 0.5, 3.5, 20, 100
     - 46.6, 38.6, 30.9, 27.1, 24.6
     - 37.27 + 3.181 ln(1 mV / overdrive)
   * - ff_1v98_85
     - 0.45
     - 0.1, 0.5, 3.5, 20, 100
     - 14.4, 13.6, 12.3, 10.9, 9.3
     - 12.98 + 0.743 ln(1 mV / overdrive)
   * - ff_1v98_85
     - 0.01
     - 0.1, 0.5, 3.5, 20, 100
     - 19.6, 17.4, 14.1, 11.7, 11.0
     - 16.32 + 1.318 ln(1 mV / overdrive)

.. figure:: comparator_delay.png
   :width: 90%

   Comparator decision time against overdrive at each corner and common mode.

6 Power
=======

The power row counts the analog supply and the reference, averaged over ten
whole frames of the converter bench at 100 kS/s, in which the control runs
in d_cosim behind kit buffers. The whole IP is measured by the control bench,
which runs the same converter deck with the routed control typed out as the
kit's cells in place of d_cosim, on the extracted macro, and checks that its
ten codes and every output before every clock edge equal those of the
d_cosim run. Its figures at tt_1v80_27 are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_1v80_27
   * - ``vdda_uw``
     - uW
     - 0.467
   * - ``vref_uw``
     - uW
     - 0.327
   * - ``vddd_uw``
     - uW
     - 0.986
   * - ``total_uw``
     - uW
     - 1.78

The flow's ``report_power`` of the routed control at the kit's typical
Liberty, with the activity of the logic bench's random run annotated on the
ports and propagated inside, is given beside it as a cross-check in the
following table. It is an estimate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_1v80_27
   * - ``logic_power_uw``
     - uW
     - 0.861

The charge that each supply gives per conversion is given in the following
table, from the power bench (``make power``) on the schematics, because the
bench reads device currents that extraction renumbers. It converts four DC
inputs spread over the range with the control in d_cosim, and power is the
charge times the supply voltage at 100 kS/s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_1v80_27
     - ss_1v62_m20
     - ff_1v98_85
   * - ``vdda_pc``
     - pC
     - 1.28
     - 1.15
     - 2.67
   * - ``vref_pc``
     - pC
     - 2.24
     - 2.56
     - 1.94
   * - ``vddd_pc``
     - pC
     - 0.374
     - 0.307
     - 0.484
   * - ``vdda_uw``
     - uW
     - 0.231
     - 0.186
     - 0.529
   * - ``vref_uw``
     - uW
     - 0.201
     - 0.231
     - 0.175
   * - ``vddd_uw``
     - uW
     - 0.0673
     - 0.0498
     - 0.0957

The VDDA charge is split by block in the following table. Each block's figure
is the drain current of its devices that sit on VDDA, and the rest flows
through the PMOS n-wells and gates.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_1v80_27
     - ss_1v62_m20
     - ff_1v98_85
   * - ``comparator_pc``
     - pC
     - 0.850
     - 0.810
     - 0.977
   * - ``clock_buffer_pc``
     - pC
     - 0.443
     - 0.353
     - 0.807
   * - ``decision_latch_pc``
     - pC
     - 0.0705
     - 0.0517
     - 0.846
   * - ``sampling_switch_pc``
     - pC
     - 0.0188
     - 0.0153
     - 0.169
   * - ``vdda_rest_pc``
     - pC
     - -0.101
     - -0.0838
     - -0.129

The comparator's only path from VDDA is its tail, which the clock buffer
turns off as soon as one output has fallen, so the comparator's nodes stop
near 1 V at the decision. The output inverters are precharged high during
reset and pulled down by the latch nodes, with keepers that hold the losing
output high, so an output whose latch node stops part way up draws no
current. The charge is split by device and phase in the following table,
where early is the first 60 ns of each evaluation, late is the rest of it,
and reset is the clock's high phase. The tail gate and the clock gating are
the two parts of the clock buffer's charge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_1v80_27
     - ss_1v62_m20
     - ff_1v98_85
   * - ``tail_early_pc``
     - pC
     - 0.849
     - 0.809
     - 0.971
   * - ``tail_late_pc``
     - pC
     - 4.67e-06
     - 1.53e-09
     - 0.00207
   * - ``tail_reset_pc``
     - pC
     - 0.000530
     - 0.00110
     - 0.00413
   * - ``latch_pmos_early_pc``
     - pC
     - 0.336
     - 0.349
     - 0.342
   * - ``latch_pmos_late_pc``
     - pC
     - 0.00240
     - 0.00275
     - 0.00393
   * - ``latch_nmos_early_pc``
     - pC
     - 0.104
     - 0.0587
     - 0.170
   * - ``latch_nmos_late_pc``
     - pC
     - 0.00176
     - 0.00126
     - 0.00362
   * - ``reset_devices_evaluation_pc``
     - pC
     - 0.00166
     - 0.000252
     - 0.00871
   * - ``reset_devices_reset_pc``
     - pC
     - 0.748
     - 0.752
     - 0.802
   * - ``inverters_evaluation_pc``
     - pC
     - 0.0321
     - 0.0222
     - 0.0818
   * - ``inverters_reset_pc``
     - pC
     - 0.0796
     - 0.0744
     - 0.0801
   * - ``tail_gate_pc``
     - pC
     - 0.154
     - 0.118
     - 0.261
   * - ``clock_gating_pc``
     - pC
     - 0.178
     - 0.138
     - 0.384

The draw with the clock stopped after a reset, the inputs at the common mode
and every bottom plate at VREF is given in the following table, on the
netlists of the converter's configuration, at 27 C and 85 C at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_1v80_27, temp=27
     - tt_1v80_27, temp=85
     - ss_1v62_m20, temp=27
     - ss_1v62_m20, temp=85
     - ff_1v98_85, temp=27
     - ff_1v98_85, temp=85
   * - ``vdda_idle_nw``
     - nW
     - 2.19
     - 36.0
     - 0.503
     - 4.73
     - 25.3
     - 301
   * - ``vref_idle_nw``
     - nW
     - 0.0224
     - 0.0764
     - 0.0215
     - 0.0574
     - 0.0241
     - 0.111
   * - ``vddd_idle_nw``
     - nW
     - 0.244
     - 0.413
     - 0.144
     - 0.169
     - 0.584
     - 5.08
   * - ``idle_nw``
     - nW
     - 2.46
     - 36.5
     - 0.668
     - 4.96
     - 25.9
     - 306

6.1 Conversion in Bursts
------------------------

Below 100 kS/s the clock is given in bursts of ten 1 MHz cycles and held in
the sampling cycle between them, where the macro and the control draw only
leakage. A burst runs cycles 1 to 9 and the edge that loads the code and
returns to cycle 0, so the code of a conversion is ready at the end of its
own burst, and the top plates track the inputs while the clock is held. The
power at a rate f is the energy of one conversion times f plus the idle
draw. The burst bench converts four inputs spread over the range in bursts
with the routed control as the kit's cells on the extracted macro, and gives
the figures in the following table (``make power``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_1v80_27
     - ss_1v62_m20
     - ff_1v98_85
   * - ``vdda_pj``
     - pJ
     - 4.72
     - 3.94
     - 5.39
   * - ``vref_pj``
     - pJ
     - 3.35
     - 3.59
     - 2.96
   * - ``vddd_pj``
     - pJ
     - 9.89
     - 7.74
     - 13.4
   * - ``conversion_pj``
     - pJ
     - 18.0
     - 15.3
     - 21.7
   * - ``idle_nw``
     - nW
     - 4.54
     - 368
     - 324
   * - ``power_1k_uw``
     - uW
     - 0.0225
     - 0.384
     - 0.346
   * - ``power_10k_uw``
     - uW
     - 0.184
     - 0.521
     - 0.541
   * - ``power_100k_uw``
     - uW
     - 1.80
     - 1.90
     - 2.50

.. figure:: power_rate.png
   :width: 90%

   Power of the whole IP against conversion rate at each corner, from the energy of one conversion and the idle draw.

The idle draw at ss_1v62_m20 is almost all VDDD. Six delay cells on the
control's en line each carry 37.7 nA there through a 0.42/0.5 hvt PMOS whose
model bin fails the model's own parameter check at that corner and -20 C, so
that figure is an artefact of the kit's model (design notes, section 1.37).

7 Supply Rejection
==================

The ripple bench converts the ten DC inputs clean and then again while VDDA
and VDDD ride one disturbance together, a 50 mV sine at 113 kHz and a 50 mV
droop of 1.3 us every 7.3 us. The figure is the largest input-referred change
of the ten, code plus final top-plate residue. The reference is not disturbed,
because the codes are ratiometric to it. Without mismatch both halves of the
converter see the disturbance alike, so the row is judged over fixed-seed
mismatch samples.

The ripple figure can't see the comparator, because the held top-plate
difference is the same whatever decisions were taken. The comparator's own
supply path is held by a further row, which moves VDDA by 50 mV, static and
as an edge inside the integration, over the offset's mismatch samples. Both
rows stand in the table of section 4 (``converter_ripple`` and
``comparator_supply``).

8 Mismatch
==========

Mismatch is simulated with fixed seeds at tt_1v80_27. The offset is searched
at the two ends of the top-plate common mode, 0.45 V at the first decision and
0.01 V at the last, and the drift is one sample's change between them. Those
rows and the converter's code error under mismatch stand in section 4.

.. figure:: model_dnl.png
   :width: 90%

   DNL and INL against code on the model, every mismatch sample overlaid.

9 Model and Agreement
=====================

The real-number SystemVerilog model runs the conversion control RTL
(``sar_control``) around an analog part whose parameters are fitted at each
corner from transistor runs of the same netlists. It holds the top-plate step
of each bank on each side, its change with the plate voltage and the share of
it that the other plate follows, the held differential voltage against the
input level (offset, gain, square and cube terms) and slope, the shift of the
sampled common mode, and the droop of each top plate. The comparator's offset
and noise are interpolated against its common mode, and its decision time
follows the fitted line of section 5. A decision slower than half a clock
period leaves the previous one in the latch. Under a mismatch sample only the
bank steps, sampling terms and offset are fitted again, and the model runs
without comparator noise.

The bank steps are fitted from a run of the extracted macro with its real
drivers, both arrays and the core in reset, so the top-plate parasitic and
every extracted coupling are carried in the bank steps. The spectrum is taken from a coherent record of 4096
samples at bin 383 (9.351 kHz at -0.5 dBFS), and the DNL and INL from the code
density of a ramp that runs 1 % past both ends of the range. The agreement
record runs without comparator noise.

The model's figures at each corner are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_1v80_27
     - ss_1v62_m20
     - ff_1v98_85
   * - ``sndr_db``
     - dB
     - 49.5
     - 49.5
     - 49.7
   * - ``sfdr_db``
     - dB
     - 68.0
     - 67.3
     - 66.8
   * - ``enob_bits``
     - bit
     - 7.92
     - 7.93
     - 7.96
   * - ``dnl_lsb``
     - LSB
     - 0.0669
     - 0.0526
     - 0.0645
   * - ``inl_lsb``
     - LSB
     - 0.0849
     - 0.0649
     - 0.0719
   * - ``agreement_lsb``
     - LSB
     - 0
     - 0
     - 1

.. figure:: model_spectrum.png
   :width: 90%

   Spectrum of the model at the corner with the lowest SNDR.

.. figure:: converter_codes.png
   :width: 90%

   Codes against input on transistors at each corner, with the ideal staircase, and each code's distance from it.

10 Layout
=========

10.1 Core
---------

The core (comparator, clock buffer, decision latch and both sampling switches)
is drawn in Magic Tcl from the kit's device generators and covers
2433 um2. The input pair is common-centroid,
with dummies at the row ends, and both halves of the comparator and both
sampling switches are mirror images. The checks of the drawn core are given in
the following table, from the sign-off run of commit 196bfca on 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Check
     - Status
     - Result
   * - DRC
     - pass
     - no violation
   * - LVS
     - pass
     - 64 devices and 11 ports match
   * - Extraction
     - pass
     - 314.8 fF and 0 resistors of wiring in build/signoff/core/netlists/core.spice
   * - LEF
     - n/a
     - no block is handed over with a LEF

.. figure:: core_layout.png
   :width: 60%

   Layout of the drawn core.

10.2 Reference Driver
---------------------

One driver cell covers 30.7 um2,
and twelve of them abut in one row under each array, one for sixteen units. The pull-up sits in an
n-well that is tied to VREF by its own tap row, apart from the vdda wells of
the core, and the well, the VREF rail and the vssa rail run across the whole
cell, so neighbours merge. The checks are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Check
     - Status
     - Result
   * - DRC
     - pass
     - no violation
   * - LVS
     - pass
     - 2 devices and 4 ports match
   * - Extraction
     - pass
     - 7.812 fF and 0 resistors of wiring in build/signoff/reference_driver/netlists/reference_driver.spice
   * - LEF
     - n/a
     - no block is handed over with a LEF

The driver's own row settles one driver with its sixteen units from VREF
through 100 ohm. The rest of the array holds the far side of the units, which
the bench models as 112 grounded units. The error 400 ns after each input
edge and the time to 0.1 LSB are given in the following table. The errors lie
below the simulator's voltage tolerance of 1 uV, which is 0.00014 LSB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_1v80_27
     - ss_1v62_m20
     - ff_1v98_85
   * - ``settle_fall_lsb``
     - LSB
     - 7.11e-07
     - 7.55e-07
     - 1.04e-06
   * - ``settle_rise_lsb``
     - LSB
     - 0
     - 0
     - 0
   * - ``settle_time_fall_ns``
     - ns
     - 25.6
     - 32.7
     - 21.2
   * - ``settle_time_rise_ns``
     - ns
     - 8.43
     - 14.1
     - 5.65

10.3 Capacitor Array
--------------------

The array holds 128 units of 4.32 um by 4.32 um (40.0 fF at typical, 34.1 fF
to 46.5 fF over the cap corners) in a point-symmetric, row- and
column-balanced field ringed by dummy units. The array's own row steps each
bank of the extracted array in ngspice and reads the top plate, so the kit's
MIM model sets each bank's weight, which is judged against 2^k times the
array's own unit (its total over 128). A uniform addition to every unit,
which is only a gain, does not count. The checks and the weights are given in
the following tables.

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Check
     - Status
     - Result
   * - DRC
     - pass
     - no violation
   * - LVS
     - pass
     - 128 devices and 10 ports match
   * - Extraction
     - pass
     - 1116 fF and 0 resistors of wiring in build/signoff/cdac/netlists/cdac.spice
   * - LEF
     - n/a
     - no block is handed over with a LEF

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_1v80_27
     - ss_1v62_m20
     - ff_1v98_85
   * - ``weight_lsb_6``
     -
     - 64.0
     - 64.0
     - 64.0
   * - ``weight_lsb_5``
     -
     - 32.0
     - 32.0
     - 32.0
   * - ``weight_lsb_4``
     -
     - 16.0
     - 16.0
     - 16.0
   * - ``weight_lsb_3``
     -
     - 8.01
     - 8.01
     - 8.01
   * - ``weight_lsb_2``
     -
     - 4.00
     - 4.00
     - 4.00
   * - ``weight_lsb_1``
     -
     - 2.00
     - 2.00
     - 2.00
   * - ``weight_lsb_0``
     -
     - 1.01
     - 1.01
     - 1.01
   * - ``weight_error_lsb``
     - LSB
     - 0.0160
     - 0.0138
     - 0.0185

The same weights read from the capacitances of the extracted netlist stand
beside the row as its cross-check, in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_1v80_27
     - ss_1v62_m20
     - ff_1v98_85
   * - ``weight_lsb_6``
     -
     - 64.0
     - 64.0
     - 64.0
   * - ``weight_lsb_5``
     -
     - 32.0
     - 32.0
     - 32.0
   * - ``weight_lsb_4``
     -
     - 16.0
     - 16.0
     - 16.0
   * - ``weight_lsb_3``
     -
     - 8.01
     - 8.01
     - 8.01
   * - ``weight_lsb_2``
     -
     - 4.00
     - 4.00
     - 4.00
   * - ``weight_lsb_1``
     -
     - 2.00
     - 2.00
     - 2.00
   * - ``weight_lsb_0``
     -
     - 1.01
     - 1.01
     - 1.01
   * - ``weight_error_lsb``
     - LSB
     - 0.0159
     - 0.0138
     - 0.0185

10.4 Macro
----------

The macro places the core between the two arrays, which are mirror images
about the core's vertical axis, so the topp and topn runs have the same
length and layers. Their neighbours differ: topp couples 0.50 fF to sample
and 0.10 fF to en, and topn 0.43 fF to sample and 0.10 fF to clk, which leaves
the plates 25 uV apart (0.004 LSB) at tt_1v80_27 once the switches open on
equal inputs.
A row of twelve drivers sits under each array, each bank's drivers under its
bus. The macro covers 32834 um2
(342.74 um by 95.8 um). The logic pins are on met2 and met3 along the bottom
edge, vinp, vref and vinn along the top edge (met3, met4 and met3), and vdda
and vssa are met3 straps at the bottom edge on both sides of the core. topp
and topn are labelled inside on their met4 runs.

The LEF obstructs li1 to met5 over each array's plates grown by 1.2 um (the
met3 space to a foreign bottom plate, and no li1 or met1 under a plate), over
the core and over both driver rows, and leaves the edge pins open. signoff's
LEF check does not test this, so ``make lef`` runs two checks of the
project's own: one reads the LEF and fails unless every one of those layers
covers each array's plates from the GDS plus 1.2 um, and one places the
macro from its LEF in a small sky130hd block with the platform's power grid,
routes nets past it and to its edge pins, and fails on any grid or signal
wire over the arrays. The GDS carries the kit's fill blocks on met5 over the
keep-out and on met1 and met2 under the plates, and none on li1, met3 and
met4 (open items).

Antenna rules are not run by signoff, and wire resistance is not extracted,
because the configurations extract capacitance only. The hand figures that
stand in are these. Each top plate's met4 is 2558 um2 with a 2273 um
perimeter against the input pair's 32 um2 of gate, so its area ratio is 80
and its sidewall ratio 60 (met4 0.845 um thick), against the kit's 400, and
both top plates also reach the sampling switches' diffusion. The VREF path
from the pin to the farthest driver is about 45 ohm (9 ohm of met4 down the
axis, 11 ohm of met4 across to the row, 11 ohm in one cut each of via3, via2
and via1, and 13 ohm of met1 rail, at the sheet and via resistances of the
kit's Magic technology), against the 1.5 kohm that driver and reference may
take for the 400 ns settling.

The macro's views are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - View
     - Source
   * - GDS
     - ``build/layout/fulsar.gds``, built by ``make gds`` from ``layout/fulsar.tcl`` and the block scripts
   * - LEF
     - ``build/layout/fulsar.lef``, written by Magic from the layout, with OBS on li1 to met5 over each array grown by 1.2 um, the core and the driver rows
   * - Schematic
     - ``circuit/fulsar.spice``, which includes its blocks
   * - Extracted SPICE
     - ``build/extracted/fulsar.spice``, from ``signoff extract signoff/macro.toml fulsar``
   * - Model
     - ``model/fulsar_model.sv``, fitted at each corner from the extracted macro

Its checks and its own rows, the larger top-plate parasitic of the
extracted macro against its array from the sum of the bank steps of both
sides, and the difference between the two sides, are given in the following
tables.

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Check
     - Status
     - Result
   * - DRC
     - pass
     - no violation
   * - LVS
     - pass
     - 368 devices and 24 ports match
   * - Extraction
     - pass
     - 2700 fF and 0 resistors of wiring in build/signoff/macro/netlists/fulsar.spice
   * - LEF
     - pass
     - 0 pieces of metal under no PIN or OBS; 24 pins; 342.74 by 95.8 um

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Unit
     - Netlist
     - tt_1v80_27
     - ss_1v62_m20
     - ff_1v98_85
     - Status
   * - Larger top-plate parasitic of the extracted macro against its array, from the sum of the bank steps (``top_parasitic``)
     - at most 4
     - %
     - layout
     - 1.86
     - 1.67
     - 2.10
     - met
   * - Topp against topn: difference of the two extracted parasitics, in percent of the array (``top_parasitic_match``)
     - at most 0.5
     - %
     - layout
     - 0.0192
     - 0.0177
     - 0.0313
     - met

.. figure:: macro_layout.png
   :width: 100%

   Layout of the analog macro, the positive array on the left.

11 Stability and Start-up
=========================

The macro contains no feedback amplifier and no self-biased block, so no
stability or start-up figure applies. The reference and the supplies come
from outside the macro.

12 Open Items
=============

The verdicts of the runs are
fulsar PASS, fulsar_schematic PASS, core PASS, reference_driver PASS, cdac PASS, macro PASS.
Only a verdict of PASS is signed off, and OPEN means that every failed item
stands in the open items.

The parts that are not built yet are given in the following table.

.. list-table::
   :header-rows: 1

   * - Part
     - Reason
   * - ``macro_fill_blocks``
     - tool: signoff reads the macro's GDS back into Magic, which takes the kit's fill-block layers as obstructions that its DRC counts as metal and its extraction as shields (932 via.5a and 565 met2.5 errors, bus coupling 153.6 fF read as 27.4 fF with met1 and met2 blocks over the whole keep-out), so the GDS blocks fill on met5 over the keep-out and on met1 and met2 under the plates only, and carries no met3 (107/24), met4 (112/4) or poly (22/24) block; the kit's GDS map has no li1 block. The LEF obstructs li1 to met5 over every array grown by 1.2 um, which make lef checks
   * - ``comparator_offset_revision``
     - not shown: the low-power revision must keep the comparator's offset sigma and drift within 5 % of the earlier core's. On the CI's fixed seeds the extracted core reads 2.72 and 2.92 mV and a worst drift of 1.66 mV against 2.34, 2.38 and 1.26 mV (+16, +23 and +32 %), and the schematic 2.67 and 2.63 mV and 1.28 mV against 3.30, 3.54 and 1.53 mV (-19, -26 and -16 %). The seeds draw on other devices because the device order changed, and the benches now load the top plates with the 40 fF array. Decks with the draws held equal, on the earlier array load, gave +0.5 %, +0.4 % and 0 % extracted and +0.2 %, +0.4 % and +2.5 % on the schematic, but they were scratch runs outside the project, so no run of the project shows the 5 % hold
