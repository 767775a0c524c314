.. Typed out by doc/values_table.py from the values.csv of signoff run signoff/olosh.toml.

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
     - 0.03723
     - 0.03322
     - 0.08774
     - 0.2162
   * - droop_stretch
     - at most 0.5 mV, stretch
     - 0.03723
     - 0.03322
     - 0.08774
     - 0.2162
   * - hold_error
     - within ±12 mV
     - -1.583
     - -1.846
     - 1.602
     - 1.601
   * - acquisition
     - at most 0.5 mV
     - 0.001388
     - 0.00134
     - 0.0007426
     - 8.913e-05
   * - phase_margin
     - at least 50 deg
     - 90.45
     - 95.02
     - 86
     - 84.06
   * - startup
     - at most 200 us
     - 103.9
     - 134.5
     - 102.5
     - 102.7
   * - supply_current
     - at most 10 uA
     - 1.443
     -
     -
     -
   * - function_typical
     - within ±12 mV
     - 0.3936
     -
     -
     -
   * - function
     - within ±12 mV
     - 0.3936
     - 0.226
     - 0.6636
     - 0.6474
   * - model_droop
     - at most 1.0
     - 0.00289
     - 0.0172
     - 0.002165
     - 0.02042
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
     - 0.6735
     - 0.3715
     - 0.991
     - 0.7217
   * - pair_vds_hot
     - at least 0.1 V
     - 0.5729
     - 0.511
     - 0.6311
     - 0.7217
   * - mp_lead
     - at least 1 ns
     - 3.777
     - 5.689
     - 2.981
     - 4.892
   * - dead_start
     - at most 200 us
     - 12.96
     - 22.1
     - 7.324
     - 6.988
   * - startup_chain
     - at most 0.1
     - 5.961e-05
     - 6.624e-05
     - 0.0001585
     - 0.0001371
   * - lead_current
     - at most 100 nA
     - 1.98
     - 1.986
     - 3.929
     - 2.004
   * - model_hold_error
     - within ±12 mV
     - 0.521
     - 0.387
     - 0.679
     - 0.725
   * - trim_droop
     - at most 0.05 mV
     - 0.001398
     - 0.001816
     - 0.001666
     - 0.02861
   * - trim_step
     - 0.12 to 0.2 mV
     - 0.1572
     - 0.1507
     - 0.1635
     - 0.1555
   * - trim_monotonic
     - at least 0.05 mV
     - 0.1359
     - 0.1282
     - 0.144
     - 0.1379
   * - model_droop_trimmed
     - at most 1.0
     - 0.0007653
     - 0.0233
     - 0.002652
     - 0.02042
   * - phase_margin_project
     - at least 60 deg
     - 90.45
     - 95.02
     - 86
     - 84.06
   * - supply_fifth
     - at most 1.5 uA
     - 1.443
     -
     -
     -
   * - supply_corners
     - at most 3 uA
     - 1.443
     - 1.019
     - 2.327
     - 2.263
   * - plain_gate_droop
     - at most 2.0 mV, stretch
     - 69.48 (missed)
     - 15.28 (missed)
     - 289.2 (missed)
     - 111.2 (missed)
   * - sequencer_power
     - at most 0.9 uW, stretch
     - 0.4027
     - 0.4027
     - 0.4027
     - 0.4027
   * - psrr_step
     - at most 100 uV, stretch
     - 5.343
     - 5.035
     - 6.265
     - 8.75
   * - psrr_dc
     - at least 40 dB, stretch
     - 59.14
     - 57.38
     - 60.17
     - 58.93
   * - psrr_clock
     - at least 20 dB, stretch
     - 5.829 (missed)
     - 5.252 (missed)
     - 6.34 (missed)
     - 6.009 (missed)
   * - noise_out
     - at most 50 uV, stretch
     - 64.55 (missed)
     - 60.74 (missed)
     - 69.05 (missed)
     - 70.61 (missed)
   * - noise_ktc
     - at most 50 uV, stretch
     - 19.86
     - 16.53
     - 24.3
     - 24.3
   * - noise_hold_cap
     - at least 8.8 pF, stretch
     - 10.51
     - 11.78
     - 9.31
     - 9.31
   * - poly_noise
     - 0.8 to 1.2
     - 1
     - 1
     - 1
     - 1
