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
     - 2.974e-05
     - 0.000421
     - 0.0004781
     - 1.876e-05
     - 0.002651
     - 0.001571
     - 0.006285
     - 0.005076
     - 8.38e-05
     - 0.001104
   * - hold_error
     - within ±12 mV
     - 0.368
     - 0.39
     - 0.242
     - 0.294
     - 0.317
     - 0.403
     - 0.572
     - 0.456
     - 0.463
     - 0.38
   * - acquisition
     - at most 0.5 mV
     - 2e-07
     - 6.3e-07
     - 2.546e-05
     - 6.408e-06
     - 6.802e-05
     - 1e-07
     - 6.59e-07
     - 9.721e-05
     - 1.7e-07
     - 4.238e-05
   * - phase_margin
     - at least 50 deg
     - 92.08
     - 92.71
     - 98.98
     - 88.57
     - 99.44
     - 88.17
     - 86.98
     - 98.48
     - 86.62
     - 97.57
   * - startup
     - at most 200 us
     - 105.9
     - 103.4
     - 124.2
     - 113.9
     - 104.2
     - 103.2
     - 102.7
     - 103.7
     - 103.1
     - 106.4
   * - dead_start
     - at most 200 us
     - 11.52
     - 14.25
     - 25.77
     - 19.65
     - 15.07
     - 11.74
     - 5.869
     - 7.557
     - 11.31
     - 14.45
   * - startup_chain
     - at most 0.1
     - 4.201e-05
     - 0.0001011
     - 0.0001759
     - 0.0001327
     - 0.0001693
     - 0.0001288
     - 0.0001322
     - 0.0001733
     - 0.0001032
     - 0.0001367
   * - function
     - within ±12 mV
     - 0.3608
     - 0.382
     - 0.222
     - 0.2755
     - 0.3094
     - 0.3994
     - 0.5907
     - 0.4688
     - 0.4476
     - 0.3614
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
     - 0.4942
     - 0.8537
     - 0.7309
     - 0.7222
     - 0.511
     - 0.4959
     - 0.6311
     - 0.6475
     - 0.8573
     - 0.8669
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
     - 3.687
     - 3.659
     - 1.961
     - 1.961
   * - supply_corners
     - at most 3 uA
     - 1.4
     - 1.459
     - 1.067
     - 1.421
     - 1.598
     - 2.12
     - 2.158
     - 1.659
     - 1.368
     - 1.029
