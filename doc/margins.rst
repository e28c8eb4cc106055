.. Written by caulix/margins.py in make wires. Edit the generator, not this file.

Margins at doubled wire loads
=============================

Every local net carries 0.15 fF of wire load in sign-off and 0.30 fF in the margin run,
with every other input the same. The table gives each row of the sign-off at each corner
in both runs. Both figures come from the schematic, in the ``.ci/run`` of commit 1026371 (0.15 fF) and the margin run of commit e7915f0 (0.30 fF, rows only), whose only change is the order of the configuration's rows.
A row that misses its limit at 0.30 fF reads a negative margin.

.. image:: margins.png

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Limit
     - At 0.15 fF
     - At 0.30 fF
     - Change
     - Margin at 0.30 fF
   * - centring_step
     - ff_cold
     - at most 0.3
     - 0.1598
     - 0.1575
     - -0.0023
     - 0.1425
   * - centring_step
     - ss_hot
     - at most 0.3
     - 0.1537
     - 0.1516
     - -0.0021
     - 0.1484
   * - centring_step
     - tt
     - at most 0.3
     - 0.1543
     - 0.152
     - -0.0023
     - 0.148
   * - channel_loss
     - tt
     - at least 4
     - 6.491
     - 6.491
     - 0
     - 2.491
   * - charge_mismatch
     - ff_cold
     - at most 5
     - 3.264
     - 3.255
     - -0.0096
     - 1.745
   * - charge_mismatch
     - ss_hot
     - at most 5
     - 3.779
     - 3.999
     - 0.2197
     - 1.001
   * - charge_mismatch
     - tt
     - at most 5
     - 3.021
     - 2.96
     - -0.0612
     - 2.04
   * - energy
     - ff_cold
     - at most 2.5
     - 1.731
     - 1.731
     - -0.0001
     - 0.769
   * - energy
     - ss_hot
     - at most 2.5
     - 1.08
     - 1.08
     - 0.0006
     - 1.42
   * - energy
     - tt
     - at most 2.5
     - 1.355
     - 1.355
     - 0.0002
     - 1.145
   * - eye_agreement
     - ff_cold
     - at most 20
     - 0.33
     - 0.17
     - -0.16
     - 19.83
   * - eye_agreement
     - ss_hot
     - at most 20
     - 0.91
     - 0.75
     - -0.16
     - 19.25
   * - eye_agreement
     - tt
     - at most 20
     - 0.49
     - 0.49
     - 0
     - 19.51
   * - fine_leakage
     - ff_cold
     - at most 0.1
     - 0.0098
     - 0.0101
     - 0.0003
     - 0.0899
   * - fine_leakage
     - ss_hot
     - at most 0.1
     - 0.044
     - 0.0467
     - 0.0027
     - 0.0533
   * - fine_leakage
     - tt
     - at most 0.1
     - 0.0204
     - 0.0214
     - 0.001
     - 0.0786
   * - fine_range_use
     - ff_cold
     - at most 83
     - 12.8
     - 12.9
     - 0.0951
     - 70.1
   * - fine_range_use
     - ss_hot
     - at most 83
     - 33.24
     - 32.93
     - -0.3061
     - 50.07
   * - fine_range_use
     - tt
     - at most 83
     - 16.82
     - 16.92
     - 0.0996
     - 66.08
   * - gm_leakage
     - ff_cold
     - at most 0.25
     - 0.0951
     - 0.0951
     - 0
     - 0.1549
   * - gm_leakage
     - ss_hot
     - at most 0.25
     - 0.1914
     - 0.1914
     - 0
     - 0.0586
   * - gm_leakage
     - tt
     - at most 0.25
     - 0.1356
     - 0.1356
     - 0
     - 0.1144
   * - gm_ratio_spread
     - ff_cold
     - at most 1
     - 0.5709
     - 0.5695
     - -0.0014
     - 0.4305
   * - gm_ratio_spread
     - ss_hot
     - at most 1
     - 0.6885
     - 0.6868
     - -0.0017
     - 0.3132
   * - gm_ratio_spread
     - tt
     - at most 1
     - 0.2649
     - 0.264
     - -0.0009
     - 0.736
   * - input_offset
     - ff_cold
     - at most 20
     - 8.436
     - 8.436
     - 0
     - 11.56
   * - input_offset
     - ss_hot
     - at most 20
     - 11.49
     - 11.46
     - -0.039
     - 8.545
   * - input_offset
     - tt
     - at most 20
     - 9.442
     - 9.437
     - -0.005
     - 10.56
   * - jtol
     - ff_cold
     - at least 0.35
     - 0.6133
     - 0.6172
     - 0.0039
     - 0.2672
   * - jtol
     - ss_hot
     - at least 0.35
     - 0.6641
     - 0.6406
     - -0.0235
     - 0.2906
   * - jtol
     - tt
     - at least 0.35
     - 0.6406
     - 0.6523
     - 0.0117
     - 0.3023
   * - lock_offset
     - ff_cold
     - at most 0.1
     - 0.1442
     - 0.1433
     - -0.0009
     - -0.0433
   * - lock_offset
     - ss_hot
     - at most 0.1
     - 0.1009
     - 0.0968
     - -0.0041
     - 0.0032
   * - lock_offset
     - tt
     - at most 0.1
     - 0.0851
     - 0.0838
     - -0.0013
     - 0.0162
   * - logic_cases
     - tt
     - at least 6
     - 32
     - 32
     - 0
     - 26
   * - logic_failures
     - tt
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - logic_reset
     - tt
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - pad_level
     - tt
     - at most 152
     - 146.7
     - 146.7
     - 0
     - 5.32
   * - prbs_bits
     - ff_cold
     - at least 127
     - 144
     - 144
     - 0
     - 17
   * - prbs_bits
     - ss_hot
     - at least 127
     - 144
     - 144
     - 0
     - 17
   * - prbs_bits
     - tt
     - at least 127
     - 144
     - 144
     - 0
     - 17
   * - prbs_bits_typical
     - tt
     - at least 127
     - 144
     - 144
     - 0
     - 17
   * - prbs_errors
     - ff_cold
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - prbs_errors
     - ss_hot
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - prbs_errors
     - tt
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - prbs_errors_typical
     - tt
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - ring_gain_ratio
     - ff_cold
     - at most 2
     - 1.552
     - 1.598
     - 0.04649
     - 0.4019
   * - ring_gain_ratio
     - ss_hot
     - at most 2
     - 1.457
     - 1.356
     - -0.1019
     - 0.6444
   * - ring_gain_ratio
     - tt
     - at most 2
     - 1.54
     - 1.567
     - 0.02683
     - 0.4332
   * - ring_high
     - ff_cold
     - at least 4.2
     - 4.301
     - 4.298
     - -0.00314
     - 0.09757
   * - ring_high
     - ss_hot
     - at least 4.2
     - 4.542
     - 4.536
     - -0.00578
     - 0.3359
   * - ring_high
     - tt
     - at least 4.2
     - 4.517
     - 4.512
     - -0.00448
     - 0.3121
   * - ring_low
     - ff_cold
     - at most 3.8
     - 3.315
     - 3.313
     - -0.00157
     - 0.4866
   * - ring_low
     - ss_hot
     - at most 3.8
     - 3.686
     - 3.682
     - -0.00382
     - 0.1181
   * - ring_low
     - tt
     - at most 3.8
     - 3.562
     - 3.559
     - -0.00278
     - 0.2408
   * - stat_eye
     - ff_cold
     - at least 0.45 (stretch)
     - 0.5041
     - 0.502
     - -0.0021
     - 0.052
   * - stat_eye
     - ss_hot
     - at least 0.45 (stretch)
     - 0.491
     - 0.492
     - 0.001
     - 0.042
   * - stat_eye
     - tt
     - at least 0.45 (stretch)
     - 0.4966
     - 0.4965
     - -0.0001
     - 0.0465
   * - stream_errors
     - ff_cold
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * - stream_errors
     - ss_hot
     - at most 0
     - 0
     - 1
     - 1
     - -1
   * - stream_errors
     - tt
     - at most 0
     - 0
     - 0
     - 0
     - 0

Rows missed at 0.30 fF: lock_offset at ff_cold, stream_errors at ss_hot.
