OLOSH sample-and-hold
=====================

OLOSH holds a reference voltage on a 10 pF MIM capacitor while the bandgap
of a SKY130 power-management chip sleeps, and refreshes it at an interval set
by pins. Its hold switch Mp is a pfet_01v8_lvt whose source side and n-well
are tied to the output buffer during hold, with its gate at VDD, so Mp's
channel and drain junction see only the buffer's offset. At 125 C the held
output droops by at most 0.231 mV over 10 ms at every corner with mismatch,
where a plain transmission gate of minimum lvt devices on the same capacitor
loses 15 to 289 mV.

.. code-block:: text

    IN ─[input gate]─ MID ─[Mp, well on MID, gate at VDD in hold]─ HOLD ─┬─ INP [buffer] OUT ─┬─ OUT
                       └────────────[tie gate, closed in hold]───────────│────────────────────┘
                                                            [10 pF MIM]─┘       [bias] → NBIAS
    clk, rst_n, interval[3:0] → [sequencer] → wake, smp, tie

Every figure below names the run that made it and its source:

- *extracted*: the hold switch, hold capacitor and buffer from their
  extracted layouts (capacitance only), the input gate and bias from their
  schematics with estimated wire loads, the kit's combined models;
- *model*: the real-number channel model in Icarus, with its parameters
  fitted from the block runs at the same corner;
- *RTL* or *flow*: the sequencer in Icarus, or through the stock OpenROAD
  flow.

Unless another command is named, a figure is from ``signoff run
signoff/olosh.toml``, which ends in SIGNOFF PASS. In CI (``.ci/run`` on a
fresh clone, 8 cores) its rows took 390 s and its planted faults 212 s, and
the whole of CI 657 s.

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
     - 0.231 mV
     - fs_hot, 1.62 V, sample 2
     - extracted
   * - Held output minus input, 0.9 and 1.2 V
     - within ±12 mV
     - 2.29 mV
     - ff_hot, 1.2 V, sample 2
     - extracted
   * - Settling 50 us after a 0.3 V step, rising and falling
     - at most 0.5 mV
     - 2.7e-6 mV
     - tt
     - extracted
   * - Buffer phase margin, 10 pF load, 0.9 to 1.2 V
     - at least 50 deg
     - 64.5 deg
     - fs_hot, 0.9 V
     - extracted
   * - Bias start-up from a 100 us supply ramp
     - at most 200 us
     - 103.5 us
     - ss_cold
     - schematic (bias)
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
     - 0.011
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
±12 mV at interval 11 (worst 9.37 mV), and miss it at interval 12 (16.4 mV)
and at interval 15 (up to 115 mV) (model, Refresh records). With nominal
devices every corner meets it at interval 15. The sequencer does not limit
the interval by itself.

Characteristics by corner
-------------------------

Each row's worst value at each corner, over its samples, supplies and input
levels. Rows from olosh_core's benches are extracted, model rows are the
model against the extracted core, and the logic and flow rows have no
corner. ``plain_gate_droop`` is the comparison gate below, printed only.

.. include:: datasheet_table.rst

The drawn cells also pass their own configurations (drc, lvs and one row,
extracted): the hold switch leaks 0.632 pA at 5 mV of offset (fs_hot,
1.62 V, at most 1.76 pA, ``signoff run signoff/olosh_hold_switch.toml``),
the hold capacitor measures 9.31 pF at cap low (at least 8.8 pF,
``signoff run signoff/olosh_hold_cap.toml``), and the buffer's offset is
-1.62 to +1.41 mV over 10 samples (within ±4 mV, ``signoff run
signoff/olosh_buffer.toml``).

Supply and area
---------------

The analog supply current is 7.16 uA at tt, mean over a sample and 200 us of
hold (extracted). At the crossings of the ranges it reaches 10.54 uA at ss,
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
   * - olosh_sequencer
     - 308 cells, 3,117 um² of cells, 88.3 x 88.3 um die at 40 %
     - flow
   * - olosh_input_gate, olosh_bias
     - not drawn
     -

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
     - 0.033 / 0.028 mV
     - 69.5 / 67.4 mV
   * - ss
     - 1.62 / 1.98 V
     - 0.0017 / 0.0019 mV
     - 0.026 / 0.025 mV
     - 15.3 / 14.9 mV
   * - ff
     - 1.62 / 1.98 V
     - 0.0091 / 0.0042 mV
     - 0.101 / 0.032 mV
     - 289 / 279 mV
   * - fs
     - 1.62 / 1.98 V
     - 0.019 / 0.0057 mV
     - 0.231 / 0.032 mV
     - 111 / 16.3 mV

