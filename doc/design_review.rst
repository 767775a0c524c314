Design review
=============

The plan was reviewed against the OLOSH specification before any cell was
designed. The first review (R1 to R11) worked the plan by hand. The second
(S1, S2) read the plan and the specification again. Nothing in either was
simulated by the reviewers. The last column says what the project runs for
each finding. Only R9 and the measurements quoted for S1 have been run so far.
Every other test named there is not built yet and is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - ss_cold, 1.62 V, vin 1.2 V: a strongly inverted pfet_01v8 load leaves
       the nfet_01v8 pair at negative Vds. Also at ss, 125 C, 1.62 V.
     - serious
     - nfet_01v8 pair, long pfet_01v8_lvt load and second stage in weak to
       moderate inversion, at least 100 um² per load device.
     - Row ``pair_vds`` (hold_error.pair_vds_v at least 0.1 V). Not built.
   * - R2
     - A bias stuck at zero current meets "NBIAS within 2 %" from t = 0.
     - serious
     - startup_us counts until the core branch current stays within 2 % of
       its started value, which must lie within 30 % of nφT·lnK/R.
     - Row ``startup`` and fault ``startup_dead``. Not built.
   * - R3
     - One 2 um drain finger leaks 0.67 pA at 10 mV against a 0.3 pA line,
       and ff_hot's MIM is 8.84 pF.
     - serious
     - Mp in two fingers with HOLD the shared inner drain. Each term is
       budgeted against 8.84 pF. The kit's model gives the drain junction
       5 fS, so the channel dominates (see R9).
     - Bench ``switch_leakage`` prints g_junction_ns. Run.
   * - R4
     - ss_cold, 1.62 V, falling 1.2 to 0.9 V: the input and tie gates hardly
       conduct and HOLD settles in about 0.5 ms.
     - serious
     - lvt devices in both gates, each PMOS in a well on MID.
     - Row ``acquisition`` with a rising and a falling step. Not built.
   * - R5
     - The default abstol of 1 pA is half the leakage budget. A linear deck
       proves nothing about tolerances.
     - serious
     - Droop and model decks set reltol 1e-5, vntol 1e-7, abstol 1e-15,
       chgtol 1e-17 or tighter.
     - Project test rerunning the droop deck ten times tighter, within 10 uV.
       Not built. ``switch_leakage`` already runs at reltol 1e-6 and abstol
       1e-16.
   * - R6
     - Reset leaves OUT near 0 V, and the first sample forward-biases Mp's
       drain into a well near 0 V.
     - moderate
     - Mp's well on MID. Benches start with .ic on HOLD.
     - Row ``function`` from a supply ramp with HOLD at 0 V. Not built.
   * - R7
     - wake falling with smp lets a sleeping reference pull HOLD by about
       20 mV.
     - moderate
     - wake falls one cycle after smp.
     - Rows ``logic_bench`` and ``function``. Not built.
   * - R8
     - Reset released into the sample, or interval dropped from 15 to 0 past
       count 16, breaks the phase order or runs the count to its wrap.
     - moderate
     - Release into the last four hold cycles. interval latched at the start
       of each hold, hold ended on count ≥ length.
     - Row ``logic_bench``. Not built. S2 changes the fix.
   * - R9
     - Mp's off conductance at ff, 125 C, 1.62 V is uncertain between
       134 pS and 18 nS.
     - serious
     - Measured first: 6.32 nS for two 0.42 um fingers at L 0.35 um, 3.3 to
       12.7 nS over 10 mismatch samples. The offset bound is 0.28 mV (0.14 mV
       at the worst sample), which no untrimmed buffer reaches. The
       architecture must change (longer Mp, or an offset-cancelled buffer)
       and be reviewed again before the cells are built.
     - Bench and row ``switch_leakage``, schematic, every corner at 125 C and
       1.62 and 1.98 V. Run, missed, pending.
   * - R10
     - ff, 125 C, 1.62 V, offset -10 mV with the planned conductances: 2.1 pA
       and 2.4 mV of droop.
     - serious
     - Buffer offset held to 1 mV systematic and 1 mV sigma. Superseded by
       R9, whose measured conductance needs ten times less.
     - hold_error prints offset_mv. Not built.
   * - R11
     - .tran 0.1u 10.2m takes at least 102,000 points, about 200 s a run.
     - moderate
     - tstep of 20 us or more, with breakpoints at the hold edge.
     - One ff_hot droop run to be timed. Not run, because no droop deck
       exists.
   * - S1
     - In use IN collapses in hold. The input gate's leakage then flows from
       OUT through the tie gate and adds its drop to the offset. The droop
       deck keeps 1.2 V on IN, so the row can't see it.
     - moderate
     - The droop and model decks must take the source to 0 V when tie rises
       and keep it there for the 10 ms. The drop belongs in the offset
       budget.
     - Measured for minimum lvt devices at ff, 125 C, 1.62 V (separate runs,
       not kept): 1.25 nA through 16 kOhm, about 20 uV. The deck rule is in
       ``signoff/pending`` under ``droop`` and ``model_droop``.
   * - S2
     - The pins read 15 when a hold starts and are set to 6 a few ms later.
       The latched 15 delays the next refresh by up to 5.2 s. An unsynchronised
       change from 7 to 8 at the latching edge can be taken as 15.
     - serious
     - interval passes a two-stage synchroniser and is accepted after two
       equal samples. A shorter accepted value ends the present hold after
       the full four-cycle wake lead.
     - Row ``logic_bench`` must change 15 to 6 mid-hold. Not built, and the
       rule is listed under ``olosh_sequencer`` and ``logic_bench``.
