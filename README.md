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

RESULTS_TABLE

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
