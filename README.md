# fulsar

fulsar is an 8-bit, 100 kS/s fully differential SAR ADC hard IP on SKY130 for
a wearable ECG and EEG acquisition chip. Each input is sampled on the top plate
of a binary-weighted array of 128 MIM units per side, and the bottom plates are
switched from VREF to ground one bank at a time (monotonic switching). A
PMOS-input StrongARM comparator with a set-reset decision latch resolves each
bit, and the conversion control is synthesisable SystemVerilog that runs inside
the ngspice transient through d_cosim and Verilator. Every analog block is
differential, so supply and common-mode disturbances reach the code only
through mismatch.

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
the two capacitor arrays, which are mirror images, and a row of nineteen
reference drivers under each array. `signoff/fulsar.toml` puts the macro,
extracted flat from its layout, into the converter, ripple and model benches,
and the comparator benches place the core alone, extracted from its own
layout. The kit's buffers and inverters around the macro come from the kit's
layout, and the logic runs in d_cosim. signoff labels every converter and
comparator row "configured", because every block in them is simulated from
its layout. The core, one array, one driver and the macro each have their own
configuration of kind analog with DRC, LVS, extraction and one row.

The following table gives every row. The extracted-macro figures come from
the `.ci/run` of commit 5661269 on a clean clone with an empty HOME (27 min
56 s on 8 cores), in which `signoff run` gave SIGNOFF PASS on all six
configurations and all five planted faults were caught. The extracted-core
figures beside them come from the `.ci/run` of commit a88be93, in which the
arrays and the drivers were still schematics with estimated wire loads.

| row | limit | netlist | tt_1v80_27 | ss_1v62_m20 | ff_1v98_85 |
|---|---|---|---|---|---|
| code error after best-fit gain and offset, ten DC inputs | 1 LSB typical, 1.5 LSB every corner | extracted macro | 0.384 LSB | 0.384 LSB | 0.384 LSB |
| | | extracted core | 0.384 LSB | 0.384 LSB | 0.405 LSB |
| analog supply plus reference power at 100 kS/s | 10 uW, typical | extracted macro | 2.69 uW | | |
| | | extracted core | 2.58 uW | | |
| comparator decision time at 3.5 mV overdrive | 60 ns | extracted core | 23.9 ns | 37.3 ns | 29.9 ns |
| | | extracted core, a88be93 | 23.9 ns | 37.3 ns | 29.9 ns |
| comparator input-referred noise, a .noise estimate | 0.8 mV rms | extracted core | 0.152 mV | 0.120 mV | 0.196 mV |
| | | extracted core, a88be93 | 0.152 mV | 0.120 mV | 0.196 mV |
| comparator offset sigma, untrimmed, 30 samples, at 0.45 V and 0.01 V | 5 mV, typical | extracted core | 2.34 mV, 2.38 mV | | |
| | | schematic | 3.30 mV, 3.54 mV | | |
| SNDR on the model, 9.351 kHz at -0.5 dBFS | 47 dB at the worst corner | model of the extracted macro | 49.4 dB | 49.3 dB | 49.5 dB |
| | | model, a88be93 | 49.5 dB | 49.4 dB | 49.6 dB |
| SNDR on the model, stretch | 49 dB | model of the extracted macro | 49.4 dB | 49.3 dB | 49.5 dB |
| DNL on the model, 20 samples, stretch | 0.3 LSB | model of the extracted macro | 0.138 LSB | | |
| | | model, a88be93 | 0.142 LSB | | |
| model against transistor codes, ten DC inputs | 1 LSB | model and extracted macro | 0 LSB | 0 LSB | 0 LSB |
| | | model and extracted core, a88be93 | 1 LSB | 0 LSB | 0 LSB |
| failed checks of the logic testbench around the model | 0 | RTL in Icarus | 0 | | |
| outputs left unknown after reset | 0 | RTL in Icarus | 0 | | |
| setup and hold slack, slow and fast Liberty, 5 % derate | 0 ns | routed logic | 98.2 ns, 0.285 ns | | |
| router violations | 0 | routed logic | 0 | | |
| offset drift from 0.45 V to 0.01 V, every one of 30 samples (own row) | 2.1 mV | extracted core | 1.26 mV | | |
| | | schematic | 1.53 mV | | |
| offset change under a 50 mV VDDA step, every one of 30 samples (own row) | 0.7 mV | extracted core | 0.359 mV | | |
| code error under mismatch, every one of 8 samples (own row) | 1 LSB | extracted macro | 0.488 LSB | | |
| | | extracted core, a88be93 | 0.488 LSB | | |
| largest input-referred change under supply ripple, 8 samples (own row) | 0.5 LSB | extracted macro | 0.0056 LSB | | |
| | | extracted core, a88be93 | 0.0056 LSB | | |
| decision hold after the logic's capture edge (own row) | 250 ns | extracted macro | 516 ns | 519 ns | 523 ns |
| | | extracted core, a88be93 | 516 ns | 519 ns | 523 ns |
| SNDR on the model with only its bank weights fitted (own row) | 47 dB | model of the extracted macro | 49.4 dB | 49.3 dB | 49.5 dB |
| | | model, a88be93 | 49.5 dB | 49.4 dB | 49.7 dB |
| decision time of the core alone (`signoff/core.toml`, own row) | 60 ns | layout | 23.9 ns | 37.3 ns | 29.9 ns |
| worst bank weight error of one array (`signoff/cdac.toml`, own row) | 0.05 LSB | layout | 0.0080 LSB | 0.0070 LSB | 0.0092 LSB |
| one driver's error 400 ns after its edge on eight units (`signoff/reference_driver.toml`, own row) | 0.1 LSB | layout | 7.0e-7 LSB | 7.5e-7 LSB | 1.0e-6 LSB |
| top-plate parasitic against the array (`signoff/macro.toml`, own row) | 4 % | layout | 1.10 % | 0.99 % | 1.23 % |

