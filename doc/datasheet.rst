.. ============================================================================
.. datasheet.rst
.. Datasheet of fulsar, filled by doc/datasheet.py
.. ============================================================================

.. Filled from datasheet_template.rst and the runs under build/ at commit
.. 5661269 by doc/datasheet.py. Edit the template and run make datasheet, not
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
the sign-off run of commit 5661269 on 2026-12-25 and are the worst of each row over its corners.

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
     - 0.384 LSB at ff_1v98_85
     - 1.5 LSB
   * - Analog supply plus reference power
     - 2.69 uW at tt_1v80_27
     - 10 uW at tt_1v80_27
   * - SNDR on the model
     - 49.3 dB at ss_1v62_m20
     - 47 dB
   * - Comparator noise, a .noise estimate
     - 0.196 mV at ff_1v98_85
     - 0.8 mV rms
   * - Comparator offset sigma, untrimmed
     - 2.38 mV at tt_1v80_27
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
from the sign-off run of commit 5661269 on 2026-12-25. The netlist column gives the sign-off tool's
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
     - 0.384
     -
     -
     - met
   * - Ten DC inputs within 90% of full scale, error after best-fit gain and offset (``converter_error``)
     - at most 1.5
     - LSB
     - configured
     - 0.384
     - 0.384
     - 0.384
     - met
   * - Analog supply plus reference, averaged over whole conversions (``power``)
     - at most 10
     - uW
     - configured
     - 2.69
     -
     -
     - met
   * - Decision time at 3.5 mV overdrive, slowest common mode and polarity (``comparator_delay``)
     - at most 60
     - ns
     - configured
     - 23.9
     - 37.3
     - 29.9
     - met
   * - Input-referred rms noise, a .noise estimate at the regeneration-phase bias point, band-limited by the integration time (``comparator_noise``)
     - at most 0.8
     - mV
     - configured
     - 0.152
     - 0.120
     - 0.196
     - met
   * - Untrimmed input-referred offset, sigma of fixed-seed mismatch samples (``comparator_offset_sigma``)
     - at most 5
     - mV
     - configured
     - 2.34 at 0.45 V; 2.38 at 0.01 V
     -
     -
     - met
   * - Model SNDR, coherent 9.351 kHz sine at -0.5 dBFS, 4096 samples (``model_sndr``)
     - at least 47
     - dB
     - configured
     - 49.4
     - 49.3
     - 49.5
     - met
   * - Model SNDR, coherent 9.351 kHz sine at -0.5 dBFS, 4096 samples (``model_sndr_stretch``)
     - at least 49
     - dB
     - configured
     - 49.4
     - 49.3
     - 49.5
     - met (stretch), stretch
   * - Largest DNL magnitude on the model, one figure per mismatch sample (``model_dnl_stretch``)
     - at most 0.3
     - LSB
     - configured
     - 0.138, worst of 20 samples
     -
     -
     - met (stretch), stretch
   * - Largest code difference between the model and the transistors on the ten DC inputs (``model_agreement``)
     - at most 1
     - LSB
     - configured
     - 0
     - 0
     - 0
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
     - 98.2
     -
     -
     - met
   * - Worst hold slack at the slow and fast corners with a 5% derate (``logic_hold_slack``)
     - at least 0
     - ns
     - configured
     - 0.285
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
   * - Decision held after the logic's capture edge, shortest in a frame (``decision_hold``)
     - at least 250
     - ns
     - configured
     - 516
     - 519
     - 523
     - met
   * - Ten DC inputs within 90% of full scale, error after best-fit gain and offset, every mismatch sample (``converter_error_mismatch``)
     - at most 1
     - LSB
     - configured
     - 0.488, worst of 8 samples
     -
     -
     - met
   * - Largest input-referred change of the ten DC inputs under a 50 mV sine and a 50 mV droop burst on VDDA and VDDD, code plus final residue (``converter_ripple``)
     - at most 0.5
     - LSB
     - configured
     - 0.00561, worst of 8 samples
     -
     -
     - met
   * - Change of one sample's offset between 0.45 V and 0.01 V common mode (``comparator_offset_drift``)
     - at most 2.1
     - mV
     - configured
     - 1.26, worst of 30 samples
     -
     -
     - met
   * - Largest change of one sample's offset under a 50 mV VDDA droop, static and as a 5 ns edge inside the integration, at 0.45 V and 0.01 V common mode (``comparator_supply``)
     - at most 0.7
     - mV
     - configured
     - 0.359, worst of 30 samples
     -
     -
     - met
   * - Model SNDR with the bank weights fitted from the top level and every other parameter ideal, coherent sine at -0.5 dBFS (``model_weights_sndr``)
     - at least 47
     - dB
     - configured
     - 49.4
     - 49.3
     - 49.5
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
     - 3.30 at 0.45 V; 3.54 at 0.01 V
     - met
   * - Change of one sample's offset between 0.45 V and 0.01 V common mode, on the schematic (``comparator_offset_drift``)
     - at most 2.1
     - mV
     - schematic
     - 1.53, worst of 30 samples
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
     - 0.0240
     - 0.152
     - 0.120
     - 0.196
   * - 0.116
     - 0.0150
     - 0.0150
     - 0.0240
     - 0.145
     - 0.116
     - 0.195
   * - 0.032
     - 0.0150
     - 0.0150
     - 0.0240
     - 0.144
     - 0.115
     - 0.193
   * - 0.018
     - 0.0150
     - 0.0150
     - 0.0240
     - 0.143
     - 0.115
     - 0.193
   * - 0.011
     - 0.0150
     - 0.0150
     - 0.0240
     - 0.143
     - 0.115
     - 0.193
   * - 0.008
     - 0.0150
     - 0.0150
     - 0.0240
     - 0.143
     - 0.115
     - 0.192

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
     - 24.3, 22.6, 21.8, 20.6, 17.4
     - 22.38 + 0.903 ln(1 mV / overdrive)
   * - tt_1v80_27
     - 0.01
     - 0.1, 0.5, 3.5, 20, 100
     - 29.3, 25.1, 23.8, 23.2, 23.2
     - 25.84 + 0.803 ln(1 mV / overdrive)
   * - ss_1v62_m20
     - 0.45
     - 0.1, 0.5, 3.5, 20, 100
     - 45.3, 41.9, 37.3, 33.3, 25.9
     - 39.91 + 2.699 ln(1 mV / overdrive)
   * - ss_1v62_m20
     - 0.01
     - 0.1, 0.5, 3.5, 20, 100
     - 46.1, 38.4, 30.9, 27.4, 25.4
     - 37.17 + 3.009 ln(1 mV / overdrive)
   * - ff_1v98_85
     - 0.45
     - 0.1, 0.5, 3.5, 20, 100
     - 22.3, 21.3, 20.5, 19.5, 18.9
     - 21.09 + 0.490 ln(1 mV / overdrive)
   * - ff_1v98_85
     - 0.01
     - 0.1, 0.5, 3.5, 20, 100
     - 31.1, 30.5, 29.7, 29.1, 28.9
     - 30.27 + 0.327 ln(1 mV / overdrive)

