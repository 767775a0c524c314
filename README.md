# OLOSH

| Parameter | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Droop over 10 ms of hold, 125 C, 1.2 V | at most 2 mV (stretch 0.5 mV) | 0.321 mV | fs_hot, 1.62 V, sample 5 | extracted |
| Held output minus input, 0.9 and 1.2 V | within ±12 mV | 2.40 mV | fs_hot, 1.2 V, sample 2 | extracted |
| Settling 50 us after a 0.3 V step, rising and falling | at most 0.5 mV | 2.9e-6 mV | tt | extracted |
| Buffer phase margin, 10 pF load, 0.9 to 1.2 V | at least 50 deg | 64.5 deg | fs_hot, 0.9 V | extracted |
| Bias start-up from a 100 us supply ramp | at most 200 us | 100.2 us | ss_cold | extracted (bias) |
| Supply current over a refresh, 1.8 V, 27 C | at most 10 uA | 7.16 uA | tt | extracted |
| Whole circuit with its sequencer, output minus input | within ±12 mV | 0.94 mV | fs_hot | extracted and RTL |
| Model droop against transistors (error over max(25 %, 50 uV)) | at most 1 | 0.012 | fs_hot, 1.98 V | model and extracted |
| Sequencer bench, failed checks | 0 | 0 of 67,883 | no corner | RTL and model |
| Reset test, unknown output bits | 0 | 0 of 1,369 readings | no corner | RTL |
| Sequencer routing violations | 0 | 0 | sky130hd | flow |
| Sequencer slack, setup and hold, 5 % derate | at least 0 ns | 0.931 ns slow, 0.248 ns fast | hold, both corners | flow |

The table is the summary of the datasheet (OLOSH sample-and-hold, in doc/), from `signoff
run signoff/olosh.toml`, which ends in SIGNOFF PASS. *Extracted* means the
flat extraction of the drawn olosh_core, all five cells and the wiring
between them (capacitance only), with the benches' inverter drivers
extracted from the kit's sky130_fd_sc_hd__inv_1 layout. Magic's extraction
counts about 0.41 pF of metal4 over metal3 inside the MIM units on top of
the kit's MIM model, so the extracted droop reads about 4 % low: with that
taken out the worst droop is 0.336 mV (datasheet, Characteristics by
corner).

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
The table gives each row's worst value at each corner, over its samples,
supplies and input levels, as *before → after*. Before is `signoff run
signoff/olosh.toml` at commit fc7481f, with the hold switch, hold capacitor
and buffer drawn and extracted, and the input gate, the bias and the wiring
between cells as schematics with estimated wire loads. After is the same
run on the flat extraction of the whole drawn core. Each run leaves its
values in build/signoff/olosh/spec/values.csv of the tree that it ran in.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Droop over 10 ms at 125 C, mV | at most 2 | 0.03309 → 0.03988 | 0.02552 → 0.03017 | 0.1013 → 0.132 | 0.2311 → 0.3214 |
| Droop, stretch, mV | at most 0.5 | 0.03309 → 0.03988 | 0.02552 → 0.03017 | 0.1013 → 0.132 | 0.2311 → 0.3214 |
| Held output minus input, mV | within ±12 | 1.975 → 2.059 | 1.871 → 1.962 | 2.285 → 2.376 | 2.285 → 2.401 |
| Settling 50 us after a step, mV | at most 0.5 | 2.694e-06 → 2.885e-06 | 1.065e-06 → 1.072e-06 | 2.543e-06 → 2.498e-06 | 2e-07 → 2.33e-07 |
| Buffer phase margin, deg | at least 50 | 73.58 → 73.58 | 81.92 → 81.92 | 66.89 → 66.86 | 64.49 → 64.46 |
| Bias settled from a 100 us ramp, us | at most 200 | 85.51 → 84.94 | 103.5 → 100.2 | 85.06 → 84.27 | 82.41 → 81.98 |
| Supply current over a refresh, uA | at most 10 | 7.16 → 7.16 | | | |
| Whole circuit with its sequencer, typical, mV | within ±12 | 0.5062 → 0.485 | | | |
| Whole circuit with its sequencer, mV | within ±12 | 0.5062 → 0.485 | 0.2844 → 0.2763 | 0.8875 → 0.8822 | 0.9449 → 0.935 |
| Model droop against transistors | at most 1 | 0.005302 → 0.005235 | 0.004018 → 0.003734 | 0.008183 → 0.008873 | 0.01089 → 0.01216 |
| Sequencer bench, failed checks | 0 | 0 → 0 | | | |
| Reset test, unknown bits | 0 | 0 → 0 | | | |
| Sequencer routing violations | 0 | 0 → 0 | | | |
| Sequencer slack, slow corner, ns | at least 0 | 0.9313 → 0.9313 | | | |
| Sequencer slack, fast corner, ns | at least 0 | 0.2479 → 0.2479 | | | |
| Hold switch leakage at 5 mV, 125 C, pA | at most 1.76 | 0.1033 → 0.1033 | 0.08936 → 0.08936 | 0.2677 → 0.2677 | 0.6319 → 0.6319 |
| Input pair Vds at vin 1.2 V, V | at least 0.1 | 0.5841 → 0.5841 | 0.3101 → 0.3101 | 0.8654 → 0.8656 | 0.5921 → 0.5924 |
| Input pair Vds at vin 1.2 V, 125 C, 1.62 V, V | at least 0.1 | 0.4667 → 0.467 | 0.4168 → 0.4171 | 0.5098 → 0.51 | 0.5921 → 0.5924 |
| Mp off ahead of the input gate, ns | at least 1 | 3.307 → 3.776 | 4.909 → 5.688 | 2.639 → 2.981 | 4.297 → 4.892 |
| Bias released from zero current, us | at most 200 | 2.624 → 2.694 | 3.52 → 3.724 | 1.519 → 1.156 | 2.417 → 2.447 |
| Source current into IN in the lead, nA | at most 100 | 0.7981 → 1.983 | 0.8039 → 1.989 | 3.503 → 3.931 | 1.361 → 2.007 |
| Model's held error at vin 1.2 V, mV | within ±12 | 0.681 → 0.684 | 0.52 → 0.523 | 0.895 → 0.897 | 1.013 → 1.018 |
| Plain gate droop, printed only, mV | none | 69.48 → 69.48 | 15.28 → 15.28 | 289.2 → 289.2 | 111.2 → 111.2 |

