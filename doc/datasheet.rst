OLOSH sample-and-hold
=====================

OLOSH holds a reference voltage on a 10 pF MIM capacitor while the bandgap
of a SKY130 power-management chip sleeps, and refreshes it at an interval set
by pins. Its hold switch Mp is a pfet_01v8_lvt whose source side and n-well
are tied to the output buffer during hold, with its gate at VDD, so Mp's
channel and drain junction see only the buffer's offset. At 125 C the held
output droops by at most 0.216 mV over 10 ms at every corner on ten mismatch
samples (0.226 mV with the extraction's MIM over-count taken out), and by at
most 0.029 mV once trimmed hot with the six trim pins, where a plain
transmission gate of minimum lvt devices on the same capacitor loses 15 to
289 mV. The core draws 1.44 uA at tt and at most 2.33 uA at the corners.

.. code-block:: text

    IN ─[input gate]─ MID ─[Mp, well on MID, gate at VDD in hold]─ HOLD ─┬─ INP [buffer] OUT ─┬─ OUT
                       └────────────[tie gate, closed in hold]───────────│────────────────────┘
                                                            [10 pF MIM]─┘       [bias] → NBIAS
    clk, rst_n, interval[3:0] → [sequencer] → wake, smp, tie

Every figure below names the run that made it and its source:

- *extracted*: the flat extraction of the drawn olosh_core, all five cells
  and the wiring between them (capacitance only), or a cell's own
  extraction where a bench holds one cell; the benches' inverter drivers
  extracted from the kit's sky130_fd_sc_hd__inv_1 layout; the kit's
  combined models;
- *model*: the real-number channel model in Icarus, with its parameters
  fitted from the block runs at the same corner;
- *RTL* or *flow*: the sequencer in Icarus, or through the stock OpenROAD
  flow.

Unless another command is named, a figure is from ``signoff run
signoff/olosh.toml``, which ends in SIGNOFF PASS. The table of values
below is that run's in CI (``.ci/run`` on a fresh clone of commit 13f5ce0,
8 cores, written by doc/values_table.py from its values.csv): its rows took
2,095 s against 181 s before the trim, most of it the trim bench's 44
runs, its planted faults 931 s, and the whole of CI, every configuration
with the core's drc, lvs and LEF, 3,109 s. The commits after 13f5ce0 change
only documents and plots.

Summary
-------

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 20 14

   * - Parameter
     - Limit
     - Worst
     - Where
     - Source
   * - Droop over 10 ms of hold, 125 C, 1.2 V
     - at most 2 mV (stretch 0.5 mV)
     - 0.216 mV
     - worst of ten samples, fs_hot, 1.62 V, sample 3
     - extracted
   * - Droop over 10 ms, 125 C, trimmed hot
     - project: at most 0.05 mV
     - 0.0286 mV
     - fs_hot, 1.62 V, sample 2
     - extracted
   * - Trim step at 125 C
     - project: 0.12 to 0.2 mV
     - 0.151 to 0.164 mV
     - ss_cold, ff_hot
     - extracted
   * - Held output minus input, 0.9 and 1.2 V
     - within ±12 mV
     - -1.85 mV
     - worst of ten samples, ss_cold, 0.9 V, sample 4
     - extracted
   * - Settling 50 us after a 0.3 V step, rising and falling
     - at most 0.5 mV
     - 1.4e-3 mV
     - tt
     - extracted
   * - Buffer phase margin, 10 pF load, 0.9 to 1.2 V
     - at least 50 deg
     - 84.1 deg
     - fs_hot, 1.2 V
     - extracted
   * - Bias start-up from a 100 us supply ramp
     - at most 200 us
     - 134.5 us
     - ss_cold
     - extracted (bias)
   * - Supply current over a refresh, 1.8 V, 27 C
     - at most 10 uA (project 1.5 uA)
     - 1.44 uA
     - tt
     - extracted
   * - Supply current over a refresh, every corner
     - project: at most 3 uA
     - 2.33 uA
     - ff_hot
     - extracted
   * - Whole circuit with its sequencer, output minus input
     - within ±12 mV
     - 0.66 mV
     - ff_hot
     - extracted and RTL
   * - Model droop against transistors (error over max(25 %, 50 uV))
     - at most 1
     - 0.020
     - fs_hot, 1.62 V
     - model and extracted
   * - Sequencer bench, failed checks
     - 0
     - 0 of 67,883
     - no corner
     - RTL and model
   * - Reset test, unknown output bits
     - 0
     - 0 of 1,369 readings
     - no corner
     - RTL
   * - Sequencer routing violations
     - 0
     - 0
     - sky130hd
     - flow
   * - Sequencer slack, setup and hold, 5 % derate
     - at least 0 ns
     - 0.931 ns slow, 0.248 ns fast
     - hold, both corners
     - flow

