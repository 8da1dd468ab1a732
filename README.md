# fulsar

fulsar is an 8-bit, 100 kS/s fully differential SAR ADC hard IP on SKY130 for
a wearable ECG and EEG acquisition chip. Each input is sampled on the top plate
of a binary-weighted array of 128 MIM units per side, and the bottom plates are
switched from VREF to ground one bank at a time (monotonic switching). A
PMOS-input StrongARM comparator with a set-reset decision latch resolves each
bit. Its tail is turned off as soon as it has decided and its output inverters
are precharged, so it draws charge only while it integrates. The conversion
control is synthesisable SystemVerilog that runs inside the ngspice transient
through d_cosim and Verilator, and it is also routed and simulated as the
kit's transistor cells. Every analog block is differential, so supply and
common-mode disturbances reach the code only through mismatch. The whole IP
draws 1.78 uW at 100 kS/s and tt_1v80_27, 74 fJ a conversion step at
7.92 bits.

```
vinp ──[sampling switch]──┬── topp ──────────────┐
                          │                      │
                   [cdac P, 128 units]     [comparator]──[decision latch]──► outp, outn ──► logic
                   [reference drivers P]         ▲
                                            [clock buffer]◄── clk, en
vinn ──[sampling switch]──┬── topn ──────────────┘
                   [cdac N, 128 units]
                   [reference drivers N]

logic (sar_control.sv): clk, rst_n, comp ──► sample, en, dacp[6:0], dacn[6:0], code[7:0], eoc
```

## 1 Results

The whole analog part is drawn in Magic as one macro, `fulsar`: the core
(comparator, clock buffer, decision latch and both sampling switches) between
the two capacitor arrays, which are mirror images, and a row of twelve
reference drivers under each array. `signoff/fulsar.toml` puts the macro,
extracted flat from its layout, into the converter, ripple, control and model
benches, and the comparator benches place the core alone, extracted from its
own layout. The kit's buffers and inverters around the macro come from the
kit's layout, and the logic runs in d_cosim, except in the control bench,
where the routed control runs as the kit's cells from their layout. signoff
labels every converter and comparator row "configured", because every block
in them is simulated from its layout. The core, one array, one driver and the
macro each have their own configuration of kind analog with DRC, LVS,
extraction and one row.

The following table gives every row. The figures come from the `.ci/run` of
commit 196bfca on a clean clone with an empty HOME (34 min 51 s on 8 cores),
in which `signoff run` gave SIGNOFF PASS on all six configurations and all
five planted faults were caught. The last column gives the worst figure of the
landing before the low-power revision (CI run of 5661269), which had 75.6 fF
units, nineteen drivers a side, the earlier comparator and the control in
d_cosim only.