The first fifteen rows are the specification's locked rows, the next seven
the project's own, and the plain gate's droop is printed only. Every locked
and project row is met at every corner in both runs. Which netlist each bench got in the after run: acquisition, droop,
gate_timing, hold_error, supply and system the core's flat extraction; loop
the bias, buffer, hold switch and input gate each extracted alone; startup
the extracted bias; switch_leakage the extracted hold switch; plain_gate
the extracted hold capacitor; the model bench the core and the five cells,
each extracted. The benches' inverter drivers come from the kit's inv_1
layout. No estimated wire load is left in any schematic.

Droop's worst sample at fs_hot, 1.62 V rose from 0.231 mV (sample 2) to
0.321 mV (sample 5). The nominal droop there is 0.01877 mV after against
0.01867 mV before (model bench, transistor run), so the layout itself moved
it by 0.5 %. The rise is the mismatch draws: the kit draws each device's
mismatch in netlist order, and the flat extraction holds more devices in
another order, so sample 5 now draws a larger buffer offset. Sample 2 gives
0.212 mV after.

Magic's extraction counts metal4 over metal3 inside each MIM unit on top of
the kit's MIM model. From the units' area, 16 × 17.53 × 17.53 um², and the
extraction rule's coefficient of 84.03 aF/um² (metal4 over metal3, the
kit's nominal extraction style) that is 0.413 pF, computed by hand. The
datasheet gives the droop and the hold capacitance both as extracted and
with it taken out: the worst droop is 0.336 mV, and the hold capacitance at
cap low 8.90 pF against the capacitor row's 8.8 pF.

The core, olosh_core, is 149.2 × 143.0 um (21,325 um², signoff's area of
the drawn layout). Its six pins lie on its boundary; x is the pin's centre
from the core's lower-left corner:

