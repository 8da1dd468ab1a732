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
severity, the fix and the test or run that covers it.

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
     - model_agreement at every corner (the model bench runs the converter
       bench on transistors beside the model), and the pytest case in which
       a known 3 % parasitic gives its weights.
   * - R2
     - The planted fault ``dac_bits_crossed`` edits the top level, which a
       model fitted on the bare DAC never reads, so no model figure moves.
     - high
     - Same fit as R1.
     - The fault ``dac_bits_crossed``, which crosses the drivers of the two
       smallest positive banks in the top level. It is caught by the own row
       model_weights_sndr, whose short bench fits the bank weights from the
       top level (42.7 dB under the fault against 47 dB), and the whole
       model bench reads 42.75 dB under it at tt_1v80_27 (design notes,
       section 1.13).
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
     - The converter bench's gain at ff_1v98_85, and model_sndr at every
       corner with the weights fitted through the top level.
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
     - ``signoff/fulsar_schematic.toml``, which keeps the core on its
       schematic and holds the offset sigma to 5 mV at 0.45 V and 0.01 V.
   * - S1
     - The model has no charge injection, droop or signal-dependent tracking.
       A third-order switch error of 1 LSB peak at ff_1v98_85 takes the real
       SNDR to about 41 dB while the model still reads about 49 dB.
     - high
     - The model must take the held differential voltage against input level
       and slope from transistor runs of the core with the array at each
       corner, droop included, and apply it before quantisation.
     - The model holds the sampled differential voltage as a cubic in the
       input plus a slope term, and each plate's droop against its input,
       fitted at each corner from the model bench's run of the top level
       with the comparator in reset (twelve frames at eight levels and four
       slopes of up to 0.05 V/us). model_sndr at every corner.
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
       the converter bench at every corner, and logic_setup_slack and
       logic_hold_slack of the flow, whose constraints give ``comp`` after
       the falling edge between the fastest decision found within the
       specification's ranges (8 ns, at ff_1v98_m20) and 60 ns.

2 Findings on the First Landing and the Layout Plan
===================================================

