.. Written by tools/datasheet.py from the values.csv of ``signoff run --release signoff/fallow_mixer.toml``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - corner
     - minimum
     - typical
     - maximum
     - runs
   * - function_tt
     - 8 dB or more
     - tt
     - 15.96
     - 15.96
     - 15.96
     - 1
   * - conv_gain
     - 8 dB or more
     - tt
     - 15.96
     - 15.96
     - 15.96
     - 1
   * - conv_gain
     - 8 dB or more
     - ss
     - 18.1
     - 18.1
     - 18.1
     - 1
   * - conv_gain
     - 8 dB or more
     - ff
     - 12.86
     - 12.86
     - 12.86
     - 1
   * - conv_gain
     - 8 dB or more
     - ss_hot
     - 12.47
     - 12.47
     - 12.47
     - 1
   * - conv_gain
     - 8 dB or more
     - ff_hot_reshigh
     - 14.77
     - 14.77
     - 14.77
     - 1
   * - if_offset
     - -30 to 30 mV
     - tt
     - -22.89
     - -0.7204
     - 9.857
     - 30
   * - if_offset
     - -30 to 30 mV
     - ss
     - -25.17
     - -0.8327
     - 10.47
     - 30
   * - if_offset
     - -30 to 30 mV
     - ff
     - -20.44
     - -0.6925
     - 8.93
     - 30
   * - lo_leak
     - -50 dBm or less
     - tt
     - -129.6
     - -91.18
     - -72.57
     - 30
   * - lo_leak
     - -50 dBm or less
     - ss
     - -105.1
     - -92.14
     - -74.69
     - 30
   * - lo_leak
     - -50 dBm or less
     - ff
     - -109.3
     - -90.16
     - -73.38
     - 30
   * - idd_active
     - 6.2 mA or less
     - tt
     - 3.395
     - 3.395
     - 3.395
     - 1
   * - pd_current
     - 2 uA or less
     - tt
     - 0.1321
     - 0.1321
     - 0.1321
     - 1
   * - pd_current
     - 2 uA or less
     - ss
     - 0.1276
     - 0.1276
     - 0.1276
     - 1
   * - pd_current
     - 2 uA or less
     - ff
     - 0.2044
     - 0.2044
     - 0.2044
     - 1
   * - pd_current
     - 2 uA or less
     - ss_hot
     - 0.1275
     - 0.1275
     - 0.1275
     - 1
   * - pd_current
     - 2 uA or less
     - ff_hot_reshigh
     - 0.2046
     - 0.2046
     - 0.2046
     - 1
   * - wake_up
     - 2 us or less
     - tt
     - 0.7405
     - 0.7405
     - 0.7405
     - 1
   * - wake_up
     - 2 us or less
     - ss
     - 0.9559
     - 0.9559
     - 0.9559
     - 1
   * - wake_up
     - 2 us or less
     - ff
     - 0.7212
     - 0.7212
     - 0.7212
     - 1
   * - wake_up
     - 2 us or less
     - ss_hot
     - 0.7689
     - 0.7689
     - 0.7689
     - 1
   * - wake_up
     - 2 us or less
     - ff_hot_reshigh
     - 1.093
     - 1.093
     - 1.093
     - 1
   * - cm_loop_pm
     - 60 deg or more
     - tt
     - 67.59
     - 67.59
     - 67.59
     - 1
   * - cm_loop_pm
     - 60 deg or more
     - ss
     - 70.72
     - 70.72
     - 70.72
     - 1
   * - cm_loop_pm
     - 60 deg or more
     - ff
     - 65.97
     - 65.97
     - 65.97
     - 1
   * - cm_loop_pm
     - 60 deg or more
     - ss_hot
     - 74.03
     - 74.03
     - 74.03
     - 1
   * - cm_loop_pm
     - 60 deg or more
     - ff_hot_reshigh
     - 66.13
     - 66.13
     - 66.13
     - 1
   * - model_agreement
     - -1 to 1 dB
     - tt
     - -0.1759
     - -0.1759
     - -0.1759
     - 1
   * - nf_dsb (stretch)
     - 14 dB or less
     - tt
     - 11.61
     - 11.61
     - 11.61
     - 1
   * - nf_dsb (stretch)
     - 14 dB or less
     - ss
     - 9.476
     - 9.476
     - 9.476
     - 1
   * - nf_dsb (stretch)
     - 14 dB or less
     - ff
     - 13.37
     - 13.37
     - 13.37
     - 1
   * - nf_dsb (stretch)
     - 14 dB or less
     - ss_hot
     - 13.52
     - 13.52
     - 13.52
     - 1
   * - nf_dsb (stretch)
     - 14 dB or less
     - ff_hot_reshigh
     - 13.71
     - 13.71
     - 13.71
     - 1
   * - iip3 (stretch)
     - -10 dBm or more
     - tt
     - -13.49
     - -13.49
     - -13.49
     - 1
   * - iip3 (stretch)
     - -10 dBm or more
     - ss
     - -14.7
     - -14.7
     - -14.7
     - 1
   * - iip3 (stretch)
     - -10 dBm or more
     - ff
     - -12.79
     - -12.79
     - -12.79
     - 1
   * - iip3 (stretch)
     - -10 dBm or more
     - ss_hot
     - -11.91
     - -11.91
     - -11.91
     - 1
   * - iip3 (stretch)
     - -10 dBm or more
     - ff_hot_reshigh
     - -12.23
     - -12.23
     - -12.23
     - 1
   * - loop_error
     - -30 to 30 mV
     - tt
     - -14.82
     - -2.306
     - 9.23
     - 30
   * - loop_error
     - -30 to 30 mV
     - ss
     - -16.44
     - -2.734
     - 9.454
     - 30
   * - loop_error
     - -30 to 30 mV
     - ff
     - -14.08
     - -1.984
     - 9.406
     - 30
   * - loop_error
     - -30 to 30 mV
     - ss_hot
     - -15.15
     - -2.369
     - 9.258
     - 30
   * - if_output_dc
     - 0.3 V or more
     - tt
     - 0.6224
     - 0.6402
     - 0.6604
     - 30
   * - if_output_dc
     - 0.3 V or more
     - ss
     - 0.4691
     - 0.4875
     - 0.5124
     - 30
   * - if_output_dc
     - 0.3 V or more
     - ff
     - 0.7805
     - 0.7975
     - 0.8151
     - 30
   * - if_output_dc
     - 0.3 V or more
     - ss_hot
     - 0.557
     - 0.5739
     - 0.5917
     - 30
   * - tail_headroom
     - 0.25 V or more
     - tt
     - 0.3408
     - 0.3824
     - 0.4129
     - 30
   * - tail_headroom
     - 0.25 V or more
     - ss
     - 0.2816
     - 0.3285
     - 0.3739
     - 30
   * - tail_headroom
     - 0.25 V or more
     - ff
     - 0.3682
     - 0.4075
     - 0.4382
     - 30
   * - tail_headroom
     - 0.25 V or more
     - ss_hot
     - 0.3023
     - 0.3389
     - 0.3676
     - 30
   * - loop_settled_lo_only
     - -1 to 1 mV
     - tt
     - -0.002
     - 0.0004267
     - 0.0016
     - 30
   * - loop_settled_lo_only
     - -1 to 1 mV
     - ss
     - -0.0241
     - -0.01027
     - -0.0031
     - 30
   * - loop_settled_lo_only
     - -1 to 1 mV
     - ff
     - 0.0007
     - 0.0009267
     - 0.0012
     - 30
   * - loop_settled_lo_only
     - -1 to 1 mV
     - ss_hot
     - -0.0085
     - -0.0006667
     - 0.0025
     - 30
   * - loop_settled_conv
     - -1 to 1 mV
     - tt
     - 0.0003
     - 0.0003
     - 0.0003
     - 1
   * - loop_settled_conv
     - -1 to 1 mV
     - ss
     - -0.006
     - -0.006
     - -0.006
     - 1
   * - loop_settled_conv
     - -1 to 1 mV
     - ff
     - 0.0005
     - 0.0005
     - 0.0005
     - 1
   * - loop_settled_conv
     - -1 to 1 mV
     - ss_hot
     - -0.0003
     - -0.0003
     - -0.0003
     - 1
   * - loop_settled_conv
     - -1 to 1 mV
     - ff_hot_reshigh
     - 0.0001
     - 0.0001
     - 0.0001
     - 1
