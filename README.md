# OLOSH

| Parameter | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Droop over 10 ms of hold, 125 C, 1.2 V | at most 2 mV (stretch 0.5 mV) | 0.216 mV | worst of ten samples, fs_hot, 1.62 V, sample 3 | extracted |
| Droop over 10 ms, 125 C, trimmed hot | project: at most 0.05 mV | 0.0286 mV | fs_hot, 1.62 V, sample 2 | extracted |
| Trim step at 125 C | project: 0.12 to 0.2 mV | 0.151 to 0.164 mV | ss_cold, ff_hot | extracted |
| Held output minus input, 0.9 and 1.2 V | within ±12 mV | -1.85 mV | worst of ten samples, ss_cold, 0.9 V, sample 4 | extracted |
| Settling 50 us after a 0.3 V step, rising and falling | at most 0.5 mV | 1.4e-3 mV | tt | extracted |
| Buffer phase margin, 10 pF load, 0.9 to 1.2 V | at least 50 deg | 84.1 deg | fs_hot, 1.2 V | extracted |
| Bias start-up from a 100 us supply ramp | at most 200 us | 134.5 us | ss_cold | extracted (bias) |
| Supply current over a refresh, 1.8 V, 27 C | at most 10 uA (project 1.5 uA) | 1.44 uA | tt | extracted |
| Supply current over a refresh, every corner | project: at most 3 uA | 2.33 uA | ff_hot | extracted |
| Whole circuit with its sequencer, output minus input | within ±12 mV | 0.66 mV | ff_hot | extracted and RTL |
| Model droop against transistors (error over max(25 %, 50 uV)) | at most 1 | 0.020 | fs_hot, 1.62 V | model and extracted |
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
taken out the ten samples' worst droop is 0.226 mV (datasheet,
Characteristics by corner).

OLOSH is a sample-and-hold IP for a SKY130 power-management chip. It keeps a
reference voltage on a 10 pF MIM capacitor while the chip's bandgap sleeps,
and refreshes it at an interval set by pins. The hold switch Mp is a
pfet_01v8_lvt whose source side and n-well follow the output buffer in hold,
with its gate at VDD, so its channel sees only the buffer's offset. A
two-stage Miller follower, biased by a beta multiplier, buffers HOLD, and a
SystemVerilog sequencer on a 100 kHz clock gives the phases. The core draws
1.44 uA at tt, a fifth of its first design's 7.16 uA. Six static pins,
trim[5:0], cancel the buffer's offset; trimmed at 125 C, the droop falls to
at most 0.029 mV.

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

### Trimmed mode

