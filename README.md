# OLOSH

| Parameter | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Droop over 10 ms of hold, 125 C, 1.2 V | at most 2 mV (stretch 0.5 mV) | 0.231 mV | fs_hot, 1.62 V, sample 2 | extracted |
| Held output minus input, 0.9 and 1.2 V | within ±12 mV | 2.29 mV | ff_hot, 1.2 V, sample 2 | extracted |
| Settling 50 us after a 0.3 V step, rising and falling | at most 0.5 mV | 2.7e-6 mV | tt | extracted |
| Buffer phase margin, 10 pF load, 0.9 to 1.2 V | at least 50 deg | 64.5 deg | fs_hot, 0.9 V | extracted |
| Bias start-up from a 100 us supply ramp | at most 200 us | 103.5 us | ss_cold | schematic (bias) |
| Supply current over a refresh, 1.8 V, 27 C | at most 10 uA | 7.16 uA | tt | extracted |
| Whole circuit with its sequencer, output minus input | within ±12 mV | 0.94 mV | fs_hot | extracted and RTL |
| Model droop against transistors (error over max(25 %, 50 uV)) | at most 1 | 0.011 | fs_hot, 1.98 V | model and extracted |
| Sequencer bench, failed checks | 0 | 0 of 67,883 | no corner | RTL and model |
| Reset test, unknown output bits | 0 | 0 of 1,369 readings | no corner | RTL |
| Sequencer routing violations | 0 | 0 | sky130hd | flow |
| Sequencer slack, setup and hold, 5 % derate | at least 0 ns | 0.931 ns slow, 0.248 ns fast | hold, both corners | flow |

The table is the summary of the datasheet (OLOSH sample-and-hold, in doc/), from `signoff
run signoff/olosh.toml`, which ends in SIGNOFF PASS. *Extracted* means the
hold switch, hold capacitor and buffer from their extracted layouts and the
input gate and bias from their schematics with wire loads.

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

Every row at every corner, the model's parameters, the comparison with a
plain transmission gate, the curves and the layouts are in the datasheet.
Two whole runs give the schematic and the extracted figures side by side.
The schematic column is a run on a copy whose drawn cells had no layout key,
so every cell was simulated from its schematic with wire loads. Each run
leaves its table in build/signoff/olosh/spec/table.md of the tree that it
ran in.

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

The last five rows, and the model's held error below, are the project's own.
The schematic column predates the model, logic and flow rows. The extracted
hold capacitor reads about 5 % high, because Magic's extraction rules count
metal4 over metal3 inside each MIM unit on top of the kit's MIM model, so the
extracted droop reads about 5 % low (design notes, Extracted MIM capacitance
reads high). The samples' draws differ between the two columns, because the
extracted netlists number their devices differently.

The model's held error at vin 1.2 V is 0.50 to 1.01 mV against the project
row's ±12 mV. A plain transmission gate of minimum lvt devices on the same
capacitor (row plain_gate_droop, printed only) droops 15 to 289 mV over
10 ms at 125 C.

The drawn cells have configurations of their own, each of kind analog with
drc (KLayout's deck and Magic's full rules), lvs and one row on the
extracted cell at the four corners:

| Configuration | Row | Limit | Extracted, worst |
|---|---|---|---|
| signoff/olosh_hold_switch.toml | HOLD leakage at 5 mV, 125 C | at most 1.76 pA | 0.632 pA, fs_hot, 1.62 V |
| signoff/olosh_hold_cap.toml | HOLD to VSS | at least 8.8 pF | 9.31 pF, ff_hot and fs_hot |
| signoff/olosh_buffer.toml | offset as a follower, 10 samples | within ±4 mV | -1.62 mV, ss_cold, vin 0.9 V |

Planted faults, each a patch in tests/faults/ applied to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| startup_dead | the start-up injector's gate on VSS | row dead_start, at tt and ss_cold |
| pair_width | one pair device at W 0.42 um a unit, schematic and layout | row hold_error (-136 to -78 mV) |
| pair_width_model | the same patch | the model's held-error row (-131 to -102 mV) |
| no_gap | tie rises on the edge where smp falls | row logic_bench (148 failed checks) |
| well_strap | Mp's n-tap on VDD in the layout | lvs in signoff/olosh_hold_switch.toml |

The sequencer goes through the stock OpenROAD-flow-scripts flow on sky130hd
(`make flow`, about four minutes on two threads): 308 cells, 3,117 um² of
cells on an 88.3 um square die, and 0.488 uW at tt_025C_1v80 from the flow's
power report with every input toggling 0.1 times a cycle (an estimate, not
a simulation). The flow's GDS was not checked by Magic or KLayout DRC.

`make crossings` runs every bench once more at the points of the
specification's ranges that the locked corners leave out (notes, Crossings).
Every row was met there. `make records` runs the channel model for 12 s
at intervals 6, 11, 12 and 15 with each corner's parameters at 125 C
(Refresh records). With mismatch at fs_hot, intervals 12 and 15 miss
±12 mV, so the datasheet limits the hold to interval 11 at 125 C.

`signoff/pending` is empty: every row, cell and fault of the specification
is built.

## Commands

```
make sim        # whole circuit with its sequencer at tt
make tb         # the sequencer's bench and reset test in Icarus
make flow       # the sequencer through the stock OpenROAD flow, build/flow
make layout     # the three drawn cells' GDS in build/layout
make pictures   # doc/layout_*.png from the GDS
make plots      # doc/plot_*.png from signoff sim runs, outside CI
make datasheet  # doc/datasheet_table.rst from the last whole signoff run
make records    # model refresh records into doc/records.rst, outside CI
make crossings  # every bench at the crossings of the ranges, outside CI
make test       # build, pytest, signoff run on every configuration, the pending list
```

`make test` is what CI runs (`.ci/run`). It needs ngspice 45 with d_cosim,
Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with
OpenROAD-flow-scripts at FLOW_HOME, the SKY130 kit under PDK_ROOT and
`signoff`, the project's sign-off command, on PATH.
`signoff` is required. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit per cell, and olosh_core wiring them |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number channel model and its Icarus benches |
| tb/ | the sequencer's self-checking bench and reset test |
| flow/ | the sequencer through the stock OpenROAD flow |
| benches/ | ngspice decks, one per figure |
| layout/ | one Magic script per drawn cell, and the PNG renderer |
| olosh/ | Python measurements on what the decks write |
| signoff/ | configurations, the locked limits, the pending list; crossings/ is outside CI |
| tests/ | pytest tests, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet, design notes, design review, crossings, records, plots and layout pictures |