The converter of the first landing was read as netlists and waveforms, and
the plan for the layout, the model and the logic was read before that work
began. Findings A1 to A6 come from the first reading and B1 to B5 from the
second. The following table gives each failing case, its severity, the fix
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The offset bench held the top plates at 0.45 V only, while d0 to d2
       are decided near 10 mV. There the first comparator's offset sigma was
       5.18 mV over the CI's 30 samples, against 3.33 mV at 0.45 V.
     - high
     - The offset row is held at 0.45 V and 0.01 V. The comparator was
       resized for the low common mode (design notes, section 1.9). In the
       CI run its sigma is 3.30 mV and 3.54 mV on the schematic and 2.34 mV
       and 2.38 mV on the extracted core.
     - comparator_offset_sigma at both common modes, on the extracted core in
       ``signoff/fulsar.toml`` and on the schematic in
       ``signoff/fulsar_schematic.toml``.
   * - A2
     - The noise bench read the pair's gm from a device probe, which finds
       nothing in an extracted netlist with renumbered devices.
     - high
     - The bench finds the pair fingers by their connections in whatever
       netlist it is given and probes those (design notes, section 1.10).
     - comparator_noise on the extracted core at every corner, and its
       pytest cases on flat and hierarchical netlists.
   * - A3
     - On a fresh machine ``make test`` stopped at pytest, and ``make typ``
       found numpy only by accident.
     - medium
     - ``requirements.txt``, installed once for each build folder by
       ``make requirements``, on which the simulation and test targets
       depend.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - A4
     - No bench disturbed the supplies, so the differential design's supply
       rejection was shown nowhere.
     - medium
     - ``converter_ripple`` converts the ten inputs clean and under a 50 mV
       sine and a 50 mV burst on VDDA and the logic supply together.
     - The own row converter_ripple over 8 mismatch samples.
   * - A5
     - The reference drivers' gates are charged from the logic supply, which
       the power row leaves out.
     - low
     - The converter bench prints ``logic_power_uw`` beside ``power_uw``.
     - The converter bench at every corner, with both figures in the README.
   * - A6
     - One sample's offset changed by up to 7.45 mV between 0.45 V and
       0.01 V, enough for a missing code, while the SNDR hardly moves.
     - high
     - The latch PMOS, which carried the change, were made four times wider
       at the same length, with a weaker tail and a narrow latch NMOS. In
       the CI run of ``.ci/run`` the largest change is 1.53 mV on the
       schematic and 1.26 mV on the extracted core.
     - The own row comparator_offset_drift (every one of 30 samples within
       2.1 mV) in both configurations, and model_dnl_stretch over 20
       samples, in which the model takes each sample's offset at the common
       mode of each decision.
   * - B1
     - Once the core is drawn, a fault that patches only the schematic no
       longer reaches the simulated netlist, and a fault build that runs
       the sign-off fails instead of being caught.
     - high
     - ``make gds`` runs only the Magic scripts and is the build of every
       fault that touches the layout. ``tail_length`` patches the schematic
       and the layout script alike.
     - The faults tail_length (comparator_delay on the extracted core) and
       pair_gate (lvs of ``signoff/core.toml``).
   * - B2
     - The offset, noise and delay benches stopped at 0.05 V, while d0 to d2
       set most code transitions at 8 to 18 mV.
     - high
     - Folded into A1. The delay and noise benches add 0.01 V and print the
       worst common mode. The model fits offset and noise at 0.45, 0.116,
       0.032, 0.018, 0.011 and 0.008 V.
     - comparator_offset_sigma, comparator_noise and comparator_delay at
       0.01 V.
   * - B3
     - Without mismatch both halves are identical, so a ripple figure reads
       zero whatever the circuit's sensitivity.
     - medium
     - The ripple row is judged over 8 mismatch samples, and its figure adds
       the change of the final top-plate residue to the code change, so it
       resolves well below 0.1 LSB.
     - The own row converter_ripple.
   * - B4
     - With the model fitted in full at three corners and twenty samples, a
       fault that reruns the model at three corners and the converter under
       eight samples, CI reaches 30 to 35 minutes on 8 cores.
     - medium
     - Under a mismatch sample the model bench refits only the bank weights
       (from the eight DC levels) and the offset against common mode, and
       skips the noise, the decision time and the transistor run. One model
       run was timed at tt_1v80_27 and one under a sample before CI was
       wired. The first CI run with the model took 29 min 53 s, so
       ``dac_bits_crossed`` is aimed at the own row model_weights_sndr of a
       short bench that fits only the bank weights (design notes, section
       1.13).
     - The wall time of ``.ci/run`` on 8 cores.
   * - B5
     - A logic testbench that checks codes against an ideal SAR fails a
       correct control on a model with gain error and noise.
     - medium
     - The testbench checks the register against the decisions that the
       model's comparator gave, and compares codes with an ideal quantiser
       only in a directed run at unit gain with no offset and no noise.
     - logic_bench and logic_reset, and the fault ``pointer_direction``.

3 Findings on the Landed Converter and the Macro Plan
=====================================================