On the extracted macro the ten codes read 12, 37, 63, 89, 115, 140, 166, 192,
218 and 243 at all three corners for inputs at the centres of codes 13 to
242, and the model gives the same ten codes without its noise. The fitted
gain is 1.010 at every corner, where the extracted core with the schematic
arrays read 1.016 at ff_1v98_85, and the code error equals that of an ideal
quantiser at that gain. The model's SFDR is 66.8, 68.0 and 66.3 dB and its
ENOB 7.91, 7.90 and 7.93 bits at tt_1v80_27, ss_1v62_m20 and ff_1v98_85. The
datasheet, `doc/datasheet.rst`, is filled from the same run by `make
datasheet`.

Each bank's extracted weight, as a ratio to the array's own unit (its total
over 128), is given in the following table, from `signoff/cdac.toml` in the
same run. The top plate's wiring inside the array adds 0.31 % at tt_1v80_27.

| corner | bank 6 | bank 5 | bank 4 | bank 3 | bank 2 | bank 1 | bank 0 | fixed unit |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 63.992 | 31.992 | 15.999 | 8.0036 | 4.0008 | 2.0011 | 1.0065 | 1.0045 |
| ss_1v62_m20 | 63.993 | 31.993 | 15.999 | 8.0031 | 4.0007 | 2.0010 | 1.0057 | 1.0039 |
| ff_1v98_85 | 63.991 | 31.991 | 15.999 | 8.0041 | 4.0009 | 2.0012 | 1.0075 | 1.0051 |

Power by supply at tt_1v80_27 is given in the following table. The analog and
reference figures come from the converter bench on the extracted macro in the
run of commit 5661269, and the logic figure from the flow's `report_power` on
the routed control at the kit's typical Liberty with the activity of the
logic bench's random run at 1 MHz, in the same run. Only the control's ports
take their activity from that run, and the inner nets are propagated, so the
logic figure is an estimate. The kit buffers of the bench, which stand for
the logic's output pins, draw a further 0.13 uW from the logic supply.

| supply | power at tt_1v80_27 | source |
|---|---|---|
| VDDA, analog | 2.16 uW | converter bench, extracted macro |
| VREF, reference | 0.54 uW | converter bench, extracted macro |
| analog plus reference (the power row) | 2.69 uW | converter bench, extracted macro |
| VDDD, routed conversion control | 3.95 uW | flow, routed logic |
| sum | 6.64 uW | |

The analog draw is 1.75 uW at ss_1v62_m20 and 6.66 uW at ff_1v98_85, which
the power row does not judge. The charge per conversion of each block and
supply and the draw with the clock stopped are in the datasheet's power
section (`make power`), with the cause of the steep fall of the VDDA current
from ff_1v98_85 to ss_1v62_m20.

