.. ============================================================================
.. design_review.rst
.. Findings of the plan's design review
.. ============================================================================

======================================
fulsar Design Review Findings
======================================

1 Findings
==========

The plan was reviewed before design work began, and a second reading of the
plan added three cases (S1 to S3). Each finding below was worked by hand from
the plan, the specification and the PDK model files, and the plan was changed
before any circuit was drawn. The following table gives each failing case, its
severity, the fix and the test or run that covers it. A part that is not built
yet is named as such, and its case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bank weights fitted on the bare DAC miss the top-plate parasitic. At a
       3 % parasitic the centre of code 242 reads 245 or 246 on transistors
       and 242 on the model, against the 1 LSB agreement limit.
     - high
     - The model takes its weights by stepping each DAC bit through the whole
       top level (drivers, both DAC halves, core in reset) at each corner.
     - Not built yet: model_agreement and its pytest case are pending.
   * - R2
     - The planted fault ``dac_bits_crossed`` edits the top level, which a
       model fitted on the bare DAC never reads, so no model figure moves.
     - high
     - Same fit as R1.
     - Not built yet: the fault is pending with the model.
   * - R3
     - Quantisation is not zero at code centres once the gain is off. At a
       3 % gain error an ideal converter leaves 0.40 to 0.49 LSB after the
       best fit.
     - medium
     - Quantisation is budgeted at 0.5 LSB. The converter post prints
       ``ideal_error_lsb`` beside ``code_error_lsb``.
     - pytest cases with a 3 % gain error and a one-code slip; the converter
       bench at every corner.
   * - R4
     - A converter whose comparator never fires gives ten equal codes, which a
       least-squares fit reads as gain 0 and zero error.
     - medium
     - The post exits non-zero unless the codes rise strictly and the gain
       lies within 0.9 to 1.1.
     - pytest cases with constant codes, a falling code and a gain of 0.5.
   * - R5
     - A 16 um² input pair gives 3.85 mV of offset sigma on its own, and a
       regular-threshold latch PMOS can't trip at ss_1v62_m20.
     - medium
     - Input pair W·L of at least 32 um², low-threshold latch PMOS, both latch
       pairs at least 2 um².
     - comparator_offset_sigma over 30 samples; comparator_delay at
       ss_1v62_m20.
   * - R6
     - The larger pair adds about 185 fF per side, which on a 5 um unit array
       at cap low exceeds the parasitic budget.
     - medium
     - Unit capacitor of 6 um x 6 um and a 4 % parasitic budget at cap low.
     - The converter bench's gain at ff_1v98_85. The model's SNDR is pending.
   * - R7
     - A tail width typed ten times small lies below the model bin, so
       ngspice stops, and a crash is no catch.
     - medium
     - The planted slip is the tail length typed ten times long.
     - The ``tail_length`` fault, caught by comparator_delay.
   * - R8
     - With no stated source resistances, 10 kohm on VREF leaves 0.38 LSB of
       bottom-plate error after 400 ns at ss_1v62_m20.
     - medium
     - The benches drive the clock through 100 ohm, VREF through 100 ohm with
       no decoupling and each input through 1 kohm.
     - The converter bench at every corner, and the DAC settling bench
       (run at every corner outside CI, since no row uses it).
   * - R9
     - Once the core is drawn, the offset row is judged only on the extracted
       core, and the specification asks for it on the schematic too.
     - medium
     - A further configuration keeps the core on its schematic with its own
       offset row.
     - Not built yet: pending until the core is drawn.
   * - S1
     - The model has no charge injection, droop or signal-dependent tracking.
       A third-order switch error of 1 LSB peak at ff_1v98_85 takes the real
       SNDR to about 41 dB while the model still reads about 49 dB.
     - high
     - The model must take the held differential voltage against input level
       and slope from transistor runs of the core with the array at each
       corner, droop included, and apply it before quantisation.
     - Not built yet: the rule is written into the pending row of the model.
       The converter bench shows no such error at the ten inputs: its code
       error equals the ideal quantiser's at every corner.
   * - S2
     - Ten rising inputs 25 LSB apart turn incomplete tracking into one
       common offset, which the fit removes. At 45 kohm of source plus switch
       a full-scale step is 5.7 LSB wrong while the row passes.
     - medium
     - The converter bench applies its inputs in alternating order (13, 242,
       38, 217 and so on) after a discarded frame at code 242, and the post
       sorts by input before the fit and the monotonic check.
     - The converter bench at every corner; the pytest case that reads the
       alternating order.
   * - S3
     - The logic captures the decision on the edge that resets the
       comparator, with about 1 ns of hold that no run checks against a
       clock-tree delay. At 1.2 ns of latency plus skew every decision reads
       as the reset level.
     - high
     - A NAND set-reset latch after the comparator's output inverters holds
       the decision until the next evaluation. The flow must also constrain
       ``comp`` with its real minimum delay.
     - The own row ``decision_hold`` (at least 250 ns, a quarter period) on
       the converter bench at every corner. The flow constraint is pending
       with the flow.