The landed converter was read as netlists, layout and results and run on a
clean clone, and the plan for the drawn macro was read before that work
began. Findings C1 to C8 come from the first reading and D1 to D5 from the
second. C6 and C7 did not hold when they were simulated and are kept for the
record. The following table gives each failing case, its severity, the fix
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The logic supply's figure counts only the bench's kit buffers and
       inverter, because the control runs in d_cosim and draws nothing, so
       the power of the 36 flip-flops at 1 MHz was given nowhere.
     - medium
     - ``flow/flow.py`` runs OpenROAD's ``report_power`` on the routed
       control with its extracted parasitics at the kit's typical Liberty,
       with the activity of the logic bench's 2000-frame random run at
       1 MHz, and prints ``logic_power_uw``. Only the control's 28 ports
       take their activity from that run, and OpenSTA propagates it to the
       inner nets.
     - ``logic_flow.logic_power_uw`` (3.95 µW in the CI run of
       5661269), and the power by supply in the README and the datasheet.
   * - C2
     - The ripple figure can't see the comparator, whose tail and pair well
       ride on VDDA.
     - medium
     - ``bench/comparator_supply.sp`` searches one sample's offset on the
       extracted core at 0.45 V and 0.01 V, undisturbed and under a 50 mV
       VDDA droop, static and as a 5 ns edge inside the integration.
     - The own row comparator_supply, every one of 30 samples within
       0.7 mV (largest 0.359 mV in the CI run of 5661269).
   * - C3
     - The model adds comparator noise to each decision of the agreement
       record, and the transistors are silent in transient, so one input
       near a transition read 1 LSB at tt_1v80_27.
     - medium
     - The ten-input record runs the model with ``+noiseless``, and the
       sine and ramp keep the noise.
     - model_agreement, 0 LSB at every corner in the CI run of 5661269.
   * - C4
     - The VDDA current falls from 3.11 uA at ff_1v98_85 to 0.71 uA at
       ss_1v62_m20, much faster than the supply, and the charge by block
       and phase was not known.
     - medium
     - ``make power`` runs the converter on the schematic with device
       current probes and gives the charge per conversion by supply, block,
       phase and device, and the draw with the clock stopped at 27 C and
       85 C. The comparator's output inverters carry most of the fall:
       they conduct from VDDA to ground while a slowly rising latch node
       crosses their threshold, which the weak tail makes slow, and draw
       15.5 pC a conversion at ff_1v98_85, 2.4 pC at tt_1v80_27 and
       0.04 pC at ss_1v62_m20.
     - The power section of the datasheet, from ``make power``.
   * - C5
     - No crossing took the slow process hot, where the comparator is
       slowest.
     - low
     - ss_1v62_85 joins ``make crossings``.
     - ``make crossings``, 42.3 ns decision time there on the extracted
       core (design notes, section 2).
   * - C6
     - Refuted. The extracted offset sigma was said to lie below the pair's
       own floor, which came from the per-device model files rather than
       the combined models that signoff simulates.
     - none
     - none
     - The run of 100 further samples in the review.
   * - C7
     - Refuted. The decision time at ss and 85 C was estimated at 72 ns by
       scaling.
     - none
     - none
     - ``make crossings``, 42.3 ns.
   * - C8
     - Three files opened by summarising their ports or options, and
       ``doc/datasheet.py`` was a 1449-line reader of the sign-off reports
       for a datasheet whose prose is fixed.
     - low
     - The openings are cut. The datasheet's prose is hand-written in
       ``doc/datasheet_template.rst``, and ``doc/datasheet.py`` (768 lines,
       about half its old size, not the third that was asked for) fills its
       marks with tables, figures and plots and fails on any missing,
       garbled or unreplaced mark.
     - Reading, and ``tests/test_datasheet.py``.
   * - D1
     - The extracted macro is flat, so a composed deck's probe
       ``v(xdut.xcore.decision_p)`` names no net, and the model bench's
       transistor run fails.
     - high
     - ``fulsar/decks.py`` joins every probe through a cell that lacks the
       probed instance, as signoff does in its own decks, and the model
       benches list the macro in their cells. The DAC fit probes only the
       labelled ``topp`` and ``topn``.
     - ``tests/test_decks.py`` (the converter deck against a flat and a
       hierarchical stub), and ``signoff sim`` of the model bench at
       tt_1v80_27 on the extracted macro (49.36 dB, agreement 0 LSB).
   * - D2
     - A fault that patches only ``fulsar.spice`` no longer reaches the
       simulated netlist.
     - high
     - ``dac_bits_crossed`` swaps the two smallest buses in the macro's
       bank table and in ``fulsar.spice`` alike, with ``make gds`` as its
       build, and ``topp`` and ``topn`` are labelled in the macro.
     - The fault, 41.53 dB at tt_1v80_27 in a patched copy before CI, and
       41.45 to 41.54 dB at the three corners in the CI run of 5661269, against 47 dB.
   * - D3
     - The MIM generator's bottom-plate strips sit beside the top plate in
       met4, and a bank judged against ideal units would read a uniform
       coupling as a weight error.
     - medium
     - The top-plate grid runs in met4 clear of the strips by at least
       0.3 um, and each bank's weight is judged as a ratio to the array's
       own unit.
     - ``tests/test_bank_weights.py`` (a uniform +0.5 % reads below
       1e-9 LSB, one moved unit reads +1 and -1 LSB, truncated and garbled
       netlists fail), the own row of ``signoff/cdac.toml`` (worst
       0.0092 LSB in the CI run of 5661269), and the fault
       ``unit_bank_joined``, one bank-4 unit's bottom plate joined to the
       bank-5 bus, caught by LVS of ``signoff/cdac.toml``.
   * - D4
     - Bank buses in met1 under the plates break capm.10 of the kit's full
       KLayout deck, which signoff's deck does not hold.
     - medium
     - Bank buses in met2 only, under the met3 plates. ``make capm``, part
       of ``make test`` and ``make layout``, runs capm.6, 7, 8 and 10 from
       the kit's deck on the array and the macro on one thread and fails on
       any marker. The deck's other capm rules name the layers one level
       down and would flag the buses, and signoff's deck holds them on the
       right layers (design notes, section 1.17).
     - ``make capm``, zero markers on both.
   * - D5
     - Extracting the macro in every configuration and fault copy, with
       converter runs in its own configuration, takes CI to 30 to 40
       minutes.
     - medium
     - The macro's configuration judges the top-plate parasitic from one
       9 us bank-step run. The converter's configuration runs side by side
       with the drawn blocks' configurations. Each new configuration and
       fault was timed once before CI (``signoff/cdac.toml`` 8.6 s,
       ``signoff/reference_driver.toml`` 3.8 s, ``signoff/macro.toml``
       30 s, the weights bench under ``dac_bits_crossed`` 40 s a corner).
     - The wall time of ``.ci/run``, 27 min 56 s on 8 cores for 5661269.

