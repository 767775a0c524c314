OLOSH sample-and-hold
=====================

OLOSH holds a reference voltage on a 10 pF MIM capacitor while the bandgap
of a SKY130 power-management chip sleeps, and refreshes it at an interval set
by pins. Its hold switch Mp is a pfet_01v8_lvt whose source side and n-well
are tied to the output buffer during hold, with its gate at VDD, so Mp's
channel and drain junction see only the buffer's offset. At 125 C the held
output droops by at most 0.321 mV over 10 ms at every corner with mismatch
(0.336 mV with the extraction's MIM over-count taken out), where a plain transmission gate of minimum lvt devices on the same capacitor
loses 15 to 289 mV.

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
signoff/olosh.toml``, which ends in SIGNOFF PASS. In CI (``.ci/run`` on a
fresh clone, 8 cores) its rows took 188 s and its planted faults 145 s, and
the whole of CI, every configuration with the core's drc, lvs and LEF, 393 s.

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
     - 0.321 mV
     - fs_hot, 1.62 V, sample 5
     - extracted
   * - Held output minus input, 0.9 and 1.2 V
     - within ±12 mV
     - 2.40 mV
     - fs_hot, 1.2 V, sample 2
     - extracted
   * - Settling 50 us after a 0.3 V step, rising and falling
     - at most 0.5 mV
     - 2.9e-6 mV
     - tt
     - extracted
   * - Buffer phase margin, 10 pF load, 0.9 to 1.2 V
     - at least 50 deg
     - 64.5 deg
     - fs_hot, 0.9 V
     - extracted
   * - Bias start-up from a 100 us supply ramp
     - at most 200 us
     - 100.2 us
     - ss_cold
     - extracted (bias)
   * - Supply current over a refresh, 1.8 V, 27 C
     - at most 10 uA
     - 7.16 uA
     - tt
     - extracted
   * - Whole circuit with its sequencer, output minus input
     - within ±12 mV
     - 0.94 mV
     - fs_hot
     - extracted and RTL
   * - Model droop against transistors (error over max(25 %, 50 uV))
     - at most 1
     - 0.012
     - fs_hot, 1.98 V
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

The drawn core is 149.2 by 143.0 um (21,325 um²). Its six pins lie on its
boundary, each a labelled strip of metal that reaches the edge; x is the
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

``make lef`` writes the abstract, build/lef/olosh_core.lef, with Magic from
the core's GDS: SIZE 149.185 BY 142.960 with ORIGIN 3.455 3.455 (the p-tap
ring and its implant lie below and left of the layout's origin), six pins,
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

At 125 C the hold should not exceed interval 11 (328 ms). The refresh
records at fs_hot, 1.62 V, with the droop row's ten mismatch samples meet
±12 mV at interval 11 (worst +10.15 mV, sample 2), and miss it at interval
12 (up to 17.9 mV) and at interval 15 (up to 129.6 mV) (model, fitted on the
extracted core, Refresh records). With nominal devices every corner meets it
at interval 15. The sequencer does not limit the interval by itself.

The margin at interval 11 is thin. On samples 5 and 7 the model's 10 ms
droop is 24 % below the transistors' (Channel model below). Scaling those
two samples' drift by that ratio, by hand, takes sample 5 from -8.99 to
about -11.5 mV at interval 11, still within ±12 mV; no transistor run of a
328 ms hold was made.

Characteristics by corner
-------------------------

Each row's worst value at each corner, over its samples, supplies and input
levels, from ``signoff run signoff/olosh.toml`` on the flat extraction of
the whole drawn core. Model rows are the model against the extracted core,
and the logic and flow rows have no corner. ``plain_gate_droop`` is the
comparison gate below, printed only.

.. include:: datasheet_table.rst

The same run at commit fc7481f, before the input gate, the bias and the
core were drawn, gave the table below. It simulated the hold switch, hold
capacitor and buffer from their extracted layouts and the input gate, the
bias and the wiring between cells as schematics with estimated wire loads.

.. include:: datasheet_table_before.rst

Every locked and project row is met at every corner in both. Droop's worst
sample at fs_hot, 1.62 V rose from 0.231 mV (sample 2) to 0.321 mV (sample
5). The nominal droop there moved from 0.01867 to 0.01877 mV (model bench,
transistor run), so the drawn cells and wiring changed it by 0.5 %. The
rise comes from the mismatch draws: the kit draws each device's mismatch in
netlist order, and the flat extraction holds more devices in another order,
so the ten samples are ten other draws. Sample 2 now gives 0.212 mV. With the
extracted wiring in place of the estimates, the start-up rows fell by up to
3 %, mp_lead rose by 13 to 16 %, and the lead current rose from 3.50 to
3.93 nA at ff_hot.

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
     - 0.0399 mV
     - 0.0415 mV
   * - ss_cold
     - 11.78 pF
     - 11.36 pF
     - 0.0302 mV
     - 0.0313 mV
   * - ff_hot
     - 9.31 pF
     - 8.90 pF
     - 0.132 mV
     - 0.138 mV
   * - fs_hot
     - 9.31 pF
     - 8.90 pF
     - 0.321 mV
     - 0.336 mV

The capacitances are row ``capacitance`` of ``signoff run
signoff/olosh_hold_cap.toml``; ff_hot and fs_hot take the kit's cap-low
model. Without the over-count the capacitor keeps 8.90 pF against its own
row's 8.8 pF, and the worst droop, 0.336 mV, keeps the stretch row's
0.5 mV. The excess measured earlier on the bare array, 457 fF (notes, Extracted
MIM capacitance reads high), is 44 fF above this area term; the same rules'
fringe terms, which the area term leaves out, were not computed.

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
     - -1.62 mV, ss_cold, vin 0.9 V (up to +1.41 mV)
   * - signoff/olosh_input_gate.toml
     - leakage from MID at 1.2 V into IN at 0 V, gate open, 125 C, 1.62
       and 1.98 V
     - at most 10 nA
     - 4.24 nA, fs_hot, 1.62 V
   * - signoff/olosh_bias.toml
     - bias released from zero current
     - at most 200 us
     - 3.72 us, ss_cold
   * - signoff/olosh_core.toml
     - held output minus input, vin 0.9 and 1.2 V, nominal devices
     - within ±12 mV
     - 0.93 mV, fs_hot, vin 1.2 V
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

The analog supply current is 7.16 uA at tt, mean over a sample and 200 us of
hold (extracted core). At the crossings of the ranges it reaches 10.52 uA at ss,
1.62 V, 125 C with res low, which the specification's typical-only row does
not judge (notes, Crossings).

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
     - 100 x 59.3 um (5,925 um²)
     - drawn
   * - olosh_input_gate
     - 10.3 x 5.1 um (52.4 um²)
     - drawn
   * - olosh_bias
     - 36.0 x 78.0 um (2,809 um²)
     - drawn
   * - olosh_core, the five cells wired, with its p-tap ring
     - 149.2 x 143.0 um (21,325 um²)
     - drawn
   * - olosh_sequencer
     - 308 cells, 3,117 um² of cells, 88.3 x 88.3 um die at 40 %
     - flow

The sequencer draws 0.488 uW at tt_025C_1v80 in the flow's power report,
with every input toggling 0.1 times a clock cycle. That is an estimate, not
a simulation.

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
     - 0.0026 / 0.0027 mV
     - 0.040 / 0.032 mV
     - 69.5 / 67.4 mV
   * - ss
     - 1.62 / 1.98 V
     - 0.0017 / 0.0019 mV
     - 0.030 / 0.029 mV
     - 15.3 / 14.9 mV
   * - ff
     - 1.62 / 1.98 V
     - 0.0091 / 0.0042 mV
     - 0.132 / 0.035 mV
     - 289 / 279 mV
   * - fs
     - 1.62 / 1.98 V
     - 0.019 / 0.0057 mV
     - 0.321 / 0.035 mV
     - 111 / 16.3 mV

OLOSH's nominal column is the model bench's transistor run, its worst
column row ``droop``, both on the extracted core. The plain gate loses its level through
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
droop deck. Figures at 125 C, nominal devices, from the model rows of
``signoff run signoff/olosh.toml`` on the extracted core:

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
     - 0.131
     - 0.0026
     - 0.533
     - 1.69
     - 2.42 / 2.65
     - 0.005
   * - tt, 1.98 V
     - 16.7
     - 10.51
     - 0.154
     - 0.001
     - 0.530
     - 1.53
     - 2.43 / 2.70
     - 0.005
   * - ss, 1.62 V
     - 17.0
     - 11.78
     - 0.106
     - 0.00072
     - 0.401
     - 2.24
     - 1.52 / 1.68
     - 0.003
   * - ss, 1.98 V
     - 16.7
     - 11.78
     - 0.122
     - 0.00052
     - 0.401
     - 1.96
     - 1.72 / 1.91
     - 0.004
   * - ff, 1.62 V
     - 53.0
     - 9.31
     - 0.175
     - 0.020
     - 0.690
     - 1.31
     - 8.81 / 9.07
     - 0.005
   * - ff, 1.98 V
     - 16.7
     - 9.31
     - 0.212
     - 0.0023
     - 0.685
     - 1.22
     - 3.77 / 4.21
     - 0.009
   * - fs, 1.62 V
     - 123.2
     - 9.31
     - 0.219
     - 0.077
     - 0.732
     - 1.42
     - 18.78 / 18.77
     - 0.0002
   * - fs, 1.98 V
     - 16.8
     - 9.31
     - 0.284
     - 0.00044
     - 0.734
     - 1.27
     - 5.11 / 5.72
     - 0.012

Nominal droops are a few microvolts, so the row's 50 uV floor makes its
agreement easy. The model is within 11 % of the transistors at every corner
all the same. With the ten mismatch samples at fs_hot, 1.62 V (``signoff
sim signoff/olosh.toml model --corner fs_hot --at vdd=1.62 --samples 10``,
run by ``make records``) the agreement is 0.01 to 0.95: the model is 11 %
high on sample 2 (0.236 against 0.212 mV) and 24 % low on samples 5
(-0.245 against -0.321 mV) and 7 (0.157 against 0.205 mV). The model row
judges nominal devices only, so it does not show this, and its cause is not
found (notes, Open points). The model's held error at
vin 1.2 V is 0.51 to 1.02 mV. Fault pair_width_model, one pair device at
about a sixth of its width, moves it to -102 to -131 mV, which the project
row catches.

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

   Bias branch current over the 100 us supply ramp (extracted bias).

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
   dummies, Cc as four MIM units.

.. figure:: layout_olosh_input_gate.png

   olosh_input_gate: the pass PMOS in its own n-well on MID, tapped to MID,
   over the pass NMOS at the left edge, where its well meets the hold
   switch's; the two drivers and the two-stage delay chain in a well on VDD.

.. figure:: layout_olosh_bias.png

   olosh_bias: the NMOS array common-centroid, xn1 at its centre with the
   sense copy beside it, dummy rows and row-end dummies; six res_high_po
   units side by side, the outer two dummies; the PMOS mirror interdigitated
   in a column at the left; the start-up chain apart under the VDD rail.

.. figure:: layout_olosh_core.png

   olosh_core: the five cells placed as subcells and wired by painted
   boxes. HOLD is one metal4 run from the capacitor's bar to Mp's drain,
   over a metal3 VSS sheet with VSS metal4 on both sides; a p-tap ring on
   VSS runs round the core.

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
- Noise is not characterised.
- Refresh records ran only with 125 C parameters. Longer intervals at lower
  temperatures were not recorded.
