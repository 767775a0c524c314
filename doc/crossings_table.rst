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
     - 0.0001631
     - 0.0001934
     - 0.0001206
     - 0.0001617
     - 0.001677
     - 0.002074
     - 0.009075
     - 0.007897
     - 0.0002041
     - 0.0001523
   * - hold_error
     - within ±12 mV
     - 0.484
     - 0.501
     - 0.304
     - 0.362
     - 0.487
     - 0.584
     - 0.834
     - 0.712
     - 0.54
     - 0.449
   * - acquisition
     - at most 0.5 mV
     - 1e-07
     - 6.95e-07
     - 6.274e-06
     - 6.338e-06
     - 5.6e-08
     - 1e-07
     - 7.49e-07
     - 7.59e-07
     - 1e-07
     - 1.33e-07
   * - phase_margin
     - at least 50 deg
     - 73.31
     - 73.84
     - 82.63
     - 70.04
     - 80.68
     - 67.9
     - 66.5
     - 79.2
     - 67.01
     - 79.7
   * - startup
     - at most 200 us
     - 86.35
     - 85.91
     - 100.2
     - 88.46
     - 82.18
     - 83.33
     - 82.15
     - 80.73
     - 87.33
     - 100.2
   * - dead_start
     - at most 200 us
     - 3.039
     - 2.304
     - 2.672
     - 2.427
     - 2.921
     - 2.591
     - 2.358
     - 2.51
     - 2.12
     - 2.401
   * - function
     - within ±12 mV
     - 0.4774
     - 0.4934
     - 0.2842
     - 0.344
     - 0.4802
     - 0.581
     - 0.8528
     - 0.7263
     - 0.5247
     - 0.4313
   * - switch_leakage
     - at most 1.76 pA
     - 2.255e-05
     - 1.908e-05
     - 9.975e-06
     - 9.975e-06
     - 0.08936
     - 0.08936
     - 0.2677
     - 0.2677
     - 9.975e-06
     - 9.975e-06
   * - pair_vds
     - at least 0.1 V
     - 0.4063
     - 0.762
     - 0.666
     - 0.648
     - 0.4171
     - 0.3873
     - 0.51
     - 0.5419
     - 0.7747
     - 0.7948
   * - mp_lead
     - at least 1 ns
     - 5.12
     - 2.97
     - 2.827
     - 2.827
     - 6.319
     - 6.319
     - 4.446
     - 4.446
     - 2.309
     - 2.309
   * - lead_current
     - at most 100 nA
     - 1.984
     - 1.975
     - 1.98
     - 1.98
     - 2.01
     - 2.01
     - 3.686
     - 3.664
     - 1.961
     - 1.961
   * - supply_current
     - at most 10 uA, stretch
     - 7.021
     - 7.302
     - 5.374
     - 7.2
     - 7.88
     - 10.52 (missed)
     - 10.17 (missed)
     - 7.658
     - 6.893
     - 5.153