Ports
-----

The analog core is the subcircuit olosh_core (circuit/olosh_core.spice). The
sequencer is rtl/olosh_sequencer.sv, and its smp and tie drive SMP and TIE.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IN
     - analog in
     - the reference, through its own source impedance
   * - OUT
     - analog out
     - HOLD through the follower, plus its offset
   * - SMP
     - in
     - high: input gate and Mp closed (sample)
   * - TIE
     - in
     - high: MID and the wells on it tied to OUT (hold)
   * - TRIM5 to TRIM0
     - in, static
     - trim[5:0]: TRIM5 the sign (high lowers OUT), TRIM4 to TRIM0 the
       magnitude in steps near 0.155 mV at 125 C; all low is the untrimmed
       part (Trimmed mode)
   * - clk
     - in
     - 100 kHz
   * - rst_n
     - in
     - low holds wake, smp and tie low; asynchronous assertion, synchronous
       release
   * - interval[3:0]
     - in
     - hold of 2^(interval+4) cycles, from 160 us (0) to 5.24 s (15); may
       change at any time
   * - wake
     - out
     - reference request, high from 4 cycles before a sample to 1 cycle
       after it
   * - smp, tie
     - out
     - sample and hold phases, never high together, one cycle apart

The drawn core is 168.4 by 143.0 um (24,069 um²). Its twelve pins lie on
its boundary, each a labelled strip of metal that reaches the edge; x is the
strip's centre from the core's lower-left corner, as the LEF gives it:

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal
     - Edge
     - x (um)
     - Width (um)
   * - VDD
     - metal3
     - top
     - 110.755
     - 0.6
   * - VSS
     - metal1
     - bottom
     - 43.455
     - 2.0
   * - IN
     - metal2
     - bottom
     - 109.62
     - 0.32
   * - OUT
     - metal4
     - top
     - 6.675
     - 0.52
   * - SMP
     - metal2
     - bottom
     - 87.505
     - 0.3
   * - TIE
     - metal2
     - bottom
     - 86.705
     - 0.3
   * - TRIM5
     - metal3
     - top
     - 96.485
     - 0.4
   * - TRIM4
     - metal3
     - top
     - 98.855
     - 0.4
   * - TRIM3
     - metal3
     - top
     - 99.645
     - 0.4
   * - TRIM2
     - metal3
     - top
     - 102.015
     - 0.4
   * - TRIM1
     - metal3
     - top
     - 102.805
     - 0.4
   * - TRIM0
     - metal3
     - top
     - 105.175
     - 0.4

``make lef`` writes the abstract, build/lef/olosh_core.lef, with Magic from
the core's GDS: SIZE 168.385 BY 142.960 with ORIGIN 3.455 3.455 (the p-tap
ring and its implant lie below and left of the layout's origin), twelve pins,
each the whole strip on its metal, and every other piece of metal under
OBS. signoff/olosh_core.toml checks the LEF's pins, size and
cover. A p-tap ring on VSS runs round the core.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
   * - Input level
     - 0.9 V
     -
     - 1.2 V
   * - Source impedance
     -
     - 20 kOhm, 5 pF
     -
   * - Load on OUT
     -
     - 10 pF
     -
   * - Clock
     -
     - 100 kHz
     -

The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res
and cap high), ff_hot (ff, 1.98 V, 125 C, res and cap low) and fs_hot (fs,
1.62 V, 125 C, res and cap low). The droop rows run every corner's process
at 125 C and both 1.62 and 1.98 V.

Refresh
-------

A refresh is a four-cycle lead with wake high, a sample of 8 cycles (80 us)
with smp high, one cycle with both smp and tie low, the hold with tie high,
and one more cycle with both low before the next sample. wake falls one
cycle after smp, so the reference is awake whenever the input gate is
closed. After reset the sequencer releases into the lead with smp and tie
low, so MID floats until the first sample.

The interval pins pass a two-flop synchroniser, and a value is taken only
when two successive samples agree. A shorter value taken during a hold ends
it within one new interval plus the four-cycle lead.

At 125 C an untrimmed part near 3 sigma of the buffer's offset leaves
±12 mV before interval 11 ends. The ten samples' records meet it there, but
no untrimmed hold longer than 10 ms is characterised beyond those samples.
Trimmed hot (Trimmed mode), the hold should not exceed interval 14 (2.62 s).
The refresh records at fs_hot, 1.62 V, with the droop row's ten mismatch
samples meet ±12 mV untrimmed at interval 11 (worst -7.86 mV, sample 3) and
miss it at interval 12 (up to -15.0 mV); trimmed, they meet it at interval
14 (worst -7.25 mV, sample 3) and miss interval 15 on that sample alone
(-15.2 mV; the other nine within 8.9 mV) (model, fitted on the extracted
core, Refresh records). With nominal devices every corner meets it at
interval 15 (fs_hot, 1.62 V: -9.26 mV). The sequencer does not limit the interval by itself.