.. figure:: comparator_delay.png
   :width: 90%

   Comparator decision time against overdrive at each corner and common mode.

6 Power
=======

The power row counts the analog supply and the reference, averaged over ten
whole frames of the converter bench at 100 kS/s. The logic supply (VDDD)
feeds the kit buffers that drive the reference drivers' gates, which the row
does not count. The routed conversion control's own power at 1 MHz is given
by the flow in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_1v80_27
   * - ``logic_power_uw``
     - uW
     - 3.95

The charge that each supply gives per conversion is given in the following
table, from the power bench (``make power``) on the schematics, because the
bench reads device currents that extraction renumbers. It converts four DC
inputs spread over the range, and power is the charge times the supply
voltage at 100 kS/s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_1v80_27
     - ss_1v62_m20
     - ff_1v98_85
   * - ``vdda_pc``
     - pC
     - 10.3
     - 5.91
     - 28.5
   * - ``vref_pc``
     - pC
     - 4.29
     - 4.72
     - 3.78
   * - ``vddd_pc``
     - pC
     - 0.549
     - 0.448
     - 0.692
   * - ``vdda_uw``
     - uW
     - 1.86
     - 0.957
     - 5.64
   * - ``vref_uw``
     - uW
     - 0.386
     - 0.425
     - 0.340
   * - ``vddd_uw``
     - uW
     - 0.0987
     - 0.0725
     - 0.137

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
     - 9.72
     - 5.43
     - 26.1
   * - ``clock_buffer_pc``
     - pC
     - 0.693
     - 0.571
     - 1.36
   * - ``decision_latch_pc``
     - pC
     - 0.0976
     - 0.0558
     - 1.05
   * - ``sampling_switch_pc``
     - pC
     - 0.0211
     - 0.0170
     - 0.172
   * - ``vdda_rest_pc``
     - pC
     - -0.186
     - -0.165
     - -0.203