4 Findings on the Drawn Macro and the Low-Power Plan
====================================================

The drawn macro was read as layout scripts, netlists, its LEF and its
extracted netlist, and its LEF was given to OpenROAD as an integrator's tool
would take it (E1 to E6). The plan for the low-power revision, the hard macro
with its control and the ten-bit variant was read before that work began
(F1 to F5). The findings that the low-power revision touches are given in the
following table with the fix and the test or run that covers each. F1 and F4
belong to the ten-bit variant and the hard macro and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Magic wrote each layer's obstruction as the bounding box of its drawn
       shapes, so the upper rows of both arrays were open on li1 to met2 and
       met3 ended at the plate edges. Placed with the platform's grid, the
       macro got three met1 rails and a routed met1 net over the arrays, and
       the kit's fill was blocked only on met5.
     - high
     - Obstructions on li1 to met5 over each array's plates grown by
       1.2 um, over the core and over both driver rows, drawn in a cell of
       their own so that they erase no wiring. Fill blocks on met5 over the
       keep-out and on met1 and met2 under the plates. signoff's read-back of
       the GDS takes fill blocks as metal, so none is drawn on met3 and met4,
       and the kit's map has none for li1 (open items).
     - ``make lef``, part of ``make test``: the keep-out check (every
       layer covers both arrays plus 1.2 um, and
       ``tests/test_lef_keep_out.py`` with a LEF missing its met1
       obstruction, which fails) and the placement check (0 grid and 0
       signal shapes over the arrays in the CI run of 196bfca, where a run
       of the same check on the LEF of ea989b2, before the change, gave
       three met1 rails and a met1 net).
   * - E2
     - The bank-step bench stepped only the P banks, so no row held topp
       against topn and a slip on the N half alone passed CI.
     - medium
     - The bench steps the N banks too, and an own row holds the difference
       of the two parasitics, each against its own array.
     - ``signoff/macro.toml``, 0.019, 0.018 and 0.031 points against 0.5 at
       the three corners in the CI run of 196bfca.
   * - E3
     - Neither the README nor the datasheet said that antenna rules are
       not run and that wire resistance is not extracted.
     - low
     - Both say so, with the hand figures that stand in: top-plate met4 area
       ratio 80 and sidewall ratio 60 against 400, and about 45 ohm on the
       VREF path against the 1.5 kohm settling budget.
     - Reading of the README and the datasheet's macro section.
   * - E4
     - The macro's power pins are met3 stubs walled by obstruction, which a
       met4 or met5 grid reaches only through a hand-drawn stub.
     - low
     - Wide straps belong to the hard macro with its control, which is not
       built yet. The placement check routes to the macro's edge pins.
     - Not covered yet.
   * - E5
     - Abbreviated names in the macro script, a comment that gave both
       top-plate runs the same neighbours, an eleven-word banner and a driver
       file that opened with a summary.
     - low
     - Whole-word names, the comment corrected with the extracted couplings
       (0.50 and 0.10 fF on topp, 0.43 and 0.10 fF on topn, 25 uV between
       the plates), the banner and the opening cut.
     - Reading of ``layout/fulsar.tcl``, ``circuit/cdac.spice`` and
       ``circuit/reference_driver.spice``.
   * - E6
     - Nothing simulated the routed control, so a flow step that changed the
       function passed every row, and a transistor run of the routed netlist
       had skipped its counter's wrap while Icarus was correct.
     - medium
     - The logic testbench and the reset test run on the routed netlist
       with the kit's cell models in Icarus. The control bench runs the
       routed netlist as the kit's cells in the converter deck at
       ``reltol=1e-4``, at which the flip-flop states lost at the default
       tolerance hold (design notes, section 1.31), and compares its codes
       and every output before every edge with the d_cosim run.
     - The own rows ``logic_netlist_bench`` and ``logic_netlist_reset``
       (0 and 0), ``control_codes`` and ``control_sequence`` (0 codes and 0
       outputs of 112 edges) in the CI run of 196bfca.
   * - F2
     - The ten-bit variant reuses the comparator and needs less drift, so a
       revision that shrinks the latch or moves the offset would cost it.
     - medium
     - The input pair and the latch keep their areas. With the mismatch
       draws held equal the revision moved the sigma and drift by 2.5 % at
       most (design notes, section 1.36). The CI's seeds draw on other
       devices since the device order changed, so the open items keep the
       comparison.
     - ``comparator_offset_sigma`` and ``comparator_offset_drift`` in both
       configurations; the comparison with equal draws stands in the open
       items.
   * - F3
     - The control's first target could not be met, because the registers
       that clock every cycle already take 0.9 uW.
     - medium
     - A Johnson counter, en and eoc take every edge, each bank's pair is
       clocked once a frame by a counter bit, and the clock tree is three
       clkbuf_1. The 24 buffers counted as hold buffers were port buffers
       (design notes, section 1.27). Target 1.2 uW, measured.
     - The own row ``control_logic_power``, 0.986 uW, and
       ``control_total_power``, 1.78 uW against 3.0 uW, in the CI run of
       196bfca.
   * - F5
     - A 30 % margin on every locked row can't hold for the model's SNDR.
     - low
     - The margins are held row by row: 30 % of the limit for code error,
       power, delay, noise and offset, and 48.1 dB for the model's SNDR.
     - The CI run of 196bfca: code error 0.369 LSB (1.5), power 0.748 uW
       (10), delay 36.8 ns (60), noise 0.219 mV (0.8), offset 2.92 mV (5),
       model SNDR 49.5 dB.