The records rest on the model. On the ten trimmed samples its 10 ms droop's
error from the transistors', over the larger of 25 % and 50 uV, is 0.015 to
0.28 (figure droop_agreement of bench model_trimmed, ``make records``); no
transistor run of a hold longer than 10 ms was made.

Trimmed mode
------------

trim[5:0] (pins TRIM5 to TRIM0, static CMOS levels) cancels the buffer's
offset: TRIM5 is the sign, TRIM4 to TRIM0 the magnitude m, and code 0 is
the untrimmed part, on which every row above is judged. A positive code
raises OUT by m steps, a negative one lowers it.

The trim acts inside the buffer, never on HOLD. A reference of four
pfet_01v8_lvt W 1 L 20 in series, gates on d1 like the load's, draws a fixed
fraction of the load's current (about 4.7 nA) into a diode of 26 nfet units
W 1 L 8, and 62 more such units, each a 26th of the reference, sink from
the first stage. Set a sits in groups of 1, 2, 4, 8 and 16 units, each
steered by TRIM0 to TRIM4 between two nodes p and n; set b sits on n in the
same groups. So n sinks 31 + m units and p 31 - m, and TRIM5 crosses p and n
onto d1 and d2. Every switch is an nfet that cascodes its group: an off
switch has its gate a volt below its source, between nodes within
millivolts of each other, so no off unit sees a rail (design notes, Offset
trim).

The step is a ratio of currents in weak inversion, (ΔI/I)·nφT, so it grows
about a quarter from 27 to 125 C, while the threshold mismatch that it
cancels barely moves. **OLOSH is trimmed hot, at 125 C.** The trim search
(bench ``trim``, olosh/trim.py) holds SMP high and TIE low, steps through
all 63 codes, 40 us each, and reads OUT minus IN at the end of each, where
HOLD equals IN, so neither the pedestal nor the tie gate's drop enters, as a
tester reads the part. It picks the code whose OUT minus IN is nearest
zero and runs the 10 ms droop deck with it. The held error at that code
still carries the pedestal, 0.34 to 0.78 mV. A code found at 27 C, scaled by the step's
measured ratio between the temperatures, is printed beside it.

From ``signoff run signoff/olosh.toml`` (CI) on the extracted core, at
125 C and each corner's own supply; droop and codes over the droop row's
ten mismatch samples, the steps over the same samples and the nominal part.
The untrimmed column is row droop's worst at that corner over the same
samples at 1.62 and 1.98 V (at ff, 1.98 V alone, 0.034 mV):

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes found hot
     - Step at 125 C (mV)
     - Step at 27 C (mV)
     - Smallest step (mV)
     - Droop, trimmed (mV)
     - Droop, untrimmed, row droop (mV)
     - Droop at the scaled 27 C code (mV)
   * - tt, 1.8 V
     - -6 to +11
     - 0.153 to 0.162
     - 0.121 to 0.130
     - 0.106
     - 0.0014
     - 0.037
     - 0.0026
   * - ss, 1.62 V
     - -6 to +13
     - 0.146 to 0.156
     - 0.115 to 0.124
     - 0.100
     - 0.0018
     - 0.033
     - 0.0028
   * - ff, 1.98 V
     - -6 to +10
     - 0.159 to 0.168
     - 0.128 to 0.137
     - 0.112
     - 0.0017
     - 0.088
     - 0.0016
   * - fs, 1.62 V
     - -6 to +10
     - 0.152 to 0.160
     - 0.120 to 0.128
     - 0.107
     - 0.0286
     - 0.216
     - 0.0414

Rows: trimmed droop at most 0.05 mV at every corner with ten samples, worst
0.0286 mV (fs_hot); step within 0.12 to 0.2 mV, nominal 0.151 (ss) to
0.164 mV (ff); smallest of the 62 steps at least 0.05 mV, nominal 0.128 mV
or more, with mismatch 0.100 mV or more. The step grows 1.23 to 1.28 times
from 27 to 125 C. The codes found at 27 C are larger than the hot ones by
that ratio, up to 16 against 13 at ss; scaled by the measured ratio
they land on the hot code or next to it, and on fs_hot sample 10 one code
off, whose droop is 0.027 mV against 0.0084 mV. The search's readings agree
with the droop deck's own sample phase at the chosen code within 0.47 uV,
so every deck of a run holds one mismatch draw.