| row | limit | netlist | tt_1v80_27 | ss_1v62_m20 | ff_1v98_85 | before |
|---|---|---|---|---|---|---|
| code error after best-fit gain and offset, ten DC inputs | 1 LSB typical, 1.5 LSB every corner | extracted macro | 0.296 LSB | 0.296 LSB | 0.369 LSB | 0.384 LSB |
| analog supply plus reference power at 100 kS/s | 10 uW, typical | extracted macro | 0.748 uW | | | 2.69 uW |
| comparator decision time at 3.5 mV overdrive | 60 ns | extracted core | 19.4 ns | 36.8 ns | 14.2 ns | 37.3 ns |
| comparator input-referred noise, a .noise estimate | 0.8 mV rms | extracted core | 0.149 mV | 0.127 mV | 0.219 mV | 0.196 mV |
| comparator offset sigma, untrimmed, 30 samples, at 0.45 V and 0.01 V | 5 mV, typical | extracted core | 2.72 mV, 2.92 mV | | | 2.34 mV, 2.38 mV |
| | | schematic | 2.67 mV, 2.63 mV | | | 3.30 mV, 3.54 mV |
| SNDR on the model, 9.351 kHz at -0.5 dBFS | 47 dB at the worst corner | model of the extracted macro | 49.5 dB | 49.5 dB | 49.7 dB | 49.3 dB |
| SNDR on the model, stretch | 49 dB | model of the extracted macro | 49.5 dB | 49.5 dB | 49.7 dB | 49.3 dB |
| DNL on the model, 20 samples, stretch | 0.3 LSB | model of the extracted macro | 0.252 LSB | | | 0.138 LSB |
| model against transistor codes, ten DC inputs | 1 LSB | model and extracted macro | 0 LSB | 0 LSB | 1 LSB | 0 LSB |
| failed checks of the logic testbench around the model | 0 | RTL in Icarus | 0 | | | 0 |
| outputs left unknown after reset | 0 | RTL in Icarus | 0 | | | 0 |
| setup and hold slack, slow and fast Liberty, 5 % derate, each corner timed alone | 0 ns | routed logic | 96.97 ns, 0.248 ns | | | 98.2 ns, 0.285 ns |
| router violations | 0 | routed logic | 0 | | | 0 |
| whole IP power, routed control as the kit's cells (own row) | 3.0 uW | extracted macro and routed control | 1.78 uW | | | 6.64 uW (control from the flow's estimate) |
| logic supply of the routed control (own row) | 1.2 uW | routed control as the kit's cells | 0.986 uW | | | 3.95 uW (flow's estimate) |
| codes and outputs before every edge that differ from the d_cosim run (own rows) | 0 | routed control as the kit's cells | 0 codes, 0 of 112 edges | | | |
| latest crossing of a macro pin after its rising edge (own row) | 100 ns | routed control as the kit's cells | 5.67 ns | | | |
| failed checks and unknown outputs of the logic testbenches (own rows) | 0 | routed netlist in Icarus, kit cell models | 0, 0 | | | |
| offset drift from 0.45 V to 0.01 V, every one of 30 samples (own row) | 2.1 mV | extracted core | 1.66 mV | | | 1.26 mV |
| | | schematic | 1.28 mV | | | 1.53 mV |
| offset change under a 50 mV VDDA step, every one of 30 samples (own row) | 0.7 mV | extracted core | 0.422 mV | | | 0.359 mV |
| code error under mismatch, every one of 8 samples (own row) | 1 LSB | extracted macro | 0.479 LSB | | | 0.488 LSB |
| largest input-referred change under supply ripple, 8 samples (own row) | 0.5 LSB | extracted macro | 0.011 LSB | | | 0.0056 LSB |
| decision hold after the logic's capture edge (own row) | 250 ns | extracted macro | 511 ns | 519 ns | 508 ns | 516 ns |
| SNDR on the model with only its bank weights fitted (own row) | 47 dB | model of the extracted macro | 49.5 dB | 49.5 dB | 49.7 dB | 49.4 dB |
| decision time of the core alone (`signoff/core.toml`, own row) | 60 ns | layout | 19.4 ns | 36.8 ns | 14.2 ns | 37.3 ns |
| worst bank weight error of one array, from its steps in ngspice (`signoff/cdac.toml`, own row) | 0.05 LSB | layout | 0.0160 LSB | 0.0138 LSB | 0.0185 LSB | 0.0092 LSB |
| one driver's error 400 ns after its edge on sixteen units (`signoff/reference_driver.toml`, own row) | 0.1 LSB | layout | 7.1e-7 LSB | 7.5e-7 LSB | 1.0e-6 LSB | 1.0e-6 LSB |
| larger top-plate parasitic against the array (`signoff/macro.toml`, own row) | 4 % | layout | 1.86 % | 1.67 % | 2.10 % | 1.23 % |
| topp against topn, difference of the two parasitics (`signoff/macro.toml`, own row) | 0.5 % | layout | 0.019 % | 0.018 % | 0.031 % | |

On the extracted macro the ten codes read 11, 36, 63, 88, 115, 140, 167, 192,
219 and 244 at tt_1v80_27 and ss_1v62_m20 and 10, 36, 62, 88, 115, 140, 167,
193, 219 and 245 at ff_1v98_85 for inputs at the centres of codes 13 to 242.
The fitted gain is 1.019 at the first two corners and 1.026 at the third, and
the code error equals that of an ideal quantiser at that gain. The smaller
array carries a larger share of top-plate parasitic, which raises the gain.
At ff_1v98_85 the model gives 63 and 192 for the inputs that the transistors
put at 62 and 193, each 0.15 LSB from a transition at that gain, so the
agreement row reads its 1 LSB limit there. The model's SFDR is 68.0, 67.3 and
66.8 dB and its ENOB 7.92, 7.93 and 7.96 bits at tt_1v80_27, ss_1v62_m20 and
ff_1v98_85. The datasheet, `doc/datasheet.rst`, is filled from the same run
and from `make power` in the same clone by `make datasheet`.

