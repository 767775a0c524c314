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
     - 0.0336
     - 0.02609
     - 0.1104
     - 0.2793
   * - droop_stretch
     - at most 0.5 mV, stretch
     - 0.0336
     - 0.02609
     - 0.1104
     - 0.2793
   * - hold_error
     - within ±12 mV
     - 1.471
     - -1.371
     - 1.718
     - 1.702
   * - acquisition
     - at most 0.5 mV
     - 3.088e-06
     - 5.367e-05
     - 3.065e-06
     - 2.36e-07
   * - phase_margin
     - at least 50 deg
     - 92.41
     - 97.91
     - 87.32
     - 85.44
   * - startup
     - at most 200 us
     - 103.9
     - 134.5
     - 102.5
     - 102.7
   * - supply_current
     - at most 10 uA
     - 1.43
     -
     -
     -
   * - function_typical
     - within ±12 mV
     - 0.3715
     -
     -
     -
   * - function
     - within ±12 mV
     - 0.3715
     - 0.2081
     - 0.6162
     - 0.572
   * - model_droop
     - at most 1.0
     - 0.00415
     - 0.02359
     - 0.006395
     - 0.02163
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
     - 0.6741
     - 0.3738
     - 0.9911
     - 0.7217
   * - pair_vds_hot
     - at least 0.1 V
     - 0.5729
     - 0.511
     - 0.6311
     - 0.7217
   * - mp_lead
     - at least 1 ns
     - 3.776
     - 5.688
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
     - 1.983
     - 1.989
     - 3.931
     - 2.007
   * - model_hold_error
     - within ±12 mV
     - 0.489
     - 0.361
     - 0.631
     - 0.646
   * - phase_margin_project
     - at least 60 deg
     - 92.41
     - 97.91
     - 87.32
     - 85.44
   * - supply_fifth
     - at most 1.5 uA
     - 1.43
     -
     -
     -
   * - supply_corners
     - at most 3 uA
     - 1.43
     - 1.01
     - 2.307
     - 2.244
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
     - 5.351
     - 5.085
     - 6.237
     - 8.763
   * - psrr_dc
     - at least 40 dB, stretch
     - 59.14
     - 57.38
     - 60.19
     - 59.16
   * - psrr_clock
     - at least 20 dB, stretch
     - 6.224 (missed)
     - 5.676 (missed)
     - 6.783 (missed)
     - 6.465 (missed)
   * - noise_out
     - at most 50 uV, stretch
     - 64.65 (missed)
     - 60.38 (missed)
     - 69.09 (missed)
     - 70.63 (missed)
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
