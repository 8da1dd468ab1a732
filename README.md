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

The following table gives each row of the specification as measured by
`signoff run signoff/fulsar.toml`. Every transistor figure is from the
schematic (the core is not drawn yet), with the blocks as transistors and the
logic in d_cosim. Open items are listed in `signoff/pending`, which CI prints.

| row | limit | tt_1v80_27 | ss_1v62_m20 | ff_1v98_85 | netlist |
|---|---|---|---|---|---|
| code error after best-fit gain and offset, ten DC inputs | 1 LSB typical, 1.5 LSB every corner | 0.384 LSB | 0.384 LSB | 0.405 LSB | schematic |
| the same for an ideal quantiser at the fitted gain and offset | (reference) | 0.384 LSB | 0.384 LSB | 0.405 LSB | schematic |
| fitted gain | 0.9 to 1.1 code/LSB | 1.010 | 1.010 | 1.016 | schematic |
| analog supply plus reference power at 100 kS/s | 10 uW, typical | 1.76 uW | | | schematic |
| comparator decision time at 3.5 mV overdrive | 60 ns | 7.84 ns | 9.86 ns | 9.58 ns | schematic |
| comparator input-referred noise (.noise estimate, see below) | 0.8 mV rms | 0.217 mV | 0.173 mV | 0.287 mV | schematic |
| comparator offset sigma, untrimmed, 30 fixed-seed samples | 5 mV, typical | 3.33 mV | | | schematic |
| decision hold after the logic's capture edge (own row) | 250 ns | 505 ns | 506 ns | 507 ns | schematic |
| SNDR on the model | 47 dB at the worst corner | not built | | | model |
| model against transistor codes | 1 LSB | not built | | | model |

All figures come from one CI run of `signoff run signoff/fulsar.toml` (SIGNOFF
OPEN, every failure being a part that is not built yet). The ten codes read
12, 37, 63, 89, 115, 140, 166, 192, 218 and 243 at tt_1v80_27 for inputs at the
centres of codes 13 to 242, and the code error equals that of an ideal
quantiser at the fitted gain at every corner. The gain above 1 is the
top-plate parasitic, 1.0 % to 1.6 % of the array. The converter runs with no
mismatch, and the mismatch run covers the comparator offset only.

The noise figure is an estimate, because ngspice has no periodic noise
analysis. It is the latch output noise from `.noise` at the balanced
regeneration-phase bias point, band-limited to 1/(2T) by the integration time
T measured in a transient and referred to the input by the integration gain
that transient shows, plus the input pair's thermal noise during the
integration, 4kT/(gm·T), with gm taken from the same transient. The pair term
dominates. The worse of a 0.45 V and a 0.05 V common mode is given.

## 2 Set-up

The EDA tools and the SKY130 PDK (under `PDK_ROOT`) must be installed, with
Python 3 and pytest.

| command | what it does |
|---|---|
| `make typ` | runs the whole converter on transistors at 27 °C and 1.8 V and prints the codes for ten DC inputs |
| `make convert VIN=0.35 CORNER=ss_1v62_m20` | runs one conversion and prints the code and each comparator decision time |
| `make comparator` | runs the noise, offset and delay benches |
| `make test` | builds everything from source, then runs pytest and `signoff run` on each configuration in `signoff/` |

`make layout`, `make model SNDR=1` and `make datasheet` are not built yet and
stop with an error.

## 3 Sign-off

The project needs `signoff`, the sign-off tool installed on this machine
(`signoff help`). It runs the benches at the typical, slow and fast corners and
a fixed-seed mismatch run, and holds each figure to the specification. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`.

## 4 Files

The project is laid out as in the following table.

| path | contents |
|---|---|
| `circuit/` | one block a file: comparator, clock buffer, decision latch, sampling switch, core, cdac (typed out by `cdac.py`), reference driver and the top level `fulsar.spice` |
| `logic/` | `sar_control.sv`, the one-vector d_cosim shell and its Verilator build |
| `bench/` | plain ngspice decks and their includes |
| `fulsar/` | Python measurements (log reading and linearity), with pytest tests in `tests/` |
| `signoff/` | configuration, the copied limits and the open items |
| `doc/` | design review findings and design notes |
