# OLOSH

OLOSH is a sample-and-hold IP for a SKY130 power-management chip. It keeps a
reference voltage on a 10 pF MIM capacitor while the chip's bandgap sleeps,
and refreshes it at an interval set by pins. The hold switch Mp is a
pfet_01v8_lvt whose source side and n-well follow the output buffer in hold,
with its gate at VDD, so its channel sees only the buffer's offset. A
two-stage Miller follower, biased by a beta multiplier, buffers HOLD, and a
SystemVerilog sequencer on a 100 kHz clock gives the phases.

Mp's L is 2.0 um rather than the specification's 0.35 um. At 0.35 um its
measured leakage at ff, 1.62 V, 125 C would need a buffer offset under
0.28 mV to meet the droop row, which no untrimmed buffer reaches, and the
kit's fs corner took it from 1.0 to 2.0 um for the stretch row (design notes,
Hold switch length and Droop margin at the fs corner). It still passes 0.9 V
at ss, -40 C, 1.62 V well inside the 80 us sample. This departs from the
specification's text, not from any of its rows.

```
 IN ─[input gate]─ MID ─[Mp, well on MID, gate at VDD in hold]─ HOLD ─┬─ INP [buffer] OUT ─┬─ OUT
                    └────────────[tie gate, closed in hold]───────────│────────────────────┘
                                                         [10 pF MIM]─┘       [bias] → NBIAS
 clk, rst_n, interval[3:0] → [sequencer] → wake, smp, tie
```

## Results

Two whole runs of `signoff run signoff/olosh.toml`, at the locked corners tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V, 125 C) and fs_hot
(fs, 1.62 V, 125 C), with 10 mismatch samples where the row asks for them.
The schematic column is a run on a copy whose drawn cells had no layout key,
so every cell was simulated from its schematic with wire loads. The
extracted column is the project as it stands: olosh_hold_switch,
olosh_hold_cap and olosh_buffer from their extracted layouts (capacitance
only), olosh_input_gate and olosh_bias from their schematics with wire loads.
Each run leaves its table in build/signoff/olosh/spec/table.md of the tree
that it ran in.

| Row | Limit | Schematic | Extracted | Worst corner (extracted) |
|---|---|---|---|---|
| Droop over 10 ms at 125 C, 1.2 V input | at most 2 mV | 0.312 mV | 0.231 mV | fs_hot, 1.62 V, sample 2 |
| Droop, stretch | at most 0.5 mV | 0.312 mV | 0.231 mV | fs_hot, 1.62 V, sample 2 |
| Held output minus input | within ±12 mV | -2.75 mV | 2.29 mV | ff_hot, vin 1.2 V, sample 2 |
| Settling 50 us after a step, rising and falling | at most 0.5 mV | 3.4e-6 mV | 2.7e-6 mV | tt |
| Buffer phase margin, 10 pF load | at least 50 deg | 66.2 deg | 64.5 deg | fs_hot, vin 0.9 V |
| Bias settled from a 100 us supply ramp | at most 200 us | 103.5 us | 103.5 us | ss_cold |
| Supply current over a refresh | at most 10 uA | 7.16 uA | 7.16 uA | tt |
| Whole circuit with its sequencer, typical | within ±12 mV | 0.46 mV | 0.51 mV | tt |
| Whole circuit with its sequencer | within ±12 mV | 0.95 mV | 0.94 mV | fs_hot |
| Hold switch cell leakage at 5 mV of offset, 125 C | at most 1.76 pA | 0.632 pA | 0.632 pA | fs, 1.62 V |
| Input pair Vds at vin 1.2 V | at least 0.1 V | 0.31 V | 0.31 V | ss_cold |
| Input pair Vds at vin 1.2 V, 125 C, 1.62 V | at least 0.1 V | 0.42 V | 0.42 V | ss |
| Mp off ahead of the input gate | at least 1 ns | 2.66 ns | 2.64 ns | ff_hot |
| Bias released from zero current | at most 200 us | 3.5 us | 3.5 us | ss_cold |
| Source current into IN in the lead after reset | at most 100 nA | 2.95 nA | 3.50 nA | ff_hot |

The last six rows are the project's own. The extracted hold capacitor reads
about 5 % high, because Magic's extraction rules count metal4 over metal3
inside each MIM unit on top of the kit's MIM model, so the extracted droop
reads about 5 % low (design notes, Extracted MIM capacitance reads high).
The samples' draws differ between the two columns, because the extracted
netlists number their devices differently.

The drawn cells have configurations of their own, each of kind analog with
drc (KLayout's deck and Magic's full rules), lvs and one row on the
extracted cell at the four corners:

| Configuration | Row | Limit | Extracted, worst |
|---|---|---|---|
| signoff/olosh_hold_switch.toml | HOLD leakage at 5 mV, 125 C | at most 1.76 pA | 0.632 pA, fs_hot, 1.62 V |
| signoff/olosh_hold_cap.toml | HOLD to VSS | at least 8.8 pF | 9.31 pF, ff_hot and fs_hot |
| signoff/olosh_buffer.toml | offset as a follower, 10 samples | within ±4 mV | -1.62 mV, ss_cold, vin 0.9 V |

Planted faults, each a patch in tests/faults/ applied to a copy:
startup_dead (the start-up injector's gate on VSS, caught by row dead_start
at tt and ss_cold), pair_width (one side of the buffer's pair at W 0.42 um a
unit, caught by row hold_error at about -90 mV) and well_strap (Mp's n-tap on
VDD in the layout, caught by lvs).

`make crossings` runs every bench once more at the points of the
specification's ranges that the locked corners leave out (notes, Crossings).
Every row was met there, on the extracted core and on the schematic.

The model, the sequencer's own bench, reset test and flow, fault no_gap and
the datasheet are not built yet. Each stands in `signoff/pending` with its
reason, which `make test` prints.

## Commands

```
make sim        # whole circuit with its sequencer at tt
make layout     # the three drawn cells' GDS in build/layout
make pictures   # doc/layout_*.png from the GDS
make crossings  # every bench at the crossings of the ranges, outside CI
make test       # build, pytest, signoff run on every configuration, the pending list
```

`make test` is what CI runs (`.ci/run`). It needs ngspice 45 with d_cosim,
Icarus Verilog, Yosys, Magic, Netgen, KLayout, the SKY130 kit under
PDK_ROOT and `signoff`, the project's sign-off command, on PATH.
`signoff` is required. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit per cell, and olosh_core wiring them |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, one per figure |
| layout/ | one Magic script per drawn cell, and the PNG renderer |
| olosh/ | Python measurements on what the decks write |
| signoff/ | configurations, the locked limits, the pending list; crossings/ is outside CI |
| tests/ | pytest tests, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design notes, design review, crossings, layout pictures |
