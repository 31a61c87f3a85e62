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
     - +0.73
     - within
   * - tt
     - sine 35 kHz
     - 1.41
     - 176.78
     - +1.04
     - within
   * - tt
     - 2 tones, 40-80 kHz
     - 2.00
     - 125.00
     - +2.35
     - within
   * - tt
     - 3 tones, 40-120 kHz
     - 2.45
     - 102.06
     - +5.84
     - beyond
   * - tt
     - 4 tones, 40-160 kHz
     - 2.83
     - 88.39
     - +9.47
     - beyond
   * - tt
     - 6 tones, 40-240 kHz
     - 3.46
     - 72.17
     - +15.19
     - beyond
   * - tt
     - 8 tones, 40-320 kHz
     - 4.00
     - 62.50
     - +18.39
     - beyond
   * - tt
     - 12 tones, 40-480 kHz
     - 4.90
     - 51.03
     - +21.34
     - beyond
   * - tt
     - 25 tones, 40-280 kHz
     - 7.07
     - 35.36
     - +37.81
     - beyond
   * - tt
     - 47 tones, 40-500 kHz
     - 9.70
     - 25.79
     - +49.77
     - beyond
   * - tt
     - pulses 5 us, 50 kHz
     - 1.42
     - 176.48
     - +1.16
     - within
   * - tt
     - pulses 2.5 us, 50 kHz
     - 2.01
     - 124.58
     - +3.25
     - beyond
   * - tt
     - pulses 1.1 us, 50 kHz
     - 3.04
     - 82.29
     - +13.05
     - beyond
   * - tt
     - pulses 0.4 us, 50 kHz
     - 5.11
     - 48.95
     - +13.39
     - beyond
   * - tt
     - pulses 0.2 us, 50 kHz
     - 7.38
     - 33.85
     - +13.80
     - beyond
   * - tt
     - pulses 0.1 us, 50 kHz
     - 10.95
     - 22.83
     - -0.84
     - within
   * - tt
     - multicarrier, 36 carriers, seed 1
     - 3.02
     - 82.77
     - +6.53
     - beyond
   * - ss_cold
     - sine 500 kHz
     - 1.41
     - 176.78
     - +0.52
     - within
   * - ss_cold
     - sine 35 kHz
     - 1.41
     - 176.78
     - +1.05
     - within
   * - ss_cold
     - 2 tones, 40-80 kHz
     - 2.00
     - 125.00
     - +2.69
     - within
   * - ss_cold
     - 3 tones, 40-120 kHz
     - 2.45
     - 102.06
     - +6.81
     - beyond
   * - ss_cold
     - 4 tones, 40-160 kHz
     - 2.83
     - 88.39
     - +10.78
     - beyond
   * - ss_cold
     - 6 tones, 40-240 kHz
     - 3.46
     - 72.17
     - +16.88
     - beyond
   * - ss_cold
     - 8 tones, 40-320 kHz
     - 4.00
     - 62.50
     - +20.51
     - beyond
   * - ss_cold
     - 12 tones, 40-480 kHz
     - 4.90
     - 51.03
     - +23.46
     - beyond
   * - ss_cold
     - 25 tones, 40-280 kHz
     - 7.07
     - 35.36
     - +42.42
     - beyond
   * - ss_cold
     - 47 tones, 40-500 kHz
     - 9.70
     - 25.79
     - +53.34
     - beyond
   * - ss_cold
     - pulses 5 us, 50 kHz
     - 1.42
     - 176.48
     - +0.98
     - within
   * - ss_cold
     - pulses 2.5 us, 50 kHz
     - 2.01
     - 124.58
     - +3.68
     - within
   * - ss_cold
     - pulses 1.1 us, 50 kHz
     - 3.04
     - 82.29
     - +15.00
     - beyond
   * - ss_cold
     - pulses 0.4 us, 50 kHz
     - 5.11
     - 48.95
     - +16.10
     - beyond
   * - ss_cold
     - pulses 0.2 us, 50 kHz
     - 7.38
     - 33.85
     - +15.40
     - beyond
   * - ss_cold
     - pulses 0.1 us, 50 kHz
     - 10.95
     - 22.83
     - +7.36
     - beyond
   * - ss_cold
     - multicarrier, 36 carriers, seed 1
     - 3.02
     - 82.77
     - +7.03
     - beyond
   * - ff_hot
     - sine 500 kHz
     - 1.41
     - 176.78
     - +0.57
     - within
   * - ff_hot
     - sine 35 kHz
     - 1.41
     - 176.78
     - +0.66
     - within
   * - ff_hot
     - 2 tones, 40-80 kHz
     - 2.00
     - 125.00
     - +1.63
     - within
   * - ff_hot
     - 3 tones, 40-120 kHz
     - 2.45
     - 102.06
     - +3.55
     - within
   * - ff_hot
     - 4 tones, 40-160 kHz
     - 2.83
     - 88.39
     - +6.33
     - beyond
   * - ff_hot
     - 6 tones, 40-240 kHz
     - 3.46
     - 72.17
     - +10.90
     - beyond
   * - ff_hot
     - 8 tones, 40-320 kHz
     - 4.00
     - 62.50
     - +13.07
     - beyond
   * - ff_hot
     - 12 tones, 40-480 kHz
     - 4.90
     - 51.03
     - +14.69
     - beyond
   * - ff_hot
     - 25 tones, 40-280 kHz
     - 7.07
     - 35.36
     - +20.83
     - beyond
   * - ff_hot
     - 47 tones, 40-500 kHz
     - 9.70
     - 25.79
     - +25.93
     - beyond
   * - ff_hot
     - pulses 5 us, 50 kHz
     - 1.42
     - 176.48
     - +0.75
     - within
   * - ff_hot
     - pulses 2.5 us, 50 kHz
     - 2.01
     - 124.58
     - +2.17
     - within
   * - ff_hot
     - pulses 1.1 us, 50 kHz
     - 3.04
     - 82.29
     - +9.12
     - beyond
   * - ff_hot
     - pulses 0.4 us, 50 kHz
     - 5.11
     - 48.95
     - +6.18
     - beyond
   * - ff_hot
     - pulses 0.2 us, 50 kHz
     - 7.38
     - 33.85
     - +2.97
     - within
   * - ff_hot
     - pulses 0.1 us, 50 kHz
     - 10.95
     - 22.83
     - -6.09
     - beyond
   * - ff_hot
     - multicarrier, 36 carriers, seed 1
     - 3.02
     - 82.77
     - +5.36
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
     - 0.0693
     - -1.56
     - beyond
   * - tt
     - 35
     - 5
     - 0.1364
     - +1.24
     - beyond
   * - tt
     - 35
     - 10
     - 0.3301
     - +15.97
     - beyond
   * - tt
     - 35
     - 25
     - 0.8929
     - +22.16
     - beyond
   * - tt
     - 35
     - 50
     - 1.5429
     - +5.66
     - beyond
   * - tt
     - 35
     - 100
     - 3.0030
     - +3.73
     - beyond
   * - tt
     - 35
     - 250
     - 7.1478
     - +1.04
     - within
   * - tt
     - 100
     - 2.5
     - 0.0690
     - -1.93
     - beyond
   * - tt
     - 100
     - 5
     - 0.1315
     - -2.34
     - beyond
   * - tt
     - 100
     - 10
     - 0.3246
     - +14.05
     - beyond
   * - tt
     - 100
     - 25
     - 0.8870
     - +21.35
     - beyond
   * - tt
     - 100
     - 50
     - 1.5382
     - +5.33
     - beyond
   * - tt
     - 100
     - 100
     - 2.9982
     - +3.56
     - beyond
   * - tt
     - 100
     - 250
     - 7.1453
     - +1.01
     - within
   * - tt
     - 500
     - 2.5
     - 0.0456
     - -35.13
     - beyond
   * - tt
     - 500
     - 5
     - 0.0981
     - -27.16
     - beyond
   * - tt
     - 500
     - 10
     - 0.2675
     - -6.03
     - beyond
   * - tt
     - 500
     - 25
     - 0.8686
     - +18.84
     - beyond
   * - tt
     - 500
     - 50
     - 1.5149
     - +3.74
     - beyond
   * - tt
     - 500
     - 100
     - 2.9771
     - +2.83
     - within
   * - tt
     - 500
     - 250
     - 7.1254
     - +0.73
     - within
   * - ss_cold
     - 35
     - 2.5
     - 0.9690
     - -0.02
     - within
   * - ss_cold
     - 35
     - 5
     - 0.9744
     - -0.04
     - within
   * - ss_cold
     - 35
     - 10
     - 0.9758
     - -0.18
     - within
   * - ss_cold
     - 35
     - 25
     - 0.9736
     - +37.19
     - beyond
   * - ss_cold
     - 35
     - 50
     - 1.4819
     - +5.85
     - beyond
   * - ss_cold
     - 35
     - 100
     - 2.8621
     - +3.87
     - within
   * - ss_cold
     - 35
     - 250
     - 6.7573
     - +1.05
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
     - 0.9739
     - -0.09
     - within
   * - ss_cold
     - 100
     - 10
     - 0.9759
     - -0.17
     - within
   * - ss_cold
     - 100
     - 25
     - 0.9733
     - +37.14
     - beyond
   * - ss_cold
     - 100
     - 50
     - 1.4761
     - +5.43
     - beyond
   * - ss_cold
     - 100
     - 100
     - 2.8561
     - +3.65
     - within
   * - ss_cold
     - 100
     - 250
     - 6.7534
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
     - +37.37
     - beyond
   * - ss_cold
     - 500
     - 50
     - 1.4328
     - +2.34
     - within
   * - ss_cold
     - 500
     - 100
     - 2.8190
     - +2.31
     - within
   * - ss_cold
     - 500
     - 250
     - 6.7213
     - +0.52
     - within
   * - ff_hot
     - 35
     - 2.5
     - 0.1789
     - +4.70
     - within
   * - ff_hot
     - 35
     - 5
     - 0.3935
     - +12.79
     - beyond
   * - ff_hot
     - 35
     - 10
     - 0.4628
     - -0.34
     - within
   * - ff_hot
     - 35
     - 25
     - 0.9325
     - +17.52
     - beyond
   * - ff_hot
     - 35
     - 50
     - 1.6497
     - +5.07
     - beyond
   * - ff_hot
     - 35
     - 100
     - 3.2029
     - +3.33
     - within
   * - ff_hot
     - 35
     - 250
     - 7.5993
     - +0.66
     - within
   * - ff_hot
     - 100
     - 2.5
     - 0.1716
     - +0.39
     - within
   * - ff_hot
     - 100
     - 5
     - 0.3881
     - +11.26
     - beyond
   * - ff_hot
     - 100
     - 10
     - 0.4606
     - -0.81
     - within
   * - ff_hot
     - 100
     - 25
     - 0.9279
     - +16.94
     - beyond
   * - ff_hot
     - 100
     - 50
     - 1.6484
     - +4.99
     - beyond
   * - ff_hot
     - 100
     - 100
     - 3.2023
     - +3.32
     - within
   * - ff_hot
     - 100
     - 250
     - 7.5993
     - +0.66
     - within
   * - ff_hot
     - 500
     - 2.5
     - 0.1709
     - +0.00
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
     - -1.98
     - within
   * - ff_hot
     - 500
     - 25
     - 0.9208
     - +16.04
     - beyond
   * - ff_hot
     - 500
     - 50
     - 1.6402
     - +4.47
     - within
   * - ff_hot
     - 500
     - 100
     - 3.1946
     - +3.07
     - within
   * - ff_hot
     - 500
     - 250
     - 7.5925
     - +0.57
     - within
