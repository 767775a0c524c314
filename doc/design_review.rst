Design review
=============

The plan was reviewed against the OLOSH specification before the cells were
designed, and again after the first measurement of Mp changed it. R1 to R11
came from the first round, R12 to R14 from the second, and S1 and S2 from a
separate reading of the plan and the specification. The reviewers worked by
hand and ran nothing except the Mp runs behind R9 and R12. A third round,
R15 to R21, read the built circuit's netlists and waveforms, probed Mp with
the kit's models and reread the revised plan.

The last column names what the project runs for each finding. Figures are
from the whole ``signoff run signoff/olosh.toml`` on the flat extraction of
the drawn olosh_core (all five cells and the wiring between them, capacitance
only), at the four locked corners, unless another command is named. Findings
R1 to R21 were first answered on a core whose input gate and bias were
schematics with estimated wire loads; their figures below are from the drawn
core. A fourth round read the signed-off specification and found R22, and a
reading of the plan's later steps found R23 to R26. R25 is answered at a
fifth of the current, and R23, R24 and R26 with the trimmed mode. A fifth round ran the design at a fifth of the current (start-up with
mismatch, supply dips, steps and ramps, the latch forced set, the loop over
96 points of corner, temperature, supply and input) and found R27 and R28.
Where a test is not built yet, the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - ss_cold, 1.62 V, vin 1.2 V: a strongly inverted pfet_01v8 load leaves
       the nfet_01v8 pair at negative Vds. Also at ss, 125 C, 1.62 V.
     - serious
     - nfet_01v8 pair at W 10 L 4, pfet_01v8_lvt load at W 7 L 15 (105 um²)
       and second stage, in weak to moderate inversion.
     - Rows ``pair_vds`` (worst 0.31 V, ss_cold) and ``pair_vds_hot`` (worst
       0.42 V, ss, 125 C, 1.62 V), from hold_error. Met.
   * - R2
     - A bias stuck at zero current meets "NBIAS within 2 %" from t = 0.
     - serious
     - startup_us counts until the current stays within 2 % of its started
       value, which must lie within 30 % of the bench's nφT·lnK/R estimate.
       The current is the cell's own supply current, four branches, read
       through a 0 V source at its VDD pin (R27).
     - Row ``startup`` (worst 134.5 us, ss_cold, extracted). A supply ramp starts even a
       bias with a dead start-up, so row ``dead_start`` releases a second
       bias from zero current (worst 22.1 us, ss_cold, extracted). Fault ``startup_dead`` fails it
       at tt and ss_cold (see R16).
   * - R3
     - One 2 um drain finger leaks 0.67 pA at 10 mV against a 0.3 pA line,
       and ff_hot's MIM is 8.8 pF.
     - serious
     - Mp in two fingers with HOLD the shared inner drain, each term
       budgeted against the measured 8.81 pF. The junction, 16.3 pS once pd
       counts the gate edge, is part of the measured conductance.
     - Bench ``switch_leakage`` prints g_total_ns and the leakage at 1, 5
       and 10 mV. The model bench fits the same curve at each corner (G of
       17 to 123 pS at 125 C), row ``model_droop``.
   * - R4
     - ss_cold, 1.62 V, falling 1.2 to 0.9 V: the input and tie gates hardly
       conduct and HOLD settles in about 0.5 ms.
     - serious
     - lvt devices in both gates, each PMOS in a well on MID.
     - Row ``acquisition`` judges a rising and a falling step (worst
       2.9e-6 mV, tt; both settle in about 10 us). The system bench starts from
       HOLD at 0 V. Met.
   * - R5
     - The default abstol of 1 pA is half the leakage budget. A linear deck
       proves nothing about tolerances.
     - serious
     - The droop deck sets reltol 1e-5, vntol 1e-7, abstol 1e-15 and chgtol
       1e-17.
     - tests/test_droop_tolerance.py reruns droop at ff, 1.62 V, 125 C with
       reltol and abstol ten times tighter and asks for 10 uV (they agree
       within 2 nV on the extracted core). The model bench runs the same
       droop deck.
   * - R6
     - Reset leaves OUT near 0 V, and the first sample forward-biases Mp's
       drain into a well near 0 V.
     - moderate
     - Mp's well on MID. Benches start with .ic on HOLD.
     - Row ``function`` from a supply ramp with HOLD at 0 V (worst 0.94 mV,
       fs_hot). Met.
   * - R7
     - wake falling with smp lets a sleeping reference pull HOLD by about
       20 mV.
     - moderate
     - wake falls one cycle after smp.
     - The system bench's reference collapses through its 20 kOhm while wake
       is low, judged by row ``function``. Row ``logic_bench`` checks wake's
       tail in every refresh (0 failed of 67,883 checks).
   * - R8
     - Reset released into the sample, or interval dropped from 15 to 0 past
       count 16, breaks the phase order or runs the count to its wrap.
     - moderate
     - Superseded by R13 (release into a lead with smp and tie low) and S2
       (count ≥ accepted length).
     - Row ``logic_bench``: reset in every phase at two points, and pin
       changes in every phase. 0 failed.
   * - R9
     - Mp's off conductance at ff, 125 C, 1.62 V is uncertain between
       134 pS and 18 nS.
     - serious
     - Measured first, 6.32 nS at L 0.35 um, which led to R12.
     - Bench ``switch_leakage``, now on the cell (see R12).
   * - R10
     - ff, 125 C, 1.62 V, offset -10 mV with the planned conductances: 2.1 pA
       and 2.4 mV of droop.
     - serious
     - Systematic offset held near 1 mV, pair and load areas for a sigma
       near 1 mV.
     - hold_error prints offset_mv. The buffer's own row in
       signoff/olosh_buffer.toml gives 0.06 to 0.32 mV nominal and -1.62 to
       +1.41 mV over 10 samples, extracted. Row ``droop`` worst 0.321 mV
       (fs_hot). Met.
   * - R11
     - .tran 0.1u 10.2m takes at least 102,000 points, about 200 s a run.
     - moderate
     - tstep 20 us, with the hold edges placed by the sources' breakpoints.
     - One run, ``signoff sim signoff/olosh.toml droop --corner ff_hot --at
       vdd=1.62 --samples 0`` (125 C), on the core's flat extraction: its
       ngspice run took 1.4 s of wall time for 1,232 points. In CI the whole ``signoff run signoff/olosh.toml``, now with
       the model, logic and flow benches and four planted faults, took
       181 s for its rows and 142 s for its faults on 8 cores, and all of
       CI 374 s, on the whole extracted core at a fifth of the current.
   * - R12
     - Mp at L 0.35 um conducts 6.32 nS at ff, 1.62 V, 125 C, and the droop
       row would need an offset under 0.28 mV.
     - serious
     - Mp at L 1.0 um, two 0.42 um fingers, later L 2.0 um (R15). This
       departs from the specification's text, not from any row.
     - Row ``switch_leakage`` on the olosh_hold_switch cell, every corner at
       125 C, 1.62 and 1.98 V: worst 0.632 pA at 5 mV (fs, 1.62 V) against
       1.76 pA, extracted, here and in signoff/olosh_hold_switch.toml. Met.
   * - R13
     - Reset release with tie high forward-biases the input gate's PMOS into
       its well, about 3.5 uA for 30 us.
     - moderate
     - Reset holds smp, tie and wake low, so MID floats, and releases into a
       four-cycle lead with wake high, then the sample.
     - Row ``lead_current`` from the system bench (worst 3.93 nA, ff_hot,
       against 100 nA). Row ``logic_bench`` checks the release into a
       four-cycle lead with smp and tie low, after reset in every phase.
   * - R14
     - Mp's larger gate puts up to 0.78 mV of pedestal on HOLD, and an
       acquisition reading after the sample would count it.
     - moderate
     - Mp's driver is fast, and the input gate's drive goes through two slow
       inverters, so Mp turns off first. The acquisition bench keeps smp
       high through both readings.
     - Row ``mp_lead`` from gate_timing (worst 2.98 ns, ff_hot, at least
       1 ns), which also prints pedestal_mv (0.68 mV at ff_hot and 0.73 mV
       at fs_hot with Mp at L 2.0 um, ``signoff sim`` of gate_timing). Row
       ``hold_error`` carries the pedestal (worst 2.40 mV, fs_hot). Met.
   * - S1
     - The droop deck keeps 1.2 V on IN, so the input gate's leakage through
       the tie gate is never seen.
     - moderate
     - The droop deck takes its source to 0 V when tie rises and keeps it
       there for the 10 ms.
     - Row ``droop`` (worst 0.321 mV, fs, 1.62 V, sample 5). The drop is
       77 uV at fs_hot, 1.62 V, four times the estimate, and the model takes
       it from bench tie_drop (design notes, Channel model and the tie
       gate's drop). Row ``model_droop``, worst 0.012.
   * - S2
     - Pins read 15 at the start of a hold and set to 6 later delay the next
       refresh by up to 5.2 s. A change from 7 to 8 at the latching edge can
       be taken as 15.
     - serious
     - Two-flop synchroniser, acceptance after two equal samples, count ≥
       accepted length, and a shorter accepted value ends the hold after the
       full four-cycle lead.
     - Row ``logic_bench``: 15 to 6 at hold counts 100, 1016, 1019, 1022
       and 2000, each refreshed within 1,028 cycles, and 7 to 8 changes
       skewed across the latching edge, which the first stage catches as 15
       or 0 and the sequencer never takes. Hold lengths are exact for
       intervals 0 to 9, and 10 to 15 are checked only to last beyond 2,048
       cycles.
   * - R15
     - The kit's fs models give Mp nearly four times ff's off current, and
       the locked corners had no fs. Droop's worst of 10 samples at fs,
       125 C, 1.62 V was 0.95 mV with Mp at L 1.0 um, and the stretch row
       missed.
     - serious
     - A fourth locked corner fs_hot on every row. Mp at L 2.0 um, and the
       buffer's second stage at the load's current density so that its
       systematic offset nulls (design notes, Droop margin at the fs corner,
       three recorded attempts).
     - Every locked row at fs_hot. Row ``droop`` worst 0.321 mV at fs_hot,
       extracted, and the stretch row met at every corner.
   * - R16
     - A 100 us ramp starts even a bias whose start-up injector has its gate
       on VSS, so the locked startup row can't see a dead start-up.
     - moderate
     - Row ``dead_start`` releases a second bias from zero current on a
       steady supply.
     - Fault ``startup_dead``: the dead bias never settles at tt and
       ss_cold, so ``dead_start`` fails. At ff_hot and fs_hot leakage
       starts it in 41.6 and 34.0 us (extracted bias, ``signoff run
       signoff/olosh.toml``).
   * - R17
     - The schematics carried junction areas but no wiring capacitance.
     - moderate
     - Estimated loads at 0.085 fF/um of route on every net of the input
       gate and the bias and on the nets between cells, until every cell and
       the core were drawn. The loads are gone; the core's extraction
       replaces them (R22).
     - Every row on the extracted core (README, both columns).
   * - R18
     - At fs the droop row, not the held-error table, bounds the buffer's
       offset, near 4.2 mV at Mp's worst sample with L 1.0 um.
     - serious
     - Mp at L 2.0 um (122.5 pS at fs, 125 C, 1.62 V) and a buffer whose
       nominal offset is within 0.32 mV at every corner.
     - The buffer's row in signoff/olosh_buffer.toml, within ±4 mV over 10
       samples (worst -1.62 mV, extracted), and droop at fs_hot.
   * - R19
     - Cc as one 42 um MIM: the generator draws no side over 30 um, so the
       buffer would fail LVS.
     - serious
     - Cc as four 21 um units in the schematic and the layout, the loop
       bench rerun.
     - lvs in signoff/olosh_buffer.toml (30 devices and 6 ports match) and
       row ``phase_margin`` (worst 64.5 degrees, fs_hot, extracted).
   * - R20
     - A pair device at a tenth of its width can't be drawn, so the fault
       would end in a crash.
     - serious
     - Fault ``pair_width`` draws one side's four units at W 0.42 um in the
       schematic and the layout script alike.
     - Fault ``pair_width`` fails row ``hold_error`` (about -90 mV at tt).
       Its second entry, ``pair_width_model``, fails the model's held-error
       row (-131 to -102 mV).
   * - R21
     - A bench that only forbids smp and tie high together passes a
       sequencer with no gap between them.
     - moderate
     - The sequencer's bench checks that tie rises exactly one cycle after
       smp falls and smp rises exactly one cycle after tie falls.
     - Row ``logic_bench`` (0 failed) and fault ``no_gap`` (148 failed
       checks). The bench's own check that smp and tie are never high
       together passes the fault (0 failed of 66,508).
   * - R22
     - The stretch droop row was met only on the schematic, because the input
       gate and the bias were schematics with wire loads, and no switching
       net's coupling into HOLD had been seen.
     - moderate
     - The input gate and the bias are drawn, and olosh_core places the five
       cells' layouts and wires them, HOLD on one met4 run over a met3 VSS
       sheet with VSS met4 beside it. Every bench that instantiates the core
       simulates its flat extraction.
     - ``signoff run signoff/olosh_core.toml`` (drc, lvs, LEF, held error
       within ±12 mV, coupling to HOLD worst 0.0937 fF from gp, against
       0.1 fF), and every row of ``signoff run signoff/olosh.toml`` reported
       as met, not met on the schematic.
   * - R23
     - A trim code found at 27 C over-corrects at 125 C, because a ratio trim
       in a weak-inversion buffer steps by (dI/I) n phiT.
     - serious
     - The plan trims hot, at 125 C, with a step of 0.12 to 0.2 mV there, by
       steering unit currents between d1 and d2.
     - Bench ``trim`` (olosh/trim.py) searches at 125 C, the rows'
       temperature, at every corner; rows ``trim_droop`` (ten samples at
       each of the four corners, worst 0.0286 mV at fs_hot against
       0.05 mV), ``trim_step`` (0.151 to 0.164 mV nominal) and
       ``trim_monotonic`` (smallest step 0.128 mV nominal) in ``signoff run
       signoff/olosh.toml``. The bench also searches at 27 C: the step is
       1.23 to 1.28 times larger at 125 C, the 27 C codes are larger by that
       ratio (up to 16 against 13), and, scaled by the measured ratio, give
       at most 0.0414 mV of droop at 125 C. Off switches are nfets a volt
       below their sources; a first draft with pfet switches leaked 30 pA
       each at 125 C and moved code 0 by 0.46 mV (design notes, Offset
       trim).
   * - R24
     - A search that nulls OUT minus IN in hold cancels the pedestal too,
       leaving Vm at minus the pedestal across Mp.
     - moderate
     - The plan's search reads OUT minus IN late in the sample phase, with
       smp high.
     - Bench ``trim``: benches/trim_search.sp holds SMP high and reads OUT
       minus IN at the end of each 40 us code; the bench checks that the
       droop deck's own sample phase agrees at the chosen code (within
       0.47 uV over every run) and prints the held error at the code, 0.34
       to 0.78 mV, which keeps the pedestal.
   * - R25
     - At one fifth of the current the load nears weak inversion and the
       buffer's offset sigma rises from about 0.67 to 0.80 mV.
     - moderate
     - The rise is accepted: the load's gm/Id went from 8.4 to 13.7 /V and
       the offset sigma from 1.02 to 1.21 mV (40 schematic samples at tt).
       Keeping the load's inversion at the same area needs about W 1.6
       L 33, beyond the kit's pfet_01v8_lvt models (L up to 20.2 um).
     - Rows ``offset`` of signoff/olosh_buffer.toml (worst +1.54 mV,
       ff_hot, vin 0.9 V) and ``droop`` (worst 0.279 mV, fs_hot, 1.62 V),
       at a fifth of the current. With the trim drawn the buffer's 159
       devices give other draws: offset worst +3.60 mV (sample 7, near
       +3.5 mV at every corner), droop worst 0.216 mV, both in CI.
   * - R26
     - A 0.25 mV trim step can't hold interval 15 at 125 C.
     - minor
     - The plan promises interval 14 and makes 15 the stretch, with a step of
       0.12 to 0.2 mV.
     - ``make records``: bench ``model_trimmed`` fits the model at the hot
       code on the ten samples at fs_hot, 1.62 V (row model_droop_trimmed
       holds the model to the transistors there, worst 0.020); trimmed, interval 14 (2.62 s) holds ±12 mV at 125 C on all ten samples
       (worst -7.25 mV) and interval 15 misses on one (-15.2 mV, sample 3);
       untrimmed, interval 11 holds and 12 misses
       (Refresh records). Step 0.152 to 0.160 mV at fs_hot.
   * - R27
     - At a fifth of the current, ``signoff sim signoff/olosh_bias.toml
       startup --samples 10``: the started bias read through one W 1 L 4
       unit mirror of NBIAS lies up to 1.33 times the estimate at tt,
       ss_cold and ff_hot, and 1.47 times at ff, 1.98 V, -40 C, so no
       startup figure is printed. The unit mirrors, now in weak inversion,
       spread about 10 % a sample.
     - moderate
     - The bench reads the cell's own supply current (four branches through
       the PMOS mirror) instead of one unit copy: 0.93 to 1.14 of the
       estimate over the four corners with ten samples, 1.01 to 1.18 at ff,
       1.98 V, -40 C. The buffer's tail and sinks keep the unit's spread,
       which no row misses.
     - Row ``startup`` and ``dead_start``; the ten-sample runs were made once
       with ``signoff sim``, not in CI.
   * - R28
     - A dead core with the start-up latch forced set (``.ic`` q at VDD, st at
       0) on a steady supply restarts only by leakage: 2.6 to 3.2 ms at tt
       and ss at -40 and 27 C, and not within 2 ms at some cold points
       (schematic).
     - minor
     - None. Started from a nodeset at that state, the solver finds no such
       DC solution at any corner from -40 to 125 C, so the state is not
       stable, and no supply dip, step or ramp tried (dips to 0 to 1.3 V,
       ramps of 1 us to 10 ms) left the latch set with the core dead.
     - Brown-out, step and ramp runs on the schematic, outside CI (notes, One
       fifth of the current).
   * - R29
     - A part near 3 sigma of buffer offset droops over 0.5 mV and leaves
       ±12 mV before interval 11 ends.
     - minor
     - The datasheet states these figures for the ten samples only.
     - Flat extraction at fs_hot, outside CI.
