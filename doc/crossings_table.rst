.. Typed out by doc/crossings_table.py from the values.csv of
   signoff run signoff/crossings/olosh_crossings.toml (make crossings).

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt_low
     - tt_high
     - ss_high_cold
     - ss_high_cold_far
     - ss_low_hot
     - ss_low_hot_far
     - ff_low_hot
     - ff_low_hot_far
     - ff_high_cold
     - ff_high_cold_far
   * - droop (at most 2.0 mV)
     - 7.123e-05
     - 0.0001084
     - 1.337e-05
     - 4.054e-05
     - 0.001043
     - 0.001713
     - 0.007434
     - 0.005094
     - 9.479e-05
     - 5.472e-05
   * - hold_error (from -12 to 12 mV)
     - 0.441
     - 0.461
     - 0.234
     - 0.306
     - 0.449
     - 0.574
     - 0.83
     - 0.665
     - 0.504
     - 0.394
   * - acquisition (at most 0.5 mV)
     - 4.93e-07
     - 6.77e-07
     - 2.516e-06
     - 2.506e-06
     - 1e-07
     - 1e-07
     - 1.2e-06
     - 1.17e-06
     - 3.829e-06
     - 3.979e-06
   * - phase_margin (at least 50 deg)
     - 75.2
     - 75.72
     - 84.63
     - 71.87
     - 82.67
     - 69.63
     - 68.14
     - 81.14
     - 68.86
     - 81.77
   * - startup (at most 200 us)
     - 87.12
     - 86.78
     - 100.1
     - 88.96
     - 82.74
     - 83.79
     - 82.95
     - 81.7
     - 88.63
     - 100
   * - dead_start (at most 200 us)
     - 2.974
     - 2.344
     - 2.659
     - 2.343
     - 2.937
     - 2.612
     - 2.337
     - 2.685
     - 2.146
     - 2.346
   * - function (from -12 to 12 mV)
     - 0.4458
     - 0.471
     - 0.2293
     - 0.3033
     - 0.4592
     - 0.588
     - 0.8529
     - 0.6855
     - 0.5088
     - 0.3972
   * - switch_leakage (at most 1.76 pA)
     - 2.255e-05
     - 1.995e-05
     - 9.758e-06
     - 9.758e-06
     - 0.08936
     - 0.08936
     - 0.2677
     - 0.2677
     - 9.758e-06
     - 9.758e-06
   * - pair_vds (at least 0.1 V)
     - 0.4063
     - 0.762
     - 0.666
     - 0.6481
     - 0.4168
     - 0.3871
     - 0.5098
     - 0.5417
     - 0.7748
     - 0.7948
   * - mp_lead (at least 1 ns)
     - 4.488
     - 2.64
     - 2.501
     - 2.501
     - 5.582
     - 5.582
     - 3.936
     - 3.936
     - 2.045
     - 2.045
   * - lead_current (at most 100 nA)
     - 0.7985
     - 0.7931
     - 0.7973
     - 0.7973
     - 1.167
     - 1.175
     - 2.71
     - 2.696
     - 0.7788
     - 0.7788
   * - supply_current (at most 10 uA)
     - 7.021
     - 7.302
     - 5.374
     - 7.2
     - 7.901
     - 10.54 (missed)
     - 10.19 (missed)
     - 7.679
     - 6.893
     - 5.153