.. figure:: plot_trim.png

   Droop over 10 ms against trim code at fs_hot, 125 C, 1.62 V, nominal
   devices, extracted core: ``make plots`` (bench ``trim_curve``).

Characteristics by corner
-------------------------

Each row's worst value at each corner, over its samples, supplies and input
levels, from ``signoff run signoff/olosh.toml`` on the flat extraction of
the whole drawn core. Model rows are the model against the extracted core,
and the logic and flow rows have no corner. ``plain_gate_droop`` is the
comparison gate below, printed only.

.. include:: datasheet_table.rst

The same run at commit 6741a26, at the full current with the whole core
drawn, gave the table below (it had no supply rejection, noise, start-up
chain or sequencer power rows yet).

.. include:: datasheet_table_before.rst

Every locked and project row is met at every corner in both. At a fifth of
the current the supply fell from 7.16 to 1.43 uA at tt. The phase margin
rose (64.5 to 85.4 deg at worst) with the unity-gain frequency down from
361 to 486 kHz to 96 to 148 kHz, the bias settles from the ramp
later (134.5 us at worst, at ss_cold, where the start-up chain carries a
few nA until the latch has set), and the dead copy settles in 7.0 to
22.1 us, from 1.2 to 3.7 us. Both are now read at the bias cell's own
supply rather than through a unit mirror of NBIAS (design review, R27).
At a fifth of the current (commit 8130238) droop's worst fell from 0.321 to
0.279 mV and held error's from 2.40 to 1.72 mV; with the trim drawn (the
table above) they are 0.216 and -1.85 mV. Those two are set by the buffer's
offset on the ten mismatch samples, and the redrawn bias and buffer changed
the flat extraction's device order, which the kit's mismatch draws follow,
so each is ten other draws; over 40 schematic samples at tt the buffer's
offset sigma rose from 1.02 to 1.21 mV (notes, One fifth of the current).

Magic's extraction counts metal4 over metal3 inside each MIM unit on top of
the kit's MIM model, which already holds the plate (notes, Extracted MIM
capacitance reads high). The over-count, computed by hand from the units'
area and the extraction rule's coefficient, is 16 × 17.53 × 17.53 um² ×
84.03 aF/um² (metal4 over metal3, the kit's nominal extraction style, which
signoff's extraction uses at every corner) = 0.413 pF. Taking it out of
HOLD scales each droop by C/(C − 0.413 pF), C the extracted capacitance at
that corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold capacitance, extracted
     - Without the over-count
     - Droop, worst, extracted
     - Without the over-count
   * - tt
     - 10.51 pF
     - 10.09 pF
     - 0.0372 mV
     - 0.0387 mV
   * - ss_cold
     - 11.78 pF
     - 11.36 pF
     - 0.0332 mV
     - 0.0344 mV
   * - ff_hot
     - 9.31 pF
     - 8.90 pF
     - 0.0877 mV
     - 0.0917 mV
   * - fs_hot
     - 9.31 pF
     - 8.90 pF
     - 0.216 mV
     - 0.226 mV

The capacitances are row ``capacitance`` of ``signoff run
signoff/olosh_hold_cap.toml``; ff_hot and fs_hot take the kit's cap-low
model. Without the over-count the capacitor keeps 8.90 pF against its own
row's 8.8 pF, and the ten samples' worst droop, 0.226 mV, is inside the
stretch row's 0.5 mV, which a part near 3 sigma of the buffer's offset
misses. The excess measured earlier on the bare array, 457 fF (notes,
Extracted MIM capacitance reads high), is 44 fF above this area term; the
same rules' fringe terms, which the area term leaves out, were not computed.

Each drawn cell and the core also pass a configuration of their own (drc
with KLayout's deck and Magic's full rules, lvs, and rows on the cell's
extraction at the four corners):

.. list-table::
   :header-rows: 1

   * - Configuration
     - Row
     - Limit
     - Worst, extracted
   * - signoff/olosh_hold_switch.toml
     - HOLD leakage at 5 mV of offset, 125 C
     - at most 1.76 pA
     - 0.632 pA, fs_hot, 1.62 V
   * - signoff/olosh_hold_cap.toml
     - HOLD to VSS
     - at least 8.8 pF
     - 9.31 pF, ff_hot and fs_hot
   * - signoff/olosh_buffer.toml
     - offset as a follower, 10 samples
     - within ±4 mV
     - +3.60 mV, ff_hot, vin 0.9 V, sample 7 (down to -1.72 mV), trim
       at code 0; +1.54 mV before the trim was drawn, with other draws
   * - signoff/olosh_input_gate.toml
     - leakage from MID at 1.2 V into IN at 0 V, gate open, 125 C, 1.62
       and 1.98 V
     - at most 10 nA
     - 4.24 nA, fs_hot, 1.62 V
   * - signoff/olosh_bias.toml
     - bias released from zero current
     - at most 200 us
     - 22.1 us, ss_cold
   * - signoff/olosh_bias.toml
     - start-up chain's current over one branch, running
     - at most 0.1
     - 1.6e-4, ff_hot
   * - signoff/olosh_core.toml
     - held output minus input, vin 0.9 and 1.2 V, nominal devices
     - within ±12 mV
     - 0.61 mV, ff_hot, vin 1.2 V
   * - signoff/olosh_core.toml
     - each switching net's coupling to HOLD
     - at most 0.1 fF
     - 0.0937 fF, gp

The input gate's leakage flows from OUT through the tie gate in hold, and
the drop it makes there enters Mp's offset (model, V_TIE_DROP). The
coupling row reads the core's extraction for every switching net: gp
0.0937 fF, SMP 0.0053 fF, and TIE, the tie gate's drive tie_b, and the
input gate's late, late_b, gpb and gn none. Of gp's 0.094 fF, 0.089 fF lies
inside the hold switch cell, Mp's gate over its HOLD drain (notes, Input
gate, bias and core layout). A 1.8 V swing through 0.094 fF onto 10 pF
moves HOLD by about 17 uV, and it is part of the pedestal that
``hold_error`` measures.

