.. Typed out by doc/values_table.py from the values.csv of signoff run signoff/olosh.toml at
.. commit fc7481f, before the input gate, the bias and the core were drawn, and
.. kept as it was then.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
   * - droop
     - at most 2.0 mV
     - 0.03309
     - 0.02552
     - 0.1013
     - 0.2311
   * - droop_stretch
     - at most 0.5 mV, stretch
     - 0.03309
     - 0.02552
     - 0.1013
     - 0.2311
   * - hold_error
     - within ±12 mV
     - 1.975
     - 1.871
     - 2.285
     - 2.285
   * - acquisition
     - at most 0.5 mV
     - 2.694e-06
     - 1.065e-06
     - 2.543e-06
     - 2e-07
   * - phase_margin
     - at least 50 deg
     - 73.58
     - 81.92
     - 66.89
     - 64.49
   * - startup
     - at most 200 us
     - 85.51
     - 103.5
     - 85.06
     - 82.41
   * - supply_current
     - at most 10 uA
     - 7.16
     -
     -
     -
   * - function_typical
     - within ±12 mV
     - 0.5062
     -
     -
     -
   * - function
     - within ±12 mV
     - 0.5062
     - 0.2844
     - 0.8875
     - 0.9449
   * - model_droop
     - at most 1.0
     - 0.005302
     - 0.004018
     - 0.008183
     - 0.01089
   * - logic_bench
     - at most 0
     - 0
     -
     -
     -
   * - logic_reset
     - at most 0
     - 0
     -
     -
     -
   * - flow_route
     - at most 0
     - 0
     -
     -
     -
   * - flow_slack_slow
     - at least 0 ns
     - 0.9313
     -
     -
     -
   * - flow_slack_fast
     - at least 0 ns
     - 0.2479
     -
     -
     -
   * - switch_leakage
     - at most 1.76 pA
     - 0.1033
     - 0.08936
     - 0.2677
     - 0.6319
   * - pair_vds
     - at least 0.1 V
     - 0.5841
     - 0.3101
     - 0.8654
     - 0.5921
   * - pair_vds_hot
     - at least 0.1 V
     - 0.4667
     - 0.4168
     - 0.5098
     - 0.5921
   * - mp_lead
     - at least 1 ns
     - 3.307
     - 4.909
     - 2.639
     - 4.297
   * - dead_start
     - at most 200 us
     - 2.624
     - 3.52
     - 1.519
     - 2.417
   * - lead_current
     - at most 100 nA
     - 0.7981
     - 0.8039
     - 3.503
     - 1.361
   * - model_hold_error
     - within ±12 mV
     - 0.681
     - 0.52
     - 0.895
     - 1.013
   * - plain_gate_droop
     - at most 2.0 mV, stretch
     - 69.48 (missed)
     - 15.28 (missed)
     - 289.2 (missed)
     - 111.2 (missed)