OLOSH's nominal column is the model bench's transistor run, its worst
column row ``droop``, both extracted. The plain gate loses its level through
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
droop deck. Figures at 125 C, nominal devices:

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
     - 0.529
     - 1.69
     - 2.42 / 2.63
     - 0.004
   * - tt, 1.98 V
     - 16.7
     - 10.51
     - 0.153
     - 0.0010
     - 0.528
     - 1.52
     - 2.42 / 2.68
     - 0.005
   * - ss, 1.62 V
     - 17.0
     - 11.78
     - 0.106
     - 0.0007
     - 0.398
     - 2.24
     - 1.52 / 1.68
     - 0.003
   * - ss, 1.98 V
     - 16.7
     - 11.78
     - 0.121
     - 0.0005
     - 0.399
     - 1.96
     - 1.71 / 1.91
     - 0.004
   * - ff, 1.62 V
     - 53.0
     - 9.31
     - 0.175
     - 0.020
     - 0.686
     - 1.31
     - 8.81 / 9.05
     - 0.005
   * - ff, 1.98 V
     - 16.7
     - 9.31
     - 0.212
     - 0.0023
     - 0.683
     - 1.22
     - 3.77 / 4.18
     - 0.008
   * - fs, 1.62 V
     - 123.2
     - 9.31
     - 0.219
     - 0.077
     - 0.727
     - 1.42
     - 18.78 / 18.67
     - 0.002
   * - fs, 1.98 V
     - 16.8
     - 9.31
     - 0.284
     - 0.0004
     - 0.729
     - 1.27
     - 5.11 / 5.65
     - 0.011

Nominal droops are a few microvolts, so the row's 50 uV floor makes its
agreement easy. The model is within 11 % of the transistors at every corner
all the same. With mismatch at fs_hot, 1.62 V (``--samples 2``) it gives
-0.135 and 0.215 mV against -0.150 and 0.231 mV, agreement 0.30 and 0.27
(notes, Channel model and the tie gate's drop). The model's held error at
vin 1.2 V is 0.50 to 1.01 mV. Fault pair_width_model, one pair device at
about a sixth of its width, moves it to -102 to -131 mV, which the project
row catches.

Curves
------

Each plot is made by doc/plots.py (``make plots``) from ``signoff sim
signoff/olosh.toml BENCH --samples 0`` runs, nominal devices, with the
netlist named on the plot.

.. figure:: plot_droop.png

   Change of OUT over 10 ms of hold at 125 C, 1.62 V, 1.2 V held, at each
   corner, beside the plain gate's hold node (extracted).

.. figure:: plot_leakage.png

   HOLD leakage of the hold switch cell against the buffer's offset, 125 C,
   1.62 V (extracted).

.. figure:: plot_acquisition.png

   Rising and falling 0.3 V steps while sampling, and OUT against its final
   value; the grey band is ±0.5 mV (extracted).

.. figure:: plot_loop.png

   Loop gain and phase of the buffer as a follower with 10 pF, vin 1.05 V
   (extracted).

.. figure:: plot_startup.png

   Bias branch current over the 100 us supply ramp (schematic).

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

Limitations
-----------

- Mp is drawn at L 2.0 um, not the specification's 0.35 um, because at
  0.35 um its leakage would need an offset no untrimmed buffer reaches. It
  still passes 0.9 V at ss, -40 C, 1.62 V well inside the sample (notes,
  Hold switch length).
- Magic's extraction counts about 457 fF more on HOLD than the silicon has,
  so extracted droop reads about 5 % low (notes, Extracted MIM capacitance
  reads high).
- The input gate and the bias are not drawn, and the core is not assembled
  into one layout. The sequencer's GDS from the flow was not checked by
  Magic or KLayout DRC.
- Noise is not characterised.
- Refresh records ran only with 125 C parameters. Longer intervals at lower
  temperatures were not recorded.