The offset figures of the extracted core moved between the landings because
ngspice draws each device's mismatch in netlist order, and the revised core
orders its devices differently, so the CI's seeds now draw on other devices.
With the draws held equal the revision moved the sigma and the drift by
2.5 % at most (design notes, section 1.36). That comparison was made in
scratch decks and is not part of CI, so the open items keep it.

Power by supply at tt_1v80_27 is given in the following table. The control
bench runs the converter deck on the extracted macro with the routed control
typed out as the kit's cells in place of d_cosim, so its logic figure is a
transistor measurement, and it checks that the ten codes and every output
before each of 112 clock edges equal those of the d_cosim run. The flow's
`report_power` of the routed control, at the kit's typical Liberty with the
activity of the logic bench's random run on its ports and propagated inside,
is an estimate and stands beside it as a cross-check only.

| supply | power at tt_1v80_27 | source |
|---|---|---|
| VDDA, analog | 0.467 uW | control bench, extracted macro |
| VREF, reference | 0.327 uW | control bench, extracted macro |
| VDDD, routed conversion control | 0.986 uW | control bench, the kit's cells |
| whole IP | 1.78 uW | control bench |
| VDDD, routed conversion control | 0.861 uW | flow's `report_power`, an estimate |

The power row's own run, with the control in d_cosim behind kit buffers,
reads 0.439 uW on VDDA and 0.309 uW on VREF (0.748 uW). The analog draw is
0.707 uW at ss_1v62_m20 and 1.08 uW at ff_1v98_85, which the power row does
not judge.

Below 100 kS/s the clock is given in bursts of ten 1 MHz cycles, held low in
the sampling cycle between them. The power at a rate f is then the energy of
one conversion times f plus the draw with the clock held. The burst bench
(`make power`, run in the same clone after CI) converts four inputs spread
over the range in bursts, with the routed control as the kit's cells on the
extracted macro. The figures are given in the following table, and the
datasheet's power section plots the power from 1 kS/s to 100 kS/s.

| corner | energy of one conversion | VDDA, VREF, VDDD | draw with the clock held | 1 kS/s | 10 kS/s | 100 kS/s |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 17.96 pJ | 4.72, 3.35, 9.89 pJ | 4.54 nW | 0.023 uW | 0.184 uW | 1.80 uW |
| ss_1v62_m20 | 15.27 pJ | 3.94, 3.59, 7.74 pJ | 368 nW | 0.384 uW | 0.521 uW | 1.90 uW |
| ff_1v98_85 | 21.73 pJ | 5.39, 2.96, 13.38 pJ | 324 nW | 0.346 uW | 0.541 uW | 2.50 uW |

The held draw at ss_1v62_m20 comes from six delay cells on the control's en
line, whose 0.42/0.5 hvt PMOS model bin fails the model's own parameter check
at that corner and -20 C (design notes, section 1.37), so it is an artefact
of the kit's model. At ff_1v98_85 it is the macro's leakage at 85 C.

Each bank's weight, stepped in ngspice on the extracted array and read at the
top plate, as a ratio to the array's own unit (its total over 128), is given
in the following table from `signoff/cdac.toml` in the same run. The reading
of the extracted netlist's capacitances, kept beside it as a cross-check,
agrees within 0.0001 LSB on every bank at every corner.

| corner | bank 6 | bank 5 | bank 4 | bank 3 | bank 2 | bank 1 | bank 0 | fixed unit |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 63.984 | 31.984 | 15.998 | 8.0086 | 4.0031 | 2.0031 | 1.0110 | 1.0078 |
| ss_1v62_m20 | 63.986 | 31.986 | 15.998 | 8.0075 | 4.0027 | 2.0027 | 1.0096 | 1.0067 |
| ff_1v98_85 | 63.982 | 31.982 | 15.998 | 8.0100 | 4.0036 | 2.0035 | 1.0128 | 1.0090 |

The macro measures 342.74 um by 95.8 um (32834 um2, 0.033 mm2). Its unit
capacitor is 4.32 um by 4.32 um, 40.0 fF at typical, and one driver serves
sixteen units. Its views are given in the following table.

| view | file | made by |
|---|---|---|
| GDS | `build/layout/fulsar.gds` | `make gds`, from `layout/fulsar.tcl` and the block scripts alone |
| LEF | `build/layout/fulsar.lef` | Magic, in the same `make gds`, with OBS on li1 to met5 over each array grown by 1.2 um, over the core and over both driver rows |
| schematic | `circuit/fulsar.spice` | hand-written, including its blocks |
| extracted SPICE | `build/extracted/fulsar.spice` | `signoff extract signoff/macro.toml fulsar` |
| real-number model | `model/fulsar_model.sv` | fitted at each corner from the extracted macro by the model bench |

