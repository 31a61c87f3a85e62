.. ---------------------------------------------------------------------------
.. model_sweeps.rst   crest-factor and dynamic-range sweeps of the model
.. ---------------------------------------------------------------------------
.. Written by tcl/sweeps.tcl (make model). Do not edit by hand.

==========================
Issrim model sweeps
==========================

1 Conditions
============

Every figure here comes from the real-number model in Icarus, not from
the transistors. The parameters at each corner are those that the model
bench measured on the transistors with the extracted core:

- tt: `model/issrim_tt.svh`, tt, model bench of signoff/issrim.toml, 2026-12-25.
- ss_cold: `model/issrim_ss_cold.svh`, ss_cold, model bench of signoff/issrim.toml, 2026-12-25.
- ff_hot: `model/issrim_ff_hot.svh`, ff_hot, model bench of signoff/issrim.toml, 2026-12-25.

Each point starts from a DC input of equal RMS, runs the signal for
500 us and averages whole periods over at least 100 us. The error is the
reading against the mean of the DC readings of both polarities, in % of
reading. A point whose worse error against either polarity exceeds 3% at
tt or 5% at ss_cold or ff_hot is marked beyond in the last column; no
point is dropped.

2 Crest factor
==============

The table below gives every waveform at 250 mV peak.

.. list-table::
   :header-rows: 1

   * - Corner
     - Waveform
     - Crest factor
     - RMS (mV)
     - Error (%)
     - Limit
   * - tt
     - sine 500 kHz
     - 1.41
     - 176.78
     - +0.72
     - within
   * - tt
     - sine 35 kHz
     - 1.41
     - 176.78
     - +1.06
     - within
   * - tt
     - 2 tones, 40-80 kHz
     - 2.00
     - 125.00
     - +2.40
     - within
   * - tt
     - 3 tones, 40-120 kHz
     - 2.45
     - 102.06
     - +5.96
     - beyond
   * - tt
     - 4 tones, 40-160 kHz
     - 2.83
     - 88.39
     - +9.62
     - beyond
   * - tt
     - 6 tones, 40-240 kHz
     - 3.46
     - 72.17
     - +15.35
     - beyond
   * - tt
     - 8 tones, 40-320 kHz
     - 4.00
     - 62.50
     - +18.51
     - beyond
   * - tt
     - 12 tones, 40-480 kHz
     - 4.90
     - 51.03
     - +21.39
     - beyond
   * - tt
     - 25 tones, 40-280 kHz
     - 7.07
     - 35.36
     - +39.41
     - beyond
   * - tt
     - 47 tones, 40-500 kHz
     - 9.70
     - 25.79
     - +50.94
     - beyond
   * - tt
     - pulses 5 us, 50 kHz
     - 1.42
     - 176.48
     - +1.19
     - within
   * - tt
     - pulses 2.5 us, 50 kHz
     - 2.01
     - 124.58
     - +3.29
     - beyond
   * - tt
     - pulses 1.1 us, 50 kHz
     - 3.04
     - 82.29
     - +13.04
     - beyond
   * - tt
     - pulses 0.4 us, 50 kHz
     - 5.11
     - 48.95
     - +13.30
     - beyond
   * - tt
     - pulses 0.2 us, 50 kHz
     - 7.38
     - 33.85
     - +13.67
     - beyond
   * - tt
     - pulses 0.1 us, 50 kHz
     - 10.95
     - 22.83
     - -0.98
     - within
   * - tt
     - multicarrier, 36 carriers, seed 1
     - 3.02
     - 82.77
     - +6.55
     - beyond
   * - ss_cold
     - sine 500 kHz
     - 1.41
     - 176.78
     - +0.51
     - within
   * - ss_cold
     - sine 35 kHz
     - 1.41
     - 176.78
     - +1.09
     - within
   * - ss_cold
     - 2 tones, 40-80 kHz
     - 2.00
     - 125.00
     - +2.81
     - within
   * - ss_cold
     - 3 tones, 40-120 kHz
     - 2.45
     - 102.06
     - +7.01
     - beyond
   * - ss_cold
     - 4 tones, 40-160 kHz
     - 2.83
     - 88.39
     - +11.01
     - beyond
   * - ss_cold
     - 6 tones, 40-240 kHz
     - 3.46
     - 72.17
     - +17.05
     - beyond
   * - ss_cold
     - 8 tones, 40-320 kHz
     - 4.00
     - 62.50
     - +20.58
     - beyond
   * - ss_cold
     - 12 tones, 40-480 kHz
     - 4.90
     - 51.03
     - +23.35
     - beyond
   * - ss_cold
     - 25 tones, 40-280 kHz
     - 7.07
     - 35.36
     - +44.95
     - beyond
   * - ss_cold
     - 47 tones, 40-500 kHz
     - 9.70
     - 25.79
     - +55.28
     - beyond
   * - ss_cold
     - pulses 5 us, 50 kHz
     - 1.42
     - 176.48
     - +1.02
     - within
   * - ss_cold
     - pulses 2.5 us, 50 kHz
     - 2.01
     - 124.58
     - +3.71
     - within
   * - ss_cold
     - pulses 1.1 us, 50 kHz
     - 3.04
     - 82.29
     - +14.86
     - beyond
   * - ss_cold
     - pulses 0.4 us, 50 kHz
     - 5.11
     - 48.95
     - +15.91
     - beyond
   * - ss_cold
     - pulses 0.2 us, 50 kHz
     - 7.38
     - 33.85
     - +15.14
     - beyond
   * - ss_cold
     - pulses 0.1 us, 50 kHz
     - 10.95
     - 22.83
     - +7.15
     - beyond
   * - ss_cold
     - multicarrier, 36 carriers, seed 1
     - 3.02
     - 82.77
     - +7.07
     - beyond
   * - ff_hot
     - sine 500 kHz
     - 1.41
     - 176.78
     - +0.56
     - within
   * - ff_hot
     - sine 35 kHz
     - 1.41
     - 176.78
     - +0.71
     - within
   * - ff_hot
     - 2 tones, 40-80 kHz
     - 2.00
     - 125.00
     - +1.81
     - within
   * - ff_hot
     - 3 tones, 40-120 kHz
     - 2.45
     - 102.06
     - +4.01
     - within
   * - ff_hot
     - 4 tones, 40-160 kHz
     - 2.83
     - 88.39
     - +7.05
     - beyond
   * - ff_hot
     - 6 tones, 40-240 kHz
     - 3.46
     - 72.17
     - +11.88
     - beyond
   * - ff_hot
     - 8 tones, 40-320 kHz
     - 4.00
     - 62.50
     - +14.09
     - beyond
   * - ff_hot
     - 12 tones, 40-480 kHz
     - 4.90
     - 51.03
     - +15.57
     - beyond
   * - ff_hot
     - 25 tones, 40-280 kHz
     - 7.07
     - 35.36
     - +26.45
     - beyond
   * - ff_hot
     - 47 tones, 40-500 kHz
     - 9.70
     - 25.79
     - +31.41
     - beyond
   * - ff_hot
     - pulses 5 us, 50 kHz
     - 1.42
     - 176.48
     - +0.83
     - within
   * - ff_hot
     - pulses 2.5 us, 50 kHz
     - 2.01
     - 124.58
     - +2.45
     - within
   * - ff_hot
     - pulses 1.1 us, 50 kHz
     - 3.04
     - 82.29
     - +9.55
     - beyond
   * - ff_hot
     - pulses 0.4 us, 50 kHz
     - 5.11
     - 48.95
     - +6.11
     - beyond
   * - ff_hot
     - pulses 0.2 us, 50 kHz
     - 7.38
     - 33.85
     - +2.65
     - within
   * - ff_hot
     - pulses 0.1 us, 50 kHz
     - 10.95
     - 22.83
     - -6.78
     - beyond
   * - ff_hot
     - multicarrier, 36 carriers, seed 1
     - 3.02
     - 82.77
     - +5.53
     - beyond