Supply and area
---------------

Every branch runs at a fifth of the first design's current: two bias
branches of 0.05 uA, 0.1 uA out of the bias into NBIAS, a 0.2 uA tail and a
1.0 uA second stage at tt. The analog supply current, mean over a sample
and 200 us of hold on the extracted core (row ``supply_corners``), is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Full current
     - A fifth
     - With the trim
   * - tt, 1.8 V, 27 C
     - 7.16 uA
     - 1.43 uA
     - 1.44 uA
   * - ss_cold, 1.62 V, -40 C
     - 5.11 uA
     - 1.01 uA
     - 1.02 uA
   * - ff_hot, 1.98 V, 125 C
     - 10.57 uA
     - 2.31 uA
     - 2.33 uA
   * - fs_hot, 1.62 V, 125 C
     - 10.54 uA
     - 2.24 uA
     - 2.26 uA

The full-current figures are ``signoff sim signoff/olosh.toml supply`` at
commit 13cdab9, the design before the change with the supply rejection and
noise benches added; a fifth is row supply_corners at commit 8130238, and
with the trim the same row on this tree (about 15 nA more). The project holds it to 1.5 uA at tt
(``supply_fifth``) and 3 uA at every corner; the specification's row allows 10 uA at tt. At the ten crossings of
the ranges it was 1.03 to 2.16 uA before the trim (``make crossings`` at
commit 6a4f3ef, not rerun with the trim; at the full current 5.15 to
10.52 uA),
highest hot with res low, because the bias current is PTAT over
res_high_po (Crossings).

The sequencer draws 0.403 uW at tt_025C_1v80 with the activity of its own
routed netlist over two refreshes at interval 6 (row ``sequencer_power``:
the flow's netlist simulated on the kit's functional cell models in Icarus,
its VCD read by OpenSTA, 1,143 pins annotated and none left out), and
0.488 uW in the vectorless estimate with every input toggling 0.1 times a
cycle. At 1.8 V that is 0.22 uA, so the whole channel, core and sequencer,
draws 1.65 uA at tt. The clock dominates the sequencer's figure (0.18 uW of
clock tree, 0.20 uW of flip-flops), so it hardly changes with the interval.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - olosh_hold_switch
     - 10.9 x 5.1 um (55.6 um²)
     - drawn
   * - olosh_hold_cap
     - 84.6 x 78.8 um (6,665 um²)
     - drawn
   * - olosh_buffer
     - 158.5 x 59.3 um (9,392 um²)
     - drawn
   * - olosh_input_gate
     - 10.3 x 5.1 um (52.4 um²)
     - drawn
   * - olosh_bias
     - 55.2 x 78.0 um (4,307 um²)
     - drawn
   * - olosh_core, the five cells wired, with its p-tap ring
     - 168.4 x 143.0 um (24,069 um²)
     - drawn
   * - olosh_sequencer
     - 308 cells, 3,117 um² of cells, 88.3 x 88.3 um die at 40 %
     - flow

The bias grew from 36.0 to 55.2 um wide for its five-times-longer resistor,
and the core with it; the core's top right, about 60 by 60 um, is empty.

Supply rejection and noise
--------------------------