trim[5:0] (TRIM5 the sign, TRIM4 to TRIM0 the magnitude, static; all low is
the untrimmed part) steers units of about 0.17 nA between the buffer's two
first-stage nodes: a reference of four pfet_01v8_lvt W 1 L 20 in series with
their gates on the load's, a diode of 26 nfet units W 1 L 8, and 62 units
in binary groups, each group cascoded onto p or n by an nfet switch, with
the sign crossing p and n onto d1 and d2. Nothing is added to HOLD, and no
off switch sees a rail. The part is trimmed hot, at 125 C: bench `trim`
(olosh/trim.py) reads OUT minus IN at each of the 63 codes with SMP high,
where HOLD equals IN, picks the code nearest zero and runs the 10 ms droop
deck with it. From `signoff run signoff/olosh.toml` on the extracted core at
125 C and each corner's own supply, over the droop row's ten mismatch
samples (CI's run of this tree):

| | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| Codes found hot | -6 to +11 | -6 to +13 | -6 to +10 | -6 to +10 |
| Droop trimmed, mV (at most 0.05) | 0.0014 | 0.0018 | 0.0017 | 0.0286 |
| Droop untrimmed, row droop, mV | 0.037 | 0.033 | 0.088 | 0.216 |
| Step at 125 C, nominal, mV (0.12 to 0.2) | 0.157 | 0.151 | 0.164 | 0.155 |
| Step at 125 C, samples, mV | 0.153 to 0.162 | 0.146 to 0.156 | 0.159 to 0.168 | 0.152 to 0.160 |
| Step at 27 C, samples, mV | 0.121 to 0.130 | 0.115 to 0.124 | 0.128 to 0.137 | 0.120 to 0.128 |
| Smallest of the 62 steps, mV (at least 0.05) | 0.106 | 0.100 | 0.112 | 0.107 |
| Droop at the 27 C code scaled by the step ratio, mV | 0.0026 | 0.0028 | 0.0016 | 0.0414 |
| Held error at the code, mV | 0.45 to 0.59 | 0.34 to 0.43 | 0.61 to 0.76 | 0.66 to 0.78 |

The untrimmed droop is the droop row's worst over 1.62 and 1.98 V; at ff,
1.98 V alone it is 0.034 mV. The held error keeps the pedestal, which the
trim does not cancel. The codes found at 27 C are larger by the step's
ratio, 1.23 to 1.28, up to 16 against 13 (ss); scaled by the measured ratio
they land on the hot code or next to it. Refresh records with the ten
samples at fs_hot, 1.62 V, trimmed and untrimmed, are in doc/records.rst
(model, fitted on the extracted core at each sample, ``make records``):
untrimmed, interval 11 (328 ms) holds ±12 mV at 125 C on those samples
(worst -7.86 mV) and 12 misses (-15.0 mV); trimmed, interval 14 (2.62 s)
holds (worst -7.25 mV) and interval 15, the stretch, misses on one sample of
ten (-15.2 mV, sample 3; the other nine within 8.9 mV). Rows that the trim
moved, untrimmed code 0, worst per corner tt / ss_cold / ff_hot / fs_hot,
commit 8130238 → this tree:

| Row | Limit | 8130238 → this tree |
|---|---|---|
| Droop, mV | at most 2 | 0.0336 / 0.0261 / 0.110 / 0.279 → 0.0372 / 0.0332 / 0.0877 / 0.216 |
| Held output minus input, mV | within ±12 | 1.47 / -1.37 / 1.72 / 1.70 → -1.58 / -1.85 / 1.60 / 1.60 |
| Settling 50 us after a step, mV | at most 0.5 | 3.1e-6 / 5.4e-5 / 3.1e-6 / 2.4e-7 → 1.4e-3 / 1.3e-3 / 7.4e-4 / 8.9e-5 |
| Phase margin, deg | at least 50 (project 60) | 92.4 / 97.9 / 87.3 / 85.4 → 90.5 / 95.0 / 86.0 / 84.1 |
| Supply current, uA | at most 3 (tt 1.5) | 1.43 / 1.01 / 2.31 / 2.24 → 1.44 / 1.02 / 2.33 / 2.26 |
| Whole circuit with its sequencer, mV | within ±12 | 0.37 / 0.21 / 0.62 / 0.57 → 0.39 / 0.23 / 0.66 / 0.65 |

The buffer now holds 159 devices, so the flat extraction's device order,
which the kit's mismatch draws follow, changed again: droop and held error
are ten other draws. The settling error at 50 us rose a thousandfold, still
360 times under its limit; its cause was not traced (the trim's shared gate
gt, which recovers over tens of microseconds, is the likely path). The trim
draws about 15 nA. The model rows moved with the draws (droop agreement
worst 0.020, held error worst 0.725 mV), supply rejection at 100 kHz fell
0.4 dB (5.3 to 6.3 dB, a stretch row still missed), and the other rows moved
in their third or fourth digit (doc/datasheet_table.rst against its previous
version). Row model_droop_trimmed holds the model to the transistors at the
trimmed code too: worst 0.023 (ss_cold, 1.98 V).

![droop against trim code at fs_hot](doc/plot_trim.png)

### One fifth of the current

Every row at every corner, the model's parameters, the comparison with a
plain transmission gate, the curves and the layouts are in the datasheet.
Every branch now runs at a fifth of the first design's current: two bias
branches of 0.05 uA, 0.1 uA out of the bias into NBIAS, a 0.2 uA tail and a
1.0 uA second stage at tt. The table gives each row's worst value at each
corner, over its samples, supplies and input levels, as *before → after*.
Before is `signoff run signoff/olosh.toml` at commit 6741a26, at the full
current with the whole core drawn; after is the same run at commit 8130238,
before the trim. Both run on the flat extraction of the drawn core. Each run leaves its values in
build/signoff/olosh/spec/values.csv of the tree that it ran in. The supply
current at ss_cold, ff_hot and fs_hot before is `signoff sim
signoff/olosh.toml supply` at commit 13cdab9 (the same design with the
supply rejection and noise benches added), since the row was then typical
only.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Droop over 10 ms at 125 C, mV | at most 2 | 0.03988 → 0.0336 | 0.03017 → 0.02609 | 0.132 → 0.1104 | 0.3214 → 0.2793 |
| Droop, stretch, mV | at most 0.5 | 0.03988 → 0.0336 | 0.03017 → 0.02609 | 0.132 → 0.1104 | 0.3214 → 0.2793 |
| Held output minus input, mV | within ±12 | 2.059 → 1.471 | 1.962 → -1.371 | 2.376 → 1.718 | 2.401 → 1.702 |
| Settling 50 us after a step, mV | at most 0.5 | 2.885e-06 → 3.088e-06 | 1.072e-06 → 5.367e-05 | 2.498e-06 → 3.065e-06 | 2.33e-07 → 2.36e-07 |
| Buffer phase margin, deg | at least 50 | 73.58 → 92.41 | 81.92 → 97.91 | 66.86 → 87.32 | 64.46 → 85.44 |
| Bias settled from a 100 us ramp, us | at most 200 | 84.94 → 103.9 | 100.2 → 134.5 | 84.27 → 102.5 | 81.98 → 102.7 |
| Supply current over a refresh, uA | at most 10 | 7.16 → 1.43 |  |  |  |
| Whole circuit with its sequencer, typical, mV | within ±12 | 0.485 → 0.3715 |  |  |  |
| Whole circuit with its sequencer, mV | within ±12 | 0.485 → 0.3715 | 0.2763 → 0.2081 | 0.8822 → 0.6162 | 0.935 → 0.572 |
| Model droop against transistors | at most 1 | 0.005235 → 0.00415 | 0.003734 → 0.02359 | 0.008873 → 0.006395 | 0.01216 → 0.02163 |
| Sequencer bench, failed checks | 0 | 0 → 0 |  |  |  |
| Reset test, unknown bits | 0 | 0 → 0 |  |  |  |
| Sequencer routing violations | 0 | 0 → 0 |  |  |  |
| Sequencer slack, slow corner, ns | at least 0 | 0.9313 → 0.9313 |  |  |  |
| Sequencer slack, fast corner, ns | at least 0 | 0.2479 → 0.2479 |  |  |  |
| Hold switch leakage at 5 mV, 125 C, pA | at most 1.76 | 0.1033 → 0.1033 | 0.08936 → 0.08936 | 0.2677 → 0.2677 | 0.6319 → 0.6319 |
| Input pair Vds at vin 1.2 V, V | at least 0.1 | 0.5841 → 0.6741 | 0.3101 → 0.3738 | 0.8656 → 0.9911 | 0.5924 → 0.7217 |
| Input pair Vds at vin 1.2 V, 125 C, 1.62 V, V | at least 0.1 | 0.467 → 0.5729 | 0.4171 → 0.511 | 0.51 → 0.6311 | 0.5924 → 0.7217 |
| Mp off ahead of the input gate, ns | at least 1 | 3.776 → 3.776 | 5.688 → 5.688 | 2.981 → 2.981 | 4.892 → 4.892 |
| Bias released from zero current, us | at most 200 | 2.694 → 12.96 | 3.724 → 22.1 | 1.156 → 7.324 | 2.447 → 6.988 |
| Start-up chain's current over a branch | at most 0.1 | – → 5.961e-05 | – → 6.624e-05 | – → 0.0001585 | – → 0.0001371 |
| Source current into IN in the lead, nA | at most 100 | 1.983 → 1.983 | 1.989 → 1.989 | 3.931 → 3.931 | 2.007 → 2.007 |
| Model's held error at vin 1.2 V, mV | within ±12 | 0.684 → 0.489 | 0.523 → 0.361 | 0.897 → 0.631 | 1.018 → 0.646 |
| Buffer phase margin, project, deg | at least 60 | – → 92.41 | – → 97.91 | – → 87.32 | – → 85.44 |
| Supply current at tt, project, uA | at most 1.5 | – → 1.43 |  |  |  |
| Supply current, every corner, uA | at most 3 | 7.16 → 1.43 | 5.11 → 1.01 | 10.57 → 2.307 | 10.54 → 2.244 |
| Plain gate droop, printed only, mV | none | 69.48 → 69.48 | 15.28 → 15.28 | 289.2 → 289.2 | 111.2 → 111.2 |
| Sequencer power, own activity, stretch, uW | at most 0.9 | – → 0.4027 |  |  |  |

The first fifteen rows are the specification's locked rows, the rest the
project's own; the plain gate's droop and the sequencer's power are printed
only. Every locked and project row is met at every corner in both runs.
Droop and held error are set by the buffer's offset on ten mismatch
samples; the redrawn bias and buffer changed the device order of the flat
extraction, which the kit's mismatch draws follow, so the after column
holds ten other draws. Over 40 schematic samples at tt the buffer's offset
sigma rose from 1.02 to 1.21 mV, because the mirror load moved toward weak
inversion (design notes, One fifth of the current).

Supply rejection and noise in hold at vin 1.2 V, nominal devices, stretch
rows (printed, not gated), tt / ss_cold / ff_hot / fs_hot; before is
`signoff sim` of the same benches at commit 13cdab9:

| Figure | Target | Full current | A fifth |
|---|---|---|---|
| OUT after a 10 mV VDD step, uV | at most 100 | 5.25 / 5.12 / 6.05 / 10.37 | 5.35 / 5.09 / 6.24 / 8.76 |
| Rejection at 100 Hz, dB | at least 40 | 64.9 / 64.7 / 64.0 / 58.8 | 59.1 / 57.4 / 60.2 / 59.2 |
| Rejection at 100 kHz, dB | at least 20 | 13.8 / 11.8 / 15.6 / 15.2 (missed) | 6.2 / 5.7 / 6.8 / 6.5 (missed) |
| OUT noise, 1 Hz to 100 kHz, uV rms | at most 50 | 33.9 / 32.0 / 37.1 / 38.4 | 64.6 / 60.4 / 69.1 / 70.6 (missed) |
| Sampled kT/C of the hold capacitor, uV rms | at most 50 | 19.9 / 16.5 / 24.3 / 24.3 | 19.9 / 16.5 / 24.3 / 24.3 |

The noise is a .noise estimate, since ngspice has no periodic noise
analysis, and a gating row checks at every corner that the kit's
res_high_po makes 4kTR there. The buffer's unity-gain frequency fell from
361 to 486 kHz to 96 to 148 kHz, so its whole noise band now lies under
100 kHz and no loop gain is left there to reject the supply: both misses
are the price of the fifth, and are written down in the datasheet.

The sequencer draws 0.403 uW at tt_025C_1v80 with its routed netlist's own
activity over two refreshes at interval 6 (a VCD from Icarus on the kit's
functional cell models, read by OpenSTA), against 0.488 uW in the
vectorless estimate. That is 0.22 uA at 1.8 V, so the whole channel draws
1.65 uA at tt. At the ten crossings of the ranges the core draws 1.03 to
2.16 uA, at the full current 5.15 to 10.52 uA (datasheet, Supply and area;
doc/crossings.rst).

The start-up latches itself off once the core runs: a short chain with its
gates on na is cut off by q, which a small copy of the mirror charges, and
an lvt leaker on q, the same kind as that copy, clears the latch whenever
the core is dead. Row startup_chain reads the chain's current from the
sense copy's drain, as a fraction of a branch. The latch itself leaks up to
4 nA at fs_hot (0.05 of a branch, schematic run), not counted in that row.

![bias current against temperature](doc/plot_bias_temp.png)

Magic's extraction counts metal4 over metal3 inside each MIM unit on top of
the kit's MIM model. From the units' area, 16 × 17.53 × 17.53 um², and the
extraction rule's coefficient of 84.03 aF/um² (metal4 over metal3, the
kit's nominal extraction style) that is 0.413 pF, computed by hand. The
datasheet gives the droop and the hold capacitance both as extracted and
with it taken out: the ten samples' worst droop is 0.226 mV, and the hold
capacitance at cap low 8.90 pF against the capacitor row's 8.8 pF.

The core, olosh_core, is 168.4 × 143.0 um (24,069 um², signoff's area of
the drawn layout); the bias grew from 36.0 to 55.2 um wide for its longer
resistor, and the buffer's offset trim fills the core's top right. Its
twelve pins lie on its boundary, the first six where they were; x is the
pin's centre from the core's lower-left corner:

| Pin | Metal | Edge | x (um) | Width (um) |
|---|---|---|---|---|
| VDD | metal3 | top | 110.755 | 0.6 |
| VSS | metal1 | bottom | 43.455 | 2.0 |
| IN | metal2 | bottom | 109.62 | 0.32 |
| OUT | metal4 | top | 6.675 | 0.52 |
| SMP | metal2 | bottom | 87.505 | 0.3 |
| TIE | metal2 | bottom | 86.705 | 0.3 |
| TRIM5 | metal3 | top | 96.485 | 0.4 |
| TRIM4 | metal3 | top | 98.855 | 0.4 |
| TRIM3 | metal3 | top | 99.645 | 0.4 |
| TRIM2 | metal3 | top | 102.015 | 0.4 |
| TRIM1 | metal3 | top | 102.805 | 0.4 |
| TRIM0 | metal3 | top | 105.175 | 0.4 |

`make lef` writes its abstract, build/lef/olosh_core.lef, with Magic (SIZE
168.385 BY 142.960, twelve pins, every other piece of metal under OBS). The
largest switching net's coupling to HOLD in the core's extraction is
0.0937 fF, from gp, Mp's gate, almost all of it inside the hold switch cell;
SMP gives 0.0053 fF and every other switching net none (row hold_coupling,
at most 0.1 fF).

![olosh_core](doc/layout_olosh_core.png)

The drawn cells have configurations of their own, each of kind analog with
drc (KLayout's deck and Magic's full rules), lvs and rows on the extracted
cell at the four corners:

| Configuration | Row | Limit | Extracted, worst |
|---|---|---|---|
| signoff/olosh_hold_switch.toml | HOLD leakage at 5 mV, 125 C | at most 1.76 pA | 0.632 pA, fs_hot, 1.62 V |
| signoff/olosh_hold_cap.toml | HOLD to VSS | at least 8.8 pF | 9.31 pF, ff_hot and fs_hot |
| signoff/olosh_buffer.toml | offset as a follower, 10 samples, trim at code 0 | within ±4 mV | +3.60 mV, ff_hot, vin 0.9 V, sample 7 |
| signoff/olosh_input_gate.toml | leakage from MID at 1.2 V into IN at 0 V, 125 C, 1.62 and 1.98 V | at most 10 nA | 4.24 nA, fs_hot, 1.62 V |
| signoff/olosh_bias.toml | bias released from zero current | at most 200 us | 22.1 us, ss_cold |
| signoff/olosh_bias.toml | start-up chain's current over a branch | at most 0.1 | 1.6e-4, ff_hot |
| signoff/olosh_core.toml | held output minus input, vin 0.9 and 1.2 V, nominal devices | within ±12 mV | 0.659 mV, ff_hot, vin 1.2 V |
| signoff/olosh_core.toml | largest switching net's coupling to HOLD | at most 0.1 fF | 0.0937 fF, gp |

The core's configuration also checks its LEF (twelve pins, size, and no metal
outside a pin or an obstruction). The buffer's offset row moved from
+1.54 to +3.60 mV at worst with the trim drawn: its 159 devices give the
extraction another order and so other draws; that sample sits near
+3.5 mV at every corner, and no schematic run of it was made. The input
gate's row is a project row:
its leakage flows through the tie gate in hold, and the drop it makes
there enters Mp's offset.