3 Dynamic range
===============

The table below gives sines from 2.5 to 250 mV peak at 35, 100 and 500 kHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency (kHz)
     - Peak (mV)
     - IOUT (uA)
     - Error (%)
     - Limit
   * - tt
     - 35
     - 2.5
     - 0.0712
     - -0.26
     - beyond
   * - tt
     - 35
     - 5
     - 0.1364
     - +0.89
     - beyond
   * - tt
     - 35
     - 10
     - 0.3284
     - +15.28
     - beyond
   * - tt
     - 35
     - 25
     - 0.8919
     - +22.01
     - beyond
   * - tt
     - 35
     - 50
     - 1.5428
     - +5.64
     - beyond
   * - tt
     - 35
     - 100
     - 3.0037
     - +3.75
     - beyond
   * - tt
     - 35
     - 250
     - 7.1492
     - +1.06
     - within
   * - tt
     - 100
     - 2.5
     - 0.0690
     - -3.35
     - beyond
   * - tt
     - 100
     - 5
     - 0.1315
     - -2.67
     - beyond
   * - tt
     - 100
     - 10
     - 0.3246
     - +13.94
     - beyond
   * - tt
     - 100
     - 25
     - 0.8868
     - +21.31
     - beyond
   * - tt
     - 100
     - 50
     - 1.5380
     - +5.31
     - beyond
   * - tt
     - 100
     - 100
     - 2.9980
     - +3.55
     - beyond
   * - tt
     - 100
     - 250
     - 7.1456
     - +1.01
     - within
   * - tt
     - 500
     - 2.5
     - 0.0456
     - -36.12
     - beyond
   * - tt
     - 500
     - 5
     - 0.0981
     - -27.43
     - beyond
   * - tt
     - 500
     - 10
     - 0.2675
     - -6.11
     - beyond
   * - tt
     - 500
     - 25
     - 0.8686
     - +18.82
     - beyond
   * - tt
     - 500
     - 50
     - 1.5149
     - +3.73
     - beyond
   * - tt
     - 500
     - 100
     - 2.9770
     - +2.83
     - within
   * - tt
     - 500
     - 250
     - 7.1253
     - +0.72
     - within
   * - ss_cold
     - 35
     - 2.5
     - 0.9688
     - -0.04
     - within
   * - ss_cold
     - 35
     - 5
     - 0.9750
     - +0.02
     - within
   * - ss_cold
     - 35
     - 10
     - 0.9762
     - -0.14
     - within
   * - ss_cold
     - 35
     - 25
     - 0.9733
     - +36.87
     - beyond
   * - ss_cold
     - 35
     - 50
     - 1.4811
     - +5.73
     - beyond
   * - ss_cold
     - 35
     - 100
     - 2.8625
     - +3.87
     - within
   * - ss_cold
     - 35
     - 250
     - 6.7602
     - +1.09
     - within
   * - ss_cold
     - 100
     - 2.5
     - 0.9670
     - -0.23
     - within
   * - ss_cold
     - 100
     - 5
     - 0.9738
     - -0.10
     - within
   * - ss_cold
     - 100
     - 10
     - 0.9759
     - -0.18
     - within
   * - ss_cold
     - 100
     - 25
     - 0.9732
     - +36.87
     - beyond
   * - ss_cold
     - 100
     - 50
     - 1.4759
     - +5.35
     - beyond
   * - ss_cold
     - 100
     - 100
     - 2.8556
     - +3.61
     - within
   * - ss_cold
     - 100
     - 250
     - 6.7533
     - +0.99
     - within
   * - ss_cold
     - 500
     - 2.5
     - 0.9539
     - -1.58
     - within
   * - ss_cold
     - 500
     - 5
     - 0.9679
     - -0.71
     - within
   * - ss_cold
     - 500
     - 10
     - 0.9761
     - -0.15
     - within
   * - ss_cold
     - 500
     - 25
     - 0.9749
     - +37.10
     - beyond
   * - ss_cold
     - 500
     - 50
     - 1.4328
     - +2.28
     - within
   * - ss_cold
     - 500
     - 100
     - 2.8190
     - +2.29
     - within
   * - ss_cold
     - 500
     - 250
     - 6.7212
     - +0.51
     - within
   * - ff_hot
     - 35
     - 2.5
     - 0.1783
     - +4.29
     - within
   * - ff_hot
     - 35
     - 5
     - 0.3925
     - +12.51
     - beyond
   * - ff_hot
     - 35
     - 10
     - 0.4624
     - -0.43
     - within
   * - ff_hot
     - 35
     - 25
     - 0.9329
     - +17.57
     - beyond
   * - ff_hot
     - 35
     - 50
     - 1.6521
     - +5.23
     - beyond
   * - ff_hot
     - 35
     - 100
     - 3.2069
     - +3.46
     - within
   * - ff_hot
     - 35
     - 250
     - 7.6035
     - +0.71
     - within
   * - ff_hot
     - 100
     - 2.5
     - 0.1713
     - +0.23
     - within
   * - ff_hot
     - 100
     - 5
     - 0.3878
     - +11.17
     - beyond
   * - ff_hot
     - 100
     - 10
     - 0.4602
     - -0.89
     - within
   * - ff_hot
     - 100
     - 25
     - 0.9264
     - +16.75
     - beyond
   * - ff_hot
     - 100
     - 50
     - 1.6479
     - +4.96
     - beyond
   * - ff_hot
     - 100
     - 100
     - 3.2030
     - +3.34
     - within
   * - ff_hot
     - 100
     - 250
     - 7.6022
     - +0.69
     - within
   * - ff_hot
     - 500
     - 2.5
     - 0.1709
     - -0.00
     - within
   * - ff_hot
     - 500
     - 5
     - 0.3530
     - +1.18
     - within
   * - ff_hot
     - 500
     - 10
     - 0.4552
     - -1.97
     - within
   * - ff_hot
     - 500
     - 25
     - 0.9207
     - +16.02
     - beyond
   * - ff_hot
     - 500
     - 50
     - 1.6401
     - +4.46
     - within
   * - ff_hot
     - 500
     - 100
     - 3.1943
     - +3.06
     - within
   * - ff_hot
     - 500
     - 250
     - 7.5920
     - +0.56
     - within
