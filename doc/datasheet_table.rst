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
     - 15.98
     - 15.98
     - 15.98
     - 1
   * - conv_gain
     - 8 dB or more
     - tt
     - 15.98
     - 15.98
     - 15.98
     - 1
   * - conv_gain
     - 8 dB or more
     - ss
     - 18.11
     - 18.11
     - 18.11
     - 1
   * - conv_gain
     - 8 dB or more
     - ff
     - 12.88
     - 12.88
     - 12.88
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
     - 14.78
     - 14.78
     - 14.78
     - 1
   * - if_offset
     - -30 to 30 mV
     - tt
     - -19.12
     - -0.3449
     - 14.65
     - 30
   * - if_offset
     - -30 to 30 mV
     - ss
     - -19.41
     - -0.7535
     - 13.42
     - 30
   * - if_offset
     - -30 to 30 mV
     - ff
     - -16.58
     - -0.3007
     - 12.57
     - 30
   * - lo_leak
     - -50 dBm or less
     - tt
     - -117.1
     - -88.95
     - -75.18
     - 30
   * - lo_leak
     - -50 dBm or less
     - ss
     - -110.5
     - -89.74
     - -78.34
     - 30
   * - lo_leak
     - -50 dBm or less
     - ff
     - -116.8
     - -88.93
     - -76.23
     - 30
   * - idd_active
     - 6.2 mA or less
     - tt
     - 3.394
     - 3.394
     - 3.394
     - 1
   * - pd_current
     - 2 uA or less
     - tt
     - 0.1314
     - 0.1314
     - 0.1314
     - 1
   * - pd_current
     - 2 uA or less
     - ss
     - 0.1271
     - 0.1271
     - 0.1271
     - 1
   * - pd_current
     - 2 uA or less
     - ff
     - 0.2036
     - 0.2036
     - 0.2036
     - 1
   * - pd_current
     - 2 uA or less
     - ss_hot
     - 0.127
     - 0.127
     - 0.127
     - 1
   * - pd_current
     - 2 uA or less
     - ff_hot_reshigh
     - 0.2037
     - 0.2037
     - 0.2037
     - 1
   * - wake_up
     - 2 us or less
     - tt
     - 0.7763
     - 0.7763
     - 0.7763
     - 1
   * - wake_up
     - 2 us or less
     - ss
     - 1.004
     - 1.004
     - 1.004
     - 1
   * - wake_up
     - 2 us or less
     - ff
     - 0.7611
     - 0.7611
     - 0.7611
     - 1
   * - wake_up
     - 2 us or less
     - ss_hot
     - 0.798
     - 0.798
     - 0.798
     - 1
   * - wake_up
     - 2 us or less
     - ff_hot_reshigh
     - 1.14
     - 1.14
     - 1.14
     - 1
   * - cm_loop_pm
     - 60 deg or more
     - tt
     - 66.68
     - 66.68
     - 66.68
     - 1
   * - cm_loop_pm
     - 60 deg or more
     - ss
     - 70.37
     - 70.37
     - 70.37
     - 1
   * - cm_loop_pm
     - 60 deg or more
     - ff
     - 65.33
     - 65.33
     - 65.33
     - 1
   * - cm_loop_pm
     - 60 deg or more
     - ss_hot
     - 73.24
     - 73.24
     - 73.24
     - 1
   * - cm_loop_pm
     - 60 deg or more
     - ff_hot_reshigh
     - 65.39
     - 65.39
     - 65.39
     - 1
   * - model_agreement
     - -1 to 1 dB
     - tt
     - -0.2927
     - -0.2927
     - -0.2927
     - 1
   * - nf_dsb (stretch)
     - 14 dB or less
     - tt
     - 11.62
     - 11.62
     - 11.62
     - 1
   * - nf_dsb (stretch)
     - 14 dB or less
     - ss
     - 9.491
     - 9.491
     - 9.491
     - 1
   * - nf_dsb (stretch)
     - 14 dB or less
     - ff
     - 13.38
     - 13.38
     - 13.38
     - 1
   * - nf_dsb (stretch)
     - 14 dB or less
     - ss_hot
     - 13.54
     - 13.54
     - 13.54
     - 1
   * - nf_dsb (stretch)
     - 14 dB or less
     - ff_hot_reshigh
     - 13.73
     - 13.73
     - 13.73
     - 1
   * - iip3 (stretch)
     - -10 dBm or more
     - tt
     - -13.52
     - -13.52
     - -13.52
     - 1
   * - iip3 (stretch)
     - -10 dBm or more
     - ss
     - -14.72
     - -14.72
     - -14.72
     - 1
   * - iip3 (stretch)
     - -10 dBm or more
     - ff
     - -12.82
     - -12.82
     - -12.82
     - 1
   * - iip3 (stretch)
     - -10 dBm or more
     - ss_hot
     - -11.92
     - -11.92
     - -11.92
     - 1
   * - iip3 (stretch)
     - -10 dBm or more
     - ff_hot_reshigh
     - -12.27
     - -12.27
     - -12.27
     - 1
   * - loop_error
     - -30 to 30 mV
     - tt
     - -12.89
     - -2.884
     - 9.896
     - 30
   * - loop_error
     - -30 to 30 mV
     - ss
     - -14.08
     - -3.445
     - 10.69
     - 30
   * - loop_error
     - -30 to 30 mV
     - ff
     - -12.33
     - -2.516
     - 9.718
     - 30
   * - loop_error
     - -30 to 30 mV
     - ss_hot
     - -13.16
     - -2.984
     - 10.27
     - 30
   * - if_output_dc
     - 0.3 V or more
     - tt
     - 0.6167
     - 0.635
     - 0.655
     - 30
   * - if_output_dc
     - 0.3 V or more
     - ss
     - 0.4618
     - 0.482
     - 0.5056
     - 30
   * - if_output_dc
     - 0.3 V or more
     - ff
     - 0.775
     - 0.7923
     - 0.8111
     - 30
   * - if_output_dc
     - 0.3 V or more
     - ss_hot
     - 0.5522
     - 0.5687
     - 0.588
     - 30
   * - tail_headroom
     - 0.25 V or more
     - tt
     - 0.3412
     - 0.3805
     - 0.423
     - 30
   * - tail_headroom
     - 0.25 V or more
     - ss
     - 0.2865
     - 0.3249
     - 0.3765
     - 30
   * - tail_headroom
     - 0.25 V or more
     - ff
     - 0.3679
     - 0.4056
     - 0.4462
     - 30
   * - tail_headroom
     - 0.25 V or more
     - ss_hot
     - 0.2998
     - 0.3365
     - 0.3766
     - 30
   * - loop_settled_lo_only
     - -1 to 1 mV
     - tt
     - -0.0018
     - 0.0001433
     - 0.0014
     - 30
   * - loop_settled_lo_only
     - -1 to 1 mV
     - ss
     - -0.0457
     - -0.01269
     - -0.0053
     - 30
   * - loop_settled_lo_only
     - -1 to 1 mV
     - ff
     - 0.0008
     - 0.0009667
     - 0.0012
     - 30
   * - loop_settled_lo_only
     - -1 to 1 mV
     - ss_hot
     - -0.0066
     - -0.00139
     - 0.0019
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
     - -0.0063
     - -0.0063
     - -0.0063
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
