Design review
=============

The plan was reviewed against the OLOSH specification before the cells were
designed, and again after the first measurement of Mp changed it. R1 to R11
came from the first round, R12 to R14 from the second, and S1 and S2 from a
separate reading of the plan and the specification. The reviewers worked by
hand and ran nothing except the Mp runs behind R9 and R12.

The last column names what the project runs for each finding. Figures are
from the schematic, the whole ``signoff run signoff/olosh.toml`` unless
another command is named. Where a test is not built yet, the item stands in
``signoff/pending``.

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
     - Rows ``pair_vds`` (worst 0.29 V, ss_cold) and ``pair_vds_hot`` (worst
       0.40 V, ss, 125 C, 1.62 V), from hold_error. Met.
   * - R2
     - A bias stuck at zero current meets "NBIAS within 2 %" from t = 0.
     - serious
     - startup_us counts until the branch current stays within 2 % of its
       started value, which must lie within 30 % of nφT·lnK/R (it lies at
       1.18 to 1.21 times). The current is read through a 0 V source in a
       unit mirror of NBIAS, twice the core branch, because the cell has no
       0 V source of its own.
     - Row ``startup`` (worst 104 us, ss_cold). A supply ramp starts even a
       bias with a dead start-up, so row ``dead_start`` releases a second
       bias from zero current (worst 3.6 us). Fault ``startup_dead`` is not
       built, and a trial of it escapes both rows at ff_hot. Pending.
   * - R3
     - One 2 um drain finger leaks 0.67 pA at 10 mV against a 0.3 pA line,
       and ff_hot's MIM is 8.8 pF.
     - serious
     - Mp in two fingers with HOLD the shared inner drain, each term
       budgeted against the measured 8.81 pF. The junction, 16.3 pS once pd
       counts the gate edge, is part of the measured conductance.
     - Bench ``switch_leakage`` prints g_total_ns and the leakage at 1, 5
       and 10 mV. The model's fit of the same curve is pending under
       ``model_droop``.
   * - R4
     - ss_cold, 1.62 V, falling 1.2 to 0.9 V: the input and tie gates hardly
       conduct and HOLD settles in about 0.5 ms.
     - serious
     - lvt devices in both gates, each PMOS in a well on MID.
     - Row ``acquisition`` judges a rising and a falling step (worst
       7.4e-7 mV, both settle in about 10 us). The system bench starts from
       HOLD at 0 V. Met.
   * - R5
     - The default abstol of 1 pA is half the leakage budget. A linear deck
       proves nothing about tolerances.
     - serious
     - The droop deck sets reltol 1e-5, vntol 1e-7, abstol 1e-15 and chgtol
       1e-17.
     - tests/test_droop_tolerance.py reruns droop at ff, 1.62 V, 125 C with
       reltol and abstol ten times tighter and asks for 10 uV (they agree
       within 6 nV). The model deck is pending.
   * - R6
     - Reset leaves OUT near 0 V, and the first sample forward-biases Mp's
       drain into a well near 0 V.
     - moderate
     - Mp's well on MID. Benches start with .ic on HOLD.
     - Row ``function`` from a supply ramp with HOLD at 0 V (worst 1.14 mV,
       ff_hot). Met.
   * - R7
     - wake falling with smp lets a sleeping reference pull HOLD by about
       20 mV.
     - moderate
     - wake falls one cycle after smp.
     - The system bench's reference collapses through its 20 kOhm while wake
       is low, judged by row ``function``. Row ``logic_bench`` is pending.
   * - R8
     - Reset released into the sample, or interval dropped from 15 to 0 past
       count 16, breaks the phase order or runs the count to its wrap.
     - moderate
     - Superseded by R13 (release into a lead with smp and tie low) and S2
       (count ≥ accepted length).
     - Row ``logic_bench``, pending.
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
     - hold_error prints offset_mv: 0.39 mV at tt and 0.76 mV at ff_hot,
       3.4 mV at the worst of 10 samples, against a worst-sample bound of
       17.5 mV. Row ``droop`` worst 0.29 mV. Met.
   * - R11
     - .tran 0.1u 10.2m takes at least 102,000 points, about 200 s a run.
     - moderate
     - tstep 20 us, with the hold edges placed by the sources' breakpoints.
     - One run, ``signoff sim signoff/olosh.toml droop --corner ff_hot --at
       vdd=1.62 --samples 0`` (125 C), took 1.5 s of wall time for 1,214
       points. The whole ``signoff run`` took 29 s on 8 cores.
   * - R12
     - Mp at L 0.35 um conducts 6.32 nS at ff, 1.62 V, 125 C, and the droop
       row would need an offset under 0.28 mV.
     - serious
     - Mp at L 1.0 um, two 0.42 um fingers. This departs from the
       specification's text, not from any row.
     - Row ``switch_leakage`` on the olosh_hold_switch cell, every corner at
       125 C, 1.62 and 1.98 V: worst 0.438 pA at 5 mV (ff, 1.62 V) against
       1.76 pA. Met.
   * - R13
     - Reset release with tie high forward-biases the input gate's PMOS into
       its well, about 3.5 uA for 30 us.
     - moderate
     - Reset holds smp, tie and wake low, so MID floats, and releases into a
       four-cycle lead with wake high, then the sample.
     - Row ``lead_current`` from the system bench (worst 1.36 nA, ff_hot,
       against 100 nA). The sequencer bench is pending under
       ``logic_bench``.
   * - R14
     - Mp's larger gate puts up to 0.78 mV of pedestal on HOLD, and an
       acquisition reading after the sample would count it.
     - moderate
     - Mp's driver is fast, and the input gate's drive goes through two slow
       inverters, so Mp turns off first. The acquisition bench keeps smp
       high through both readings.
     - Row ``mp_lead`` from gate_timing (worst 2.5 ns, ff_hot, at least
       1 ns), which also prints pedestal_mv (0.23, 0.13 and 0.38 mV at tt,
       ss_cold and ff_hot). Row ``hold_error`` carries the pedestal. Met.
   * - S1
     - The droop deck keeps 1.2 V on IN, so the input gate's leakage through
       the tie gate is never seen.
     - moderate
     - The droop deck takes its source to 0 V when tie rises and keeps it
       there for the 10 ms.
     - Row ``droop`` (worst 0.29 mV, ff, 1.62 V, sample 8). The model deck
       is pending under ``model_droop``.
   * - S2
     - Pins read 15 at the start of a hold and set to 6 later delay the next
       refresh by up to 5.2 s. A change from 7 to 8 at the latching edge can
       be taken as 15.
     - serious
     - Two-flop synchroniser, acceptance after two equal samples, count ≥
       accepted length, and a shorter accepted value ends the hold after the
       full four-cycle lead.
     - Built in rtl/olosh_sequencer.sv. It has run only in the system bench,
       at interval 0, and in one Icarus run that was not kept. Row
       ``logic_bench`` is pending.