Planted faults, each a patch in tests/faults/ applied to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| startup_dead | the start-up injector's gate on VSS, schematic and layout | row dead_start, at tt and ss_cold, here and in signoff/olosh_bias.toml |
| pair_width | one pair device at W 0.42 um a unit, schematic and layout | row hold_error (-111 to -59 mV) |
| pair_width_model | the same patch | the model's held-error row (-105 to -79 mV) |
| no_gap | tie rises on the edge where smp falls | row logic_bench (148 failed checks) |
| trim_unit_length | the 62 trim units at L 4 while the diode keeps L 8, schematic and layout | row trim_step (0.300 to 0.321 mV against at most 0.2) |
| well_strap | Mp's n-tap on VDD in the layout | lvs in signoff/olosh_hold_switch.toml |

The sequencer goes through the stock OpenROAD-flow-scripts flow on sky130hd
(`make flow`, about four minutes on two threads): 308 cells, 3,117 um² of
cells on an 88.3 um square die. Its power at tt_025C_1v80 is 0.403 uW with
the activity of its routed netlist over two refreshes at interval 6, from a
VCD of tb/olosh_sequencer_activity.sv on the kit's functional cell models
(1,143 pins annotated), and 0.488 uW in the vectorless estimate with every
input toggling 0.1 times a cycle. The flow's GDS was not checked by Magic or
KLayout DRC.

`make crossings` runs every bench once more at the points of the
specification's ranges that the locked corners leave out (doc/crossings.rst).
Every row was met there, on the extracted core, with the supply current
under the project's 3 uA at each of them (run at commit 6a4f3ef, before the
trim; not rerun since). `make records` runs the channel model for 12 s at
intervals 6 and 11 to 15 with each corner's parameters at 125 C (Refresh
records), the model refitted from the block runs on this design. With the
ten samples at fs_hot, 1.62 V, untrimmed, interval 11 holds (worst
-7.86 mV) and 12 misses; trimmed hot, interval 14 holds (worst -7.25 mV)
and 15 misses on one sample (-15.2 mV). At 125 C an untrimmed part near
3 sigma of the buffer's offset leaves ±12 mV before interval 11 ends, and no
untrimmed hold longer than 10 ms is characterised beyond the ten samples.
The datasheet limits the trimmed hold at 125 C to interval 14. With nominal
devices every corner holds interval 15 (fs_hot, 1.62 V: -9.26 mV).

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