The macro measures 403.22 um by 112.6 um (45403 um2, 0.045 mm2). Its views
are given in the following table.

| view | file | made by |
|---|---|---|
| GDS | `build/layout/fulsar.gds` | `make gds`, from `layout/fulsar.tcl` and the block scripts alone |
| LEF | `build/layout/fulsar.lef` | Magic, in the same `make gds`, with OBS over every routed layer and met5 over both arrays |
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

topp and topn are labelled inside on their met4 runs, which are 53.72 fF of
wiring each to every net other than their banks, equal within 0.02 fF
(read from `signoff extract signoff/macro.toml fulsar`).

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
| `make layout` | builds the layout, then runs DRC, LVS, extraction and the own row of the core, the driver, the array and the macro (`signoff run` of their configurations), and the project's own check of the kit's capm rules on the array and the macro |
| `make render` | draws `doc/core_layout.png` and `doc/macro_layout.png` from the layout (needs `PYTHON_EXE` with the klayout module) |
| `make model SNDR=1` | fits the real-number model at tt_1v80_27, runs it on the coherent 9.351 kHz sine at -0.5 dBFS (bin 383 of 4096) and prints SNDR, SFDR and ENOB and the path of the spectrum plot |
| `make power` | runs the charge breakdown by supply, block and phase on the schematic and the draw with the clock stopped, into `build/power/` |
| `make datasheet` | fills `doc/datasheet.rst` and its plots from the hand-written `doc/datasheet_template.rst` and the last runs in `build/signoff/` and `build/power/` (run `make test` and `make power` first) |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges, outside CI |
| `make test` | builds everything from source, then runs pytest and `signoff run` on each configuration in `signoff/` |

## 3 Sign-off

The project needs `signoff`, the sign-off tool installed on this machine
(`signoff help`). It runs the benches at the typical, slow and fast corners and
a fixed-seed mismatch run, and holds each figure to the specification. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`. The configurations are given in the
following table.

| configuration | kind | what it judges |
|---|---|---|
| `signoff/fulsar.toml` | models | every row of the specification, with the converter on the extracted macro, the comparator on the extracted core, the model and the logic, and the faults tail_length and dac_bits_crossed (both through the layout build) and pointer_direction |
| `signoff/fulsar_schematic.toml` | models | the offset sigma and drift with the core on its schematic |
| `signoff/core.toml` | analog | DRC, LVS and extraction of the drawn core, its decision time, and the fault pair_gate |
| `signoff/cdac.toml` | analog | DRC, LVS and extraction of one capacitor array, its worst bank weight error, and the fault unit_bank_joined |
| `signoff/reference_driver.toml` | analog | DRC, LVS and extraction of one reference driver and its settling on eight units |
| `signoff/macro.toml` | analog | DRC, LVS, extraction and LEF of the whole analog macro, and its top-plate parasitic |

## 4 Files

The project is laid out as in the following table.

| path | contents |
|---|---|
| `circuit/` | one block a file: comparator, clock buffer, decision latch, sampling switch, core, cdac (typed out by `cdac.py`), reference driver and the top level `fulsar.spice` |
| `layout/` | one Magic Tcl file a drawn block, shared drawing primitives, `core.tcl`, the macro `fulsar.tcl`, the build driver `blocks.tcl`, `layout.mk`, the capm check `capm_check.py` and `render.py` |
| `logic/` | `sar_control.sv`, the one-vector d_cosim shell and its Verilator build |
| `model/` | the real-number model `fulsar_model.sv` around `sar_control.sv`, its record testbench, the logic's self-checking testbench and reset test, and the ideal parameter set |
| `flow/` | `config.mk`, `constraint.sdc`, the post-clock-tree hook and `flow.py`, which takes the control through the stock OpenROAD flow on sky130hd |
| `bench/` | plain ngspice decks and their includes |
| `fulsar/` | Python measurements (log reading, linearity, ripple, SNDR, code-density DNL, worst corner, bank weights of an extracted array), the noise bench's pair finder, the deck composer, the model fit and the model and logic benches, with pytest tests in `tests/` |
| `signoff/` | configurations, the copied limits, the open items and the crossing configuration |
| `tests/` | pytest tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, its hand-written template and its filler, design review findings, design notes, the layout pictures and the datasheet's plots |