benches/psrr.sp and benches/noise.sp hold the extracted core in hold at
vin 1.2 V, the input gate open and the tie gate closed, with nominal
devices. A 10 mV step on VDD (the drivers' supply steps with it) is read
1 ms later as the difference from a second core on a flat supply. The ac
rejection is from VDD to OUT; "DC" is 100 Hz, the lowest frequency a 10 ms
hold sees, with HOLD's operating point set by a 100 GOhm bench resistor.
The noise is OUT's .noise from 1 Hz to 100 kHz in hold, an estimate,
because ngspice has no periodic noise analysis; the sampled kT/C of the hold
capacitor, measured at each corner, adds to it as power. Row ``poly_noise``
checks at every corner that the kit's res_high_po makes 4kTR in .noise
(ratio 1.000). Before is the same benches at commit 13cdab9 (full
current), after is ``signoff run signoff/olosh.toml``; tt / ss_cold /
ff_hot / fs_hot:

.. list-table::
   :header-rows: 1

   * - Figure
     - Target, stretch
     - Full current
     - A fifth
   * - OUT after a 10 mV VDD step
     - at most 100 uV
     - 5.25 / 5.12 / 6.05 / 10.37 uV
     - 5.35 / 5.09 / 6.24 / 8.76 uV
   * - Rejection at 100 Hz
     - at least 40 dB
     - 64.9 / 64.7 / 64.0 / 58.8 dB
     - 59.1 / 57.4 / 60.2 / 59.2 dB
   * - Rejection at 100 kHz
     - at least 20 dB
     - 13.8 / 11.8 / 15.6 / 15.2 dB (missed)
     - 6.2 / 5.7 / 6.8 / 6.5 dB (missed)
   * - OUT noise, 1 Hz to 100 kHz
     - at most 50 uV rms
     - 33.9 / 32.0 / 37.1 / 38.4 uV
     - 64.6 / 60.4 / 69.1 / 70.6 uV (missed)
   * - Sampled kT/C of the hold capacitor
     - at most 50 uV rms
     - 19.9 / 16.5 / 24.3 / 24.3 uV
     - 19.9 / 16.5 / 24.3 / 24.3 uV

The step moves OUT the same way as VDD; at the full current HOLD itself
moved 4.94 of the 5.25 uV at tt (the psrr bench's waveform). At a fifth of
the current the buffer's unity-gain frequency fell from 361 to 486 kHz to
96 to 148 kHz over the corners (loop bench, vin 1.05 V), so its whole
white-noise band, about 180 nV/rtHz at tt, now lies inside 100 kHz, and the
loop has no gain left there to reject the supply. The two rows miss their
stretch targets and stay printed; more Cc would lower the noise, whose
integral scales as kT/Cc, at the cost of area and slew.

Hold against a plain transmission gate
--------------------------------------

benches/plain_gate.sp holds the same olosh_hold_cap (extracted) with a
transmission gate of minimum pfet_01v8_lvt and nfet_01v8_lvt devices (W 0.42
um, L 0.35 and 0.15 um, PMOS well on VDD), driven and sourced as the droop
deck drives the core, with the source at 0 V in hold. Row
``plain_gate_droop`` prints its hold node's droop over 10 ms at 125 C.

.. list-table::
   :header-rows: 1

   * - Corner at 125 C
     - VDD
     - OLOSH, nominal
     - OLOSH, worst of 10 samples
     - Plain gate, nominal
   * - tt
     - 1.62 / 1.98 V
     - 0.00067 / 0.000015 mV
     - 0.037 / 0.033 mV
     - 69.5 / 67.4 mV
   * - ss
     - 1.62 / 1.98 V
     - 0.0014 / 0.00066 mV
     - 0.033 / 0.032 mV
     - 15.3 / 14.9 mV
   * - ff
     - 1.62 / 1.98 V
     - 0.0036 / 0.000058 mV
     - 0.088 / 0.034 mV
     - 289 / 279 mV
   * - fs
     - 1.62 / 1.98 V
     - 0.020 / 0.00017 mV
     - 0.216 / 0.032 mV
     - 111 / 16.3 mV

OLOSH's nominal column is the model bench's transistor run (``make
records``), its worst column row ``droop``, both on the extracted core. The plain gate loses its level through
the subthreshold current of both devices with 1.2 V across them, while Mp
sees only the buffer's offset.

Channel model
-------------

model/olosh_channel.sv is a real-number model of one channel:

- in hold, dV_HOLD/dt = (G·Vm + G3·Vm³) / C_HOLD, where Vm = V_OFFSET −
  V_TIE_DROP is the voltage across Mp;
- when a sample ends, V_HOLD steps by V_PEDESTAL;
- while sampling, V_HOLD approaches vin with time constant TAU_SAMPLE;
- V_OUT = V_HOLD + V_OFFSET.

The model bench (``signoff sim signoff/olosh.toml model``) runs the block
decks at its corner and fits them: switch_leakage for G and G3 (odd cubic,
least squares over ±10 mV), hold_cap for C_HOLD, hold_error for V_OFFSET,
gate_timing for V_PEDESTAL, tie_drop for the drop of the tie gate when the
input gate leaks into a collapsed source, and acquisition for TAU_SAMPLE (the
slower step's first moment). It then runs the model and the 10 ms transistor
droop deck. Figures at 125 C, nominal devices, from the model bench runs
that ``make records`` makes (``signoff sim signoff/olosh.toml model
--corner C --at vdd=V``) on the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner, VDD
     - G (pS)
     - C_HOLD (pF)
     - V_OFFSET (mV)
     - V_TIE_DROP (mV)
     - V_PEDESTAL (mV)
     - TAU (us)
     - Droop, model / transistors (uV)
     - Agreement
   * - tt, 1.62 V
     - 19.8
     - 10.51
     - -0.067
     - 0.00265
     - 0.533
     - 3.45
     - -1.31 / -1.52
     - 0.00415
   * - tt, 1.98 V
     - 16.7
     - 10.51
     - -0.041
     - 0.001
     - 0.530
     - 3.26
     - -0.67 / -0.71
     - 0.000934
   * - ss, 1.62 V
     - 17.0
     - 11.78
     - -0.064
     - 0.000717
     - 0.401
     - 4.30
     - -0.93 / -1.83
     - 0.018
   * - ss, 1.98 V
     - 16.7
     - 11.78
     - -0.040
     - 0.000519
     - 0.401
     - 4.00
     - -0.58 / -1.75
     - 0.0236
   * - ff, 1.62 V
     - 53.0
     - 9.31
     - -0.086
     - 0.0204
     - 0.690
     - 2.78
     - -6.06 / -6.38
     - 0.0064
   * - ff, 1.98 V
     - 16.7
     - 9.31
     - -0.054
     - 0.00233
     - 0.685
     - 2.66
     - -1.01 / -0.97
     - 0.000806
   * - fs, 1.62 V
     - 123.2
     - 9.31
     - -0.141
     - 0.0771
     - 0.732
     - 2.86
     - -28.86 / -29.94
     - 0.0216
   * - fs, 1.98 V
     - 16.8
     - 9.31
     - -0.088
     - 0.000441
     - 0.734
     - 2.71
     - -1.59 / -1.76
     - 0.00325

Nominal droops are a few microvolts, so the row's 50 uV floor makes its
agreement easy. At the full current the model was within 11 % of the
transistors at every corner; at a fifth it is within 14 % except at
ss_cold, where both droops are under 2 uV and the model gives half the
transistors' (0.93 against 1.83 uV at 1.62 V). With the ten mismatch
samples at fs_hot, 1.62 V (``signoff sim signoff/olosh.toml model --corner
fs_hot --at vdd=1.62 --samples 10``, run by ``make records``) the agreement
is 0.002 to 0.79, within the row's 25 % on every sample: the model is 23 %
high on sample 8 (-0.207 against -0.168 mV) and 20 % high on sample 4
(-0.205 against -0.170 mV). Trimmed (bench model_trimmed, the same samples
at the hot code) it is 0.015 to 0.28. Before the trim it was 0.05 to 0.71
with other draws. The model row judges nominal devices only, and row
model_droop_trimmed the trimmed nominal part. The model's held error at vin
1.2 V is 0.39 to 0.73 mV nominal. Fault pair_width_model, one pair
device at about a sixth of its width, moves it to -79 to -105 mV, which the
project row catches.

Curves
------

Each plot is made by doc/plots.py (``make plots``) from ``signoff sim
signoff/olosh.toml BENCH --samples 0`` runs, nominal devices, with the
netlist named on the plot.

.. figure:: plot_droop.png

   Change of OUT over 10 ms of hold at 125 C, 1.62 V, 1.2 V held, at each
   corner, beside the plain gate's hold node (extracted core, and the
   extracted hold capacitor under the plain gate).

.. figure:: plot_leakage.png

   HOLD leakage of the hold switch cell against the buffer's offset, 125 C,
   1.62 V (extracted hold switch).

.. figure:: plot_acquisition.png

   Rising and falling 0.3 V steps while sampling, and OUT against its final
   value; the grey band is ±0.5 mV (extracted core).

.. figure:: plot_loop.png

   Loop gain and phase of the buffer as a follower with 10 pF, vin 1.05 V
   (the buffer, bias, hold switch and input gate each extracted alone).

.. figure:: plot_startup.png

   The bias cell's own supply current over the 100 us supply ramp
   (extracted bias). At ss_cold the start-up chain carries a few nA until
   the latch's capacitor has charged, 134 us from the ramp's start.

.. figure:: plot_bias_temp.png

   The bias cell's supply current, four times one core branch, from -40 to
   125 C at tt, 1.8 V, and at each corner (extracted bias): 159 nA at
   -40 C, 197 nA at 27 C and 249 nA at 125 C at tt, 139 to 301 nA over the
   corners, 0 to 8 % above the dashed 4·n·phiT·ln(K)/R estimate with
   n = 1.29.

.. figure:: plot_refresh.png

   The whole circuit with its sequencer at tt, from a supply ramp with HOLD
   at 0 V, interval 0, the level stepping while the reference sleeps
   (extracted core, sequencer in Icarus through d_cosim).

Layout
------

.. figure:: layout_olosh_hold_switch.png

   olosh_hold_switch: Mp's two fingers around HOLD and the tie gate's PMOS
   in one n-well on MID, the drivers in a well on VDD.

.. figure:: layout_olosh_hold_cap.png

   olosh_hold_cap: 16 units of cap_mim_m3_1 in a 4 by 4 array with a p-tap
   ring.

.. figure:: layout_olosh_buffer.png

   olosh_buffer: the pair ABBA over BAAB and the load ABBA, each with
   dummies, Cc as four MIM units. At the left, the trim: its 88 units in
   four columns round a substrate tap, common-centroid, in a ring of VSS
   dummies, their gates under a VSS metal1 sheet; the switches and
   inverters in a row above, the sign's switches centred between the d1 and
   d2 risers; the reference beside the load.

.. figure:: layout_olosh_input_gate.png

   olosh_input_gate: the pass PMOS in its own n-well on MID, tapped to MID,
   over the pass NMOS at the left edge, where its well meets the hold
   switch's; the two drivers and the two-stage delay chain in a well on VDD.

.. figure:: layout_olosh_bias.png

   olosh_bias: the NMOS array common-centroid, xn1 at its centre with the
   sense copy beside it, dummy rows and row-end dummies; twenty-two
   res_high_po units side by side, the outer two dummies; the PMOS mirror
   interdigitated in a column at the left; the start-up chain apart under
   the VDD rail, its latch below it, and the latch's leaker in a well of its
   own on q.

.. figure:: layout_olosh_core.png

   olosh_core: the five cells placed as subcells and wired by painted
   boxes. HOLD is one metal4 run from the capacitor's bar to Mp's drain,
   over a metal3 VSS sheet with VSS metal4 on both sides; a p-tap ring on
   VSS runs round the core. The buffer's trim fills the top right; its six
   pins rise on metal3 from the buffer's top edge.

Limitations
-----------

- Mp is drawn at L 2.0 um, not the specification's 0.35 um, because at
  0.35 um its leakage would need an offset no untrimmed buffer reaches. It
  still passes 0.9 V at ss, -40 C, 1.62 V well inside the sample (notes,
  Hold switch length).
- Magic's extraction counts 0.413 pF of metal4 over metal3 inside the MIM
  units on HOLD (area term, computed by hand), so extracted droop reads
  about 4 % low. Characteristics by corner gives both figures.
- gp's coupling to HOLD, 0.0937 fF, is 6 % under the project's 0.1 fF, and
  almost all of it lies inside the hold switch cell.
- Row phase_margin's loop bench holds the buffer, bias, hold switch and
  input gate each extracted alone, not the core's flat extraction, and the
  startup bench loads the extracted bias's NBIAS with its own NMOS gates,
  standing in for the buffer's sinks, without their wiring. Every other
  whole-circuit bench holds the core's flat extraction.
- The extraction is capacitance only; wire resistance is not extracted.
- The sequencer's GDS from the flow was not checked by Magic or KLayout DRC,
  and the sequencer is not placed beside the core.
- Noise is a .noise estimate in hold, not a periodic analysis, and it and
  the supply rejection at 100 kHz miss their stretch rows at a fifth of the
  current (Supply rejection and noise).
- Refresh records ran only with 125 C parameters. Longer intervals at lower
  temperatures were not recorded.
- The trim is found at 125 C and held for every temperature: at 27 C its
  step is about four fifths of the hot one, so the trimmed offset there is
  off by a fifth of the cancelled offset, at most about 0.4 mV on the ten
  samples (codes up to 13 steps), which no row at 27 C judges. The trim's
  shared gate recovers over tens of microseconds after a code change: the
  search holds each code 40 us, and its readings then move under 2.1 uV
  when each code is held twice as long (every run of the trim bench).
- Codes beyond the samples' range (13 steps) were exercised only in the
  search: every code from -31 to +31 is read at every corner and sample,
  and the droop at the extreme codes only at fs_hot, nominal (Trimmed
  mode).