The macro's pins are given in the following table, with the layers of the
LEF. The pins on the bottom edge face the conversion control.

| pin | edge | layer | direction |
|---|---|---|---|
| `dacp6` to `dacp0` | bottom, left | met2 | input |
| `sample`, `en` | bottom, left of the core | met3 | input |
| `outn`, `outp` | bottom, under the core | met2 | output |
| `clk` | bottom, right of the core | met3 | input |
| `dacn0` to `dacn6` | bottom, right | met2 | input |
| `vssa`, `vdda` | bottom, both sides of the core | met3 | ground, power |
| `vinp`, `vinn` | top, beside the core | met3 | analog input |
| `vref` | top, on the axis | met4 | analog input |

The LEF keeps an integrator's grid, wires and routing off the arrays: li1 to
met5 are obstructed over each array's plates grown by 1.2 um (the met3 space
to a foreign bottom plate, and no li1 or met1 under a plate), over the core
and over both driver rows, and the keep-out stops short of the edge pins.
signoff's LEF check does not test this, so `make lef` runs two checks of the
project's own. The first reads the LEF and fails unless every one of those
layers covers each array's plates, read from the GDS, plus 1.2 um. The second
places the macro from its LEF in a small sky130hd block with the platform's
own power grid, routes nets past it at the height of its upper rows and to
its edge pins, and fails on any grid or signal shape over the arrays. On the
LEF of the landing before this one it found three met1 rails and a routed
met1 net over the arrays, and on this one none. The GDS carries the kit's
fill blocks on met5 over the keep-out and on met1 and met2 under the plates,
but none on li1, met3 and met4, because signoff's read-back of the GDS takes
those layers as metal (open items).

topp and topn are labelled inside on their met4 runs. Each has 47.43 fF of
wiring to the nets other than its banks, equal within 0.01 fF, read from
`signoff extract signoff/macro.toml fulsar`. Their neighbours differ: topp
couples 0.50 fF to sample and 0.10 fF to en, and topn 0.43 fF to sample and
0.10 fF to clk. Once the switches open on equal inputs the two plates differ
by 25 uV (0.004 LSB) at tt_1v80_27, which is the macro's bank-step bench's
`sampled_difference_uv`.

Antenna rules are not run by signoff, and wire resistance is not extracted,
because every configuration extracts capacitance only. The hand figures that
stand in are these. Each top plate's met4 is 2558 um2 with a 2273 um
perimeter against the input pair's 32 um2 of gate, an area ratio of 80 and a
sidewall ratio of 60 (met4 0.845 um thick) against the kit's 400, and both
top plates also reach the sampling switches' diffusion. The VREF path from
the pin to the farthest driver is about 45 ohm of met4, vias and met1 rail,
against the 1.5 kohm that driver and reference may take for the 400 ns
settling. Both were read from `build/layout/fulsar.gds` with the klayout
module and the kit's Magic sheet and via resistances.

![Layout of the analog macro](doc/macro_layout.png)

The core measures 43.6 um by 55.8 um (2433 um2). The input pair is
common-centroid (ABBA over BAAB, with dummies at the row ends), and both
halves of the comparator and both sampling switches are mirror images.

![Layout of the drawn core](doc/core_layout.png)

## 2 Set-up

The EDA tools and the SKY130 PDK (under `PDK_ROOT`) must be installed, with
Python 3 and pip. The Python packages of `requirements.txt` are installed by
the make targets that need them.