Nearly all of the VDDA charge is the comparator's. Its only paths from VDDA
are the tail and the two output inverters. The charge is split by device and
phase in the following table, where early is the first 60 ns of each
evaluation, late is the rest of it, and reset is the clock's high phase.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt_1v80_27
     - ss_1v62_m20
     - ff_1v98_85
   * - ``tail_early_pc``
     - pC
     - 4.49
     - 2.81
     - 6.26
   * - ``tail_late_pc``
     - pC
     - 2.73
     - 2.53
     - 4.12
   * - ``tail_reset_pc``
     - pC
     - 0.000160
     - 4.85e-05
     - 0.00418
   * - ``latch_pmos_early_pc``
     - pC
     - 1.00
     - 0.786
     - 1.24
   * - ``latch_pmos_late_pc``
     - pC
     - 0.405
     - 0.383
     - 1.75
   * - ``latch_nmos_early_pc``
     - pC
     - 0.729
     - 0.427
     - 1.07
   * - ``latch_nmos_late_pc``
     - pC
     - 0.389
     - 0.354
     - 1.75
   * - ``reset_devices_evaluation_pc``
     - pC
     - 0.00325
     - 0.000219
     - 0.0178
   * - ``reset_devices_reset_pc``
     - pC
     - 6.03
     - 4.50
     - 7.48
   * - ``inverters_evaluation_pc``
     - pC
     - 2.42
     - 0.0362
     - 15.5
   * - ``inverters_reset_pc``
     - pC
     - 0.0826
     - 0.0489
     - 0.237

The tail charges the tail node, both first-stage nodes and the latch nodes
from ground towards VDDA in every evaluation, through the input pair's gate
and junction capacitance, and the four reset devices return that charge to
ground at the next reset. The cross-coupled NMOS carry the rest of the tail's
charge to ground, during the regeneration and afterwards through the latch
PMOS of the losing side, which sits at zero gate drive. The weak tail makes
the latch node that ends high rise slowly, so it crosses the switching region
of the output inverter behind it slowly, and the inverter conducts from VDDA
to ground while it does.

That crossing is what makes the VDDA draw fall so steeply from ff_1v98_85 to
ss_1v62_m20. At the fast corner the inverter's two thresholds overlap widely
at 1.98 V, and its conduction is the largest single share of the comparator's
charge. At ss_1v62_m20 the thresholds of the regular devices at -20 C add up
to about the 1.62 V supply, so the two devices are hardly ever on together.
The tail charge itself changes far less between the corners, because it
follows the supply voltage and the node capacitance.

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
     - 35.2
     - 0.519
     - 4.66
     - 24.9
     - 294
   * - ``vref_idle_nw``
     - nW
     - 0.0348
     - 0.120
     - 0.0334
     - 0.0907
     - 0.0375
     - 0.175
   * - ``vddd_idle_nw``
     - nW
     - 0.247
     - 0.413
     - 0.144
     - 0.168
     - 0.584
     - 5.19
   * - ``idle_nw``
     - nW
     - 2.47
     - 35.7
     - 0.697
     - 4.91
     - 25.6
     - 299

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
     - 49.4
     - 49.3
     - 49.5
   * - ``sfdr_db``
     - dB
     - 66.8
     - 68.0
     - 66.3
   * - ``enob_bits``
     - bit
     - 7.91
     - 7.90
     - 7.93
   * - ``dnl_lsb``
     - LSB
     - 0.0428
     - 0.0360
     - 0.0494
   * - ``inl_lsb``
     - LSB
     - 0.0579
     - 0.0486
     - 0.0422
   * - ``agreement_lsb``
     - LSB
     - 0
     - 0
     - 0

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
the following table, from the sign-off run of commit 5661269 on 2026-12-25.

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
     - 68 devices and 11 ports match
   * - Extraction
     - pass
     - 304.5 fF and 0 resistors of wiring in build/signoff/core/netlists/core.spice
   * - LEF
     - n/a
     - no block is handed over with a LEF

