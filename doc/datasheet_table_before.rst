.. Typed out by doc/values_table.py from the values.csv of signoff run signoff/olosh.toml at
.. commit 6741a26, at the full current, before every branch went to one fifth
.. of it, and kept as it was then.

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
     - 0.03988
     - 0.03017
     - 0.132
     - 0.3214
   * - droop_stretch
     - at most 0.5 mV, stretch
     - 0.03988
     - 0.03017
     - 0.132
     - 0.3214
   * - hold_error
     - within ±12 mV
     - 2.059
     - 1.962
     - 2.376
     - 2.401
   * - acquisition
     - at most 0.5 mV
     - 2.885e-06
     - 1.072e-06
     - 2.498e-06
     - 2.33e-07
   * - phase_margin
     - at least 50 deg
     - 73.58
     - 81.92
     - 66.86
     - 64.46
   * - startup
     - at most 200 us
     - 84.94
     - 100.2
     - 84.27
     - 81.98
   * - supply_current
     - at most 10 uA
     - 7.16
     -
     -
     -
   * - function_typical
     - within ±12 mV
     - 0.485
     -
     -
     -
   * - function
     - within ±12 mV
     - 0.485
     - 0.2763
     - 0.8822
     - 0.935
   * - model_droop
     - at most 1.0
     - 0.005235
     - 0.003734
     - 0.008873
     - 0.01216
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
     - 0.8656
     - 0.5924
   * - pair_vds_hot
     - at least 0.1 V
     - 0.467
     - 0.4171
     - 0.51
     - 0.5924
   * - mp_lead
     - at least 1 ns
     - 3.776
     - 5.688
     - 2.981
     - 4.892
   * - dead_start
     - at most 200 us
     - 2.694
     - 3.724
     - 1.156
     - 2.447
   * - lead_current
     - at most 100 nA
     - 1.983
     - 1.989
     - 3.931
     - 2.007
   * - model_hold_error
     - within ±12 mV
     - 0.684
     - 0.523
     - 0.897
     - 1.018
   * - plain_gate_droop
     - at most 2.0 mV, stretch
     - 69.48 (missed)
     - 15.28 (missed)
     - 289.2 (missed)
     - 111.2 (missed)