| command | what it does |
|---|---|
| `make typ` | runs the whole converter on transistors at 27 °C and 1.8 V and prints the codes for ten DC inputs |
| `make convert VIN=0.35 CORNER=ss_1v62_m20` | runs one conversion and prints the code and each comparator decision time |
| `make comparator` | runs the noise, offset and delay benches |
| `make gds` | builds every drawn block and the macro from the Magic scripts into `build/layout/`, with the macro's LEF `build/layout/fulsar.lef` |
| `make flow` | takes the conversion control through the stock OpenROAD flow on sky130hd into `build/flow/` (about a minute), with its routed netlist typed out as the kit's cells; part of `make all`, and rebuilt whenever a file under `logic/` or `flow/` changes |
| `make lef` | runs the project's own checks of the macro's LEF: its obstructions over the arrays, and an OpenROAD placement with the platform's power grid that must leave no wire over them |
| `make layout` | builds the layout, then runs DRC, LVS, extraction and the own row of the core, the driver, the array and the macro (`signoff run` of their configurations), the project's own check of the kit's capm rules on the array and the macro, and `make lef` |
| `make render` | draws `doc/core_layout.png` and `doc/macro_layout.png` from the layout (needs `PYTHON_EXE` with the klayout module) |
| `make model SNDR=1` | fits the real-number model at tt_1v80_27, runs it on the coherent 9.351 kHz sine at -0.5 dBFS (bin 383 of 4096) and prints SNDR, SFDR and ENOB and the path of the spectrum plot |
| `make power` | runs the charge breakdown by supply, block and phase on the schematic, the draw with the clock stopped, and the energy of one conversion in bursts with the routed control as the kit's cells, into `build/power/` |
| `make datasheet` | fills `doc/datasheet.rst` and its plots from the hand-written `doc/datasheet_template.rst` and the last runs in `build/signoff/` and `build/power/` (run `make test` and `make power` first) |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges, outside CI |
| `make test` | builds everything from source, then runs pytest, the capm and LEF checks and `signoff run` on each configuration in `signoff/` |

## 3 Sign-off

The project needs `signoff`, the sign-off tool installed on this machine
(`signoff help`). It runs the benches at the typical, slow and fast corners and
a fixed-seed mismatch run, and holds each figure to the specification. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`. Beside it, `make test` runs the
project's own checks of what signoff does not test: the kit's capm rules on
the array and the macro, and the macro's LEF keep-out and its placement with
a power grid. The configurations are given in the following table.

| configuration | kind | what it judges |
|---|---|---|
| `signoff/fulsar.toml` | models | every row of the specification, with the converter on the extracted macro, the comparator on the extracted core, the model and the logic, the routed control on the kit's cell models in Icarus and as the kit's cells in the converter deck, and the faults tail_length and dac_bits_crossed (both through the layout build) and pointer_direction |
| `signoff/fulsar_schematic.toml` | models | the offset sigma and drift with the core on its schematic |
| `signoff/core.toml` | analog | DRC, LVS and extraction of the drawn core, its decision time, and the fault pair_gate |
| `signoff/cdac.toml` | analog | DRC, LVS and extraction of one capacitor array, its worst bank weight error from its steps in ngspice with the netlist's capacitances beside it, and the fault unit_bank_joined |
| `signoff/reference_driver.toml` | analog | DRC, LVS and extraction of one reference driver and its settling on sixteen units |
| `signoff/macro.toml` | analog | DRC, LVS, extraction and LEF of the whole analog macro, its top-plate parasitic and topp against topn |

## 4 Files

The project is laid out as in the following table.

| path | contents |
|---|---|
| `circuit/` | one block a file: comparator, clock buffer, decision latch, sampling switch, core, cdac (typed out by `cdac.py`), reference driver and the top level `fulsar.spice` |
| `layout/` | one Magic Tcl file a drawn block, shared drawing primitives, `core.tcl`, the macro `fulsar.tcl`, the build driver `blocks.tcl`, `layout.mk`, the capm check `capm_check.py`, the OpenROAD placement of the LEF check `lef_placement.tcl` and `render.py` |
| `logic/` | `sar_control.sv`, the one-vector d_cosim shell and its Verilator build, and the parameter shell through which the testbenches reach the routed netlist |
| `model/` | the real-number model `fulsar_model.sv` around `sar_control.sv`, its record testbench, the logic's self-checking testbench and reset test, and the ideal parameter set |
| `flow/` | `config.mk`, `constraint.sdc`, the clock-tree hooks, `flow.mk` and `flow.py`, which takes the control through the stock OpenROAD flow on sky130hd and times each corner alone, and `control_spice.py`, which types the routed netlist out as the kit's cells |
| `bench/` | plain ngspice decks and their includes |
| `fulsar/` | Python measurements (log reading, linearity, ripple, SNDR, code-density DNL, worst corner, bank weights of an extracted array from its steps and from its netlist), the noise bench's pair finder, the deck composer, the model fit, the model, logic and control benches and the LEF checks, with pytest tests in `tests/` |
| `signoff/` | configurations, the copied limits, the open items and the crossing configuration |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, its hand-written template and its filler, design review findings, design notes, the layout pictures and the datasheet's plots |
