# OLOSH

OLOSH is a sample-and-hold for a SKY130 power-management chip. It keeps a
reference voltage on a 10 pF MIM capacitor while the chip's bandgap sleeps,
and refreshes it at an interval set by pins. The hold switch Mp is a
pfet_01v8_lvt whose source side and n-well follow the output buffer in hold,
with its gate at VDD, so its channel sees only the buffer's offset.

```
 IN ─[input gate]─ MID ─[Mp, well on MID, gate at VDD in hold]─ HOLD ─┬─ INP [buffer] OUT ─┬─ OUT
                    └────────────[tie gate, closed in hold]───────────│────────────────────┘
                                                         [10 pF MIM]─┘       [bias] → NBIAS
 clk, rst_n, interval[3:0] → [sequencer] → wake, smp, tie
```

## Status

Only the hold switch device has been simulated. At ff, 1.62 V and 125 C,
Mp at the specified L of 0.35 um conducts 6.3 nS near zero offset, so the
droop row would need a buffer offset under 0.28 mV. No untrimmed buffer holds
that over corners and mismatch. The cells, benches and sequencer wait for a
revised architecture and its review. The analysis is in the design notes,
section Hold switch leakage, and the findings with their tests are in the
design review.

## Results

From `signoff run signoff/olosh.toml`, schematic (Mp alone, kit models), every
corner at 125 C and 1.62 and 1.98 V:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Mp alone, HOLD leakage at a 5 mV offset | at most 1.77 pA | 34.4 pA | ff_hot, 125 C, 1.62 V | missed, pending |

Every row of the specification is listed in `signoff/pending`, with its
reason, until it is built and met.

## Commands

```
make sim     # switch_leakage bench at every droop point
make test    # pytest, then signoff run on every configuration, then the pending list
```

`make test` is what CI runs (`.ci/run`). It needs ngspice 45 and `signoff`,
the project's sign-off command, on PATH. Only a verdict of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| benches/ | ngspice decks, one per figure |
| olosh/ | Python measurements on what the decks write |
| signoff/ | configuration, the locked limits, the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| doc/ | design notes and the design review |