| Pin | Metal | Edge | x (um) | Width (um) |
|---|---|---|---|---|
| VDD | metal3 | top | 110.755 | 0.6 |
| VSS | metal1 | bottom | 43.455 | 2.0 |
| IN | metal2 | bottom | 109.62 | 0.32 |
| OUT | metal4 | top | 6.675 | 0.52 |
| SMP | metal2 | bottom | 87.505 | 0.3 |
| TIE | metal2 | bottom | 86.705 | 0.3 |

`make lef` writes its abstract, build/lef/olosh_core.lef, with Magic (SIZE
149.185 BY 142.960, six pins, every other piece of metal under OBS). The
largest switching net's coupling to HOLD in the core's extraction is
0.0937 fF, from gp, Mp's gate, almost all of it inside the hold switch cell;
SMP gives 0.0053 fF and every other switching net none (row hold_coupling,
at most 0.1 fF).

![olosh_core](doc/layout_olosh_core.png)

The drawn cells have configurations of their own, each of kind analog with
drc (KLayout's deck and Magic's full rules), lvs and one row on the
extracted cell at the four corners:

| Configuration | Row | Limit | Extracted, worst |
|---|---|---|---|
| signoff/olosh_hold_switch.toml | HOLD leakage at 5 mV, 125 C | at most 1.76 pA | 0.632 pA, fs_hot, 1.62 V |
| signoff/olosh_hold_cap.toml | HOLD to VSS | at least 8.8 pF | 9.31 pF, ff_hot and fs_hot |
| signoff/olosh_buffer.toml | offset as a follower, 10 samples | within ±4 mV | -1.62 mV, ss_cold, vin 0.9 V |
| signoff/olosh_input_gate.toml | leakage from MID at 1.2 V into IN at 0 V, 125 C, 1.62 and 1.98 V | at most 10 nA | 4.24 nA, fs_hot, 1.62 V |
| signoff/olosh_bias.toml | bias released from zero current | at most 200 us | 3.72 us, ss_cold |
| signoff/olosh_core.toml | held output minus input, vin 0.9 and 1.2 V, nominal devices | within ±12 mV | 0.93 mV, fs_hot, vin 1.2 V |
| signoff/olosh_core.toml | largest switching net's coupling to HOLD | at most 0.1 fF | 0.0937 fF, gp |

The core's configuration also checks its LEF (six pins, size, and no metal
outside a pin or an obstruction). The input gate's row is a project row:
its leakage flows through the tie gate in hold, and the drop it makes
there enters Mp's offset.

Planted faults, each a patch in tests/faults/ applied to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| startup_dead | the start-up injector's gate on VSS, schematic and layout | row dead_start, at tt and ss_cold, here and in signoff/olosh_bias.toml |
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
Every row was met there, on the extracted core. `make records` runs the channel model for 12 s
at intervals 6, 11, 12 and 15 with each corner's parameters at 125 C
(Refresh records), rerun on the extracted core. With mismatch at fs_hot,
intervals 12 and 15 miss ±12 mV, and interval 11 holds with a worst of
10.15 mV, so the datasheet limits the hold to interval 11 at 125 C. On two
of those samples the model's droop is 24 % below the transistors', so that
margin is thinner than it looks (datasheet, Refresh).

`signoff/pending` is empty: every row, cell and fault of the specification
is built, and every cell of the core is drawn.

## Commands

```
make sim        # whole circuit with its sequencer at tt
make tb         # the sequencer's bench and reset test in Icarus
make flow       # the sequencer through the stock OpenROAD flow, build/flow
make layout     # the five cells' and the core's GDS in build/layout
make lef        # the core's abstract, build/lef/olosh_core.lef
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
| layout/ | one Magic script per drawn cell, the painting helpers they share, and the PNG renderer |
| olosh/ | Python measurements on what the decks write |
| signoff/ | configurations, the locked limits, the pending list; crossings/ is outside CI |
| tests/ | pytest tests, with their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet, design notes, design review, crossings, records, plots and layout pictures |
