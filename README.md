# OLOSH

OLOSH is a sample-and-hold IP for a SKY130 power-management chip. It keeps a
reference voltage on a 10 pF MIM capacitor while the chip's bandgap sleeps,
and refreshes it at an interval set by pins. The hold switch Mp is a
pfet_01v8_lvt whose source side and n-well follow the output buffer in hold,
with its gate at VDD, so its channel sees only the buffer's offset. A
two-stage Miller follower, biased by a beta multiplier, buffers HOLD, and a
SystemVerilog sequencer on a 100 kHz clock gives the phases.

Mp's L is 1.0 um rather than the specification's 0.35 um, because at 0.35 um
its measured leakage at ff, 1.62 V, 125 C would need a buffer offset under
0.28 mV to meet the droop row, which no untrimmed buffer reaches (design
notes, Hold switch length).

```
 IN ─[input gate]─ MID ─[Mp, well on MID, gate at VDD in hold]─ HOLD ─┬─ INP [buffer] OUT ─┬─ OUT
                    └────────────[tie gate, closed in hold]───────────│────────────────────┘
                                                         [10 pF MIM]─┘       [bias] → NBIAS
 clk, rst_n, interval[3:0] → [sequencer] → wake, smp, tie
```

## Results

From the whole run `signoff run signoff/olosh.toml` (its table
build/signoff/olosh/spec/table.md), on the schematic: kit models, junction
areas given, no wire loads and no layout. Corners tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C) and ff_hot (1.98 V, 125 C), 10 mismatch samples where the
row asks for them.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Droop over 10 ms at 125 C, 1.2 V input | at most 2 mV | 0.288 mV | ff, 1.62 V, sample 8 |
| Droop, stretch | at most 0.5 mV | 0.288 mV | ff, 1.62 V, sample 8 |
| Held output minus input | within ±12 mV | 3.74 mV | ff_hot, vin 1.2 V, sample 8 |
| Settling 50 us after a step, rising and falling | at most 0.5 mV | 7.4e-7 mV | ss_cold |
| Buffer phase margin, 10 pF load | at least 50 deg | 61.8 deg | ff_hot, vin 1.2 V |
| Bias settled from a 100 us supply ramp | at most 200 us | 104 us | ss_cold |
| Supply current over a refresh | at most 10 uA | 5.62 uA | tt |
| Whole circuit with its sequencer, typical | within ±12 mV | 0.63 mV | tt |
| Whole circuit with its sequencer | within ±12 mV | 1.14 mV | ff_hot |
| Hold switch cell leakage at 5 mV of offset, 125 C | at most 1.76 pA | 0.438 pA | ff, 1.62 V |
| Input pair Vds at vin 1.2 V | at least 0.1 V | 0.29 V | ss_cold |
| Input pair Vds at vin 1.2 V, 125 C, 1.62 V | at least 0.1 V | 0.40 V | ss |
| Mp off ahead of the input gate | at least 1 ns | 2.5 ns | ff_hot |
| Bias released from zero current | at most 200 us | 3.6 us | ss_cold |
| Source current into IN in the lead after reset | at most 100 nA | 1.36 nA | ff_hot |

The last six rows are the project's own. The model, the sequencer's own
bench, reset test and flow, the layouts, the planted faults and the
datasheet are not built yet. Each stands in `signoff/pending` with its
reason, which `make test` prints.

## Commands

```
make sim     # whole circuit with its sequencer at tt
make test    # build, pytest, signoff run on every configuration, the pending list
```

`make test` is what CI runs (`.ci/run`). It needs ngspice 45 with d_cosim,
Icarus Verilog, Yosys and `signoff`, the project's sign-off command, on PATH.
`signoff` is required. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit per cell, and olosh_core wiring them |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, one per figure |
| olosh/ | Python measurements on what the decks write |
| signoff/ | configuration, the locked limits, the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| doc/ | design notes and the design review |
