.. Typed out by doc/values_table.py from the values.csv of signoff run signoff/crossings/olosh_crossings.toml (make crossings).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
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
   * - droop
     - at most 2.0 mV
     - 0.0001608
     - 0.0001849
     - 0.000124
     - 0.000154
     - 0.001681
     - 0.00206
     - 0.009053
     - 0.007879
     - 0.0001905
     - 0.0001546
   * - hold_error
     - within ±12 mV
     - 0.485
     - 0.502
     - 0.305
     - 0.363
     - 0.487
     - 0.584
     - 0.841
     - 0.718
     - 0.545
     - 0.453
   * - acquisition
     - at most 0.5 mV
     - 1e-07
     - 7.06e-07
     - 2.288e-06
     - 2.298e-06
     - 1.3e-07
     - 1e-07
     - 6.89e-07
     - 7.09e-07
     - 4.416e-06
     - 4.62e-06
   * - phase_margin
     - at least 50 deg
     - 73.31
     - 73.84
     - 82.63
     - 70.04
     - 80.71
     - 67.93
     - 66.53
     - 79.24
     - 67.01
     - 79.7
   * - startup
     - at most 200 us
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
   * - dead_start
     - at most 200 us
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
   * - function
     - within ±12 mV
     - 0.4818
     - 0.5064
     - 0.2928
     - 0.3525
     - 0.4828
     - 0.5833
     - 0.8571
     - 0.7312
     - 0.5466
     - 0.4534
   * - switch_leakage
     - at most 1.76 pA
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
   * - pair_vds
     - at least 0.1 V
     - 0.4063
     - 0.762
     - 0.666
     - 0.648
     - 0.4168
     - 0.3871
     - 0.5098
     - 0.5417
     - 0.7747
     - 0.7948
   * - mp_lead
     - at least 1 ns
     - 4.457
     - 2.613
     - 2.472
     - 2.472
     - 5.548
     - 5.548
     - 3.909
     - 3.909
     - 2.021
     - 2.021
   * - lead_current
     - at most 100 nA
     - 0.7996
     - 0.7942
     - 0.7985
     - 0.7985
     - 1.408
     - 1.421
     - 3.255
     - 3.238
     - 0.7798
     - 0.7798
   * - supply_current
     - at most 10 uA, stretch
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
