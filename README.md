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

The core (comparator, clock buffer, decision latch and both sampling
switches) is drawn in Magic and extracted, and `signoff/fulsar.toml` puts the
extracted core back into every bench. The capacitor arrays and the reference
drivers stay on their schematics with estimated wire loads, the kit's buffers
and inverters around the core come from the kit's own layout, and the logic
runs in d_cosim. signoff's own tables label the converter rows "schematic",
because the arrays and drivers are, and the comparator rows "configured".

The following table gives every row. The extracted and model figures come
from the `.ci/run` of commit a88be93 on a clean clone with an empty HOME
(18 min 49 s on 8 cores), in which `signoff run` gave SIGNOFF PASS on
`signoff/fulsar.toml`,
`signoff/fulsar_schematic.toml` and `signoff/core.toml`, with all four planted
faults caught. The schematic figures beside them come from `signoff sim
signoff/fulsar.toml converter comparator_delay comparator_noise --schematic
--samples 0` at the three corners, with the drawn blocks' schematics, which
carry no wire loads.

| row | limit | netlist | tt_1v80_27 | ss_1v62_m20 | ff_1v98_85 |
|---|---|---|---|---|---|
| code error after best-fit gain and offset, ten DC inputs | 1 LSB typical, 1.5 LSB every corner | extracted core | 0.384 LSB | 0.384 LSB | 0.405 LSB |
| | | schematic | 0.384 LSB | 0.384 LSB | 0.384 LSB |
| analog supply plus reference power at 100 kS/s | 10 uW, typical | extracted core | 2.58 uW | | |
| | | schematic | 2.29 uW | | |
| comparator decision time at 3.5 mV overdrive | 60 ns | extracted core | 23.9 ns | 37.3 ns | 29.9 ns |
| | | schematic | 18.1 ns | 26.5 ns | 25.1 ns |
| comparator input-referred noise, a .noise estimate | 0.8 mV rms | extracted core | 0.152 mV | 0.120 mV | 0.196 mV |
| | | schematic | 0.191 mV | 0.157 mV | 0.245 mV |
| comparator offset sigma, untrimmed, 30 samples, at 0.45 V and 0.01 V | 5 mV, typical | extracted core | 2.34 mV, 2.38 mV | | |
| | | schematic | 3.30 mV, 3.54 mV | | |
| SNDR on the model, 9.351 kHz at -0.5 dBFS | 47 dB at the worst corner | model | 49.5 dB | 49.4 dB | 49.6 dB |
| SNDR on the model, stretch | 49 dB | model | 49.5 dB | 49.4 dB | 49.6 dB |
| DNL on the model, 20 samples, stretch | 0.3 LSB | model | 0.142 LSB | | |
| model against transistor codes, ten DC inputs | 1 LSB | model and extracted core | 1 LSB | 0 LSB | 0 LSB |
| failed checks of the logic testbench around the model | 0 | RTL in Icarus | 0 | | |
| outputs left unknown after reset | 0 | RTL in Icarus | 0 | | |
| setup and hold slack, slow and fast Liberty, 5 % derate | 0 ns | routed logic | 98.2 ns, 0.285 ns | | |
| router violations | 0 | routed logic | 0 | | |
| offset drift from 0.45 V to 0.01 V, every one of 30 samples (own row) | 2.1 mV | extracted core | 1.26 mV | | |
| | | schematic | 1.53 mV | | |
| code error under mismatch, every one of 8 samples (own row) | 1 LSB | extracted core | 0.488 LSB | | |
| largest input-referred change under supply ripple, 8 samples (own row) | 0.5 LSB | extracted core | 0.0056 LSB | | |
| decision hold after the logic's capture edge (own row) | 250 ns | extracted core | 516 ns | 519 ns | 523 ns |
| SNDR on the model with only its bank weights fitted (own row) | 47 dB | model | 49.5 dB | 49.4 dB | 49.7 dB |
| decision time of the core alone (`signoff/core.toml`, own row) | 60 ns | layout | 23.9 ns | 37.3 ns | 29.9 ns |

The model is fitted at each corner from transistor runs of the same netlists
(section 9 of the datasheet). On the ten DC inputs it gives the transistors'
codes at ss_1v62_m20 and ff_1v98_85, and at tt_1v80_27 it reads 88 where the
transistors read 89. That input lies close to a code transition, and the
model's comparator noise (0.15 mV rms, a .noise estimate) decides it. The
parameter files of that run with the noise set to zero, run in Icarus on the
same ten inputs outside CI, give all ten transistor codes at all three
corners (design notes, section 1.14). The datasheet, `doc/datasheet.rst`, is generated from the
same run by `make datasheet`.

The ten codes read 12, 37, 63, 89, 115, 140, 166, 192, 218 and 243 at tt_1v80_27 for inputs at the centres of codes 13
to 242, and the code error equals that of an ideal quantiser at the fitted
gain and offset at every corner. The fitted gain (1.010 at tt_1v80_27 and
ss_1v62_m20, 1.016 at ff_1v98_85) lies just above 1 because of the top-plate
parasitic. The logic supply, which charges the reference
drivers' gates, draws a further 0.125 uW at tt_1v80_27
(`logic_power_uw` of the converter bench), which the power row does not
count.

The ripple bench converts the ten inputs clean and then with a 50 mV sine at
113 kHz and a 50 mV droop burst on VDDA and the logic supply together, and
the figure is the change of the code plus the final top-plate residue. It
shows that supply noise reaches the code only through mismatch, and very
weakly. It does not disturb the reference, because the codes are ratiometric
to it, and it can't see a comparator decision that moves, because the
residue makes up for any decision but the last.

The noise figure is an estimate, because ngspice has no periodic noise
analysis. It is the latch output noise from `.noise` at the balanced
regeneration-phase bias point, band-limited to 1/(2T) by the integration time
T measured in a transient and referred to the input by the integration gain
that transient shows, plus the input pair's thermal noise during the
integration, 4kT/(gm·T). gm is the sum over one side's input fingers, which
the bench finds by their connections in the netlist it is given, so the same
bench runs on the schematic and on the extracted core. The worst of the
0.45 V, 0.05 V and 0.01 V common modes is given.

The drawn core measures 43.6 um by 55.8 um (2433 um2). The input pair is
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