.. figure:: core_layout.png
   :width: 60%

   Layout of the drawn core.

10.2 Reference Driver
---------------------

One driver cell covers 30.7 um2,
and nineteen of them abut in one row under each array. The pull-up sits in an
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

The driver's own row settles one driver with its eight units from VREF
through 100 ohm. The rest of the array holds the far side of the units, which
the bench models as 120 grounded units. The error 400 ns after each input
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
     - 7.03e-07
     - 7.46e-07
     - 1.03e-06
   * - ``settle_rise_lsb``
     - LSB
     - 0
     - 0
     - 0
   * - ``settle_time_fall_ns``
     - ns
     - 25.9
     - 32.8
     - 21.8
   * - ``settle_time_rise_ns``
     - ns
     - 8.52
     - 14.1
     - 5.85

10.3 Capacitor Array
--------------------

The array's own row judges each bank's extracted weight against 2^k times the
array's own unit (its total over 128), so a uniform addition to every unit,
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
     - 1563 fF and 0 resistors of wiring in build/signoff/cdac/netlists/cdac.spice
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
     - 8.00
     - 8.00
     - 8.00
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
     - 0.00805
     - 0.00705
     - 0.00925

10.4 Macro
----------

The macro places the core between the two arrays, which are mirror images
about the core's vertical axis, so the topp and topn runs have the same
length, layers and neighbours. A row of nineteen drivers sits under each
array, each bank's drivers under its bus. It covers
45403 um2 (403.22 um by 112.6 um). The
logic pins are on met2 and met3 along the bottom edge, vinp, vref and vinn
along the top edge (met3, met4 and met3), and vdda and vssa are met3 straps
at the bottom edge on both sides of the core. topp and topn are labelled
inside on their met4 runs.

The macro's views are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - View
     - Source
   * - GDS
     - ``build/layout/fulsar.gds``, built by ``make gds`` from ``layout/fulsar.tcl`` and the block scripts
   * - LEF
     - ``build/layout/fulsar.lef``, written by Magic from the layout, with OBS over every routed layer and met5 over both arrays
   * - Schematic
     - ``circuit/fulsar.spice``, which includes its blocks
   * - Extracted SPICE
     - ``build/extracted/fulsar.spice``, from ``signoff extract signoff/macro.toml fulsar``
   * - Model
     - ``model/fulsar_model.sv``, fitted at each corner from the extracted macro

Its checks and its own row, the top-plate parasitic of the extracted macro
against its array from the sum of the bank steps, are given in the following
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
     - 400 devices and 24 ports match
   * - Extraction
     - pass
     - 3655 fF and 0 resistors of wiring in build/signoff/macro/netlists/fulsar.spice
   * - LEF
     - pass
     - 0 pieces of metal under no PIN or OBS; 24 pins; 403.22 by 112.6 um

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
   * - Top-plate parasitic of the extracted macro against its array, from the sum of the bank steps (``top_parasitic``)
     - at most 4
     - %
     - layout
     - 1.10
     - 0.993
     - 1.23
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

Nothing stays unmet: no item failed, every stretch row is met, and every part is built.
