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
     - +2.39
     - within
   * - tt
     - 3 tones, 40-120 kHz
     - 2.45
     - 102.06
     - +5.93
     - beyond
   * - tt
     - 4 tones, 40-160 kHz
     - 2.83
     - 88.39
     - +9.60
     - beyond
   * - tt
     - 6 tones, 40-240 kHz
     - 3.46
     - 72.17
     - +15.32
     - beyond
   * - tt
     - 8 tones, 40-320 kHz
     - 4.00
     - 62.50
     - +18.50
     - beyond
   * - tt
     - 12 tones, 40-480 kHz
     - 4.90
     - 51.03
     - +21.38
     - beyond
   * - tt
     - 25 tones, 40-280 kHz
     - 7.07
     - 35.36
     - +39.12
     - beyond
   * - tt
     - 47 tones, 40-500 kHz
     - 9.70
     - 25.79
     - +50.74
     - beyond
   * - tt
     - pulses 5 us, 50 kHz
     - 1.42
     - 176.48
     - +1.18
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
     - +13.05
     - beyond
   * - tt
     - pulses 0.4 us, 50 kHz
     - 5.11
     - 48.95
     - +13.32
     - beyond
   * - tt
     - pulses 0.2 us, 50 kHz
     - 7.38
     - 33.85
     - +13.69
     - beyond
   * - tt
     - pulses 0.1 us, 50 kHz
     - 10.95
     - 22.83
     - -0.96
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
     - +1.06
     - within
   * - ss_cold
     - 2 tones, 40-80 kHz
     - 2.00
     - 125.00
     - +2.71
     - within
   * - ss_cold
     - 3 tones, 40-120 kHz
     - 2.45
     - 102.06
     - +6.84
     - beyond
   * - ss_cold
     - 4 tones, 40-160 kHz
     - 2.83
     - 88.39
     - +10.82
     - beyond
   * - ss_cold
     - 6 tones, 40-240 kHz
     - 3.46
     - 72.17
     - +16.93
     - beyond
   * - ss_cold
     - 8 tones, 40-320 kHz
     - 4.00
     - 62.50
     - +20.54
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
     - +42.90
     - beyond
   * - ss_cold
     - 47 tones, 40-500 kHz
     - 9.70
     - 25.79
     - +53.72
     - beyond
   * - ss_cold
     - pulses 5 us, 50 kHz
     - 1.42
     - 176.48
     - +0.99
     - within
   * - ss_cold
     - pulses 2.5 us, 50 kHz
     - 2.01
     - 124.58
     - +3.69
     - within
   * - ss_cold
     - pulses 1.1 us, 50 kHz
     - 3.04
     - 82.29
     - +14.99
     - beyond
   * - ss_cold
     - pulses 0.4 us, 50 kHz
     - 5.11
     - 48.95
     - +16.08
     - beyond
   * - ss_cold
     - pulses 0.2 us, 50 kHz
     - 7.38
     - 33.85
     - +15.36
     - beyond
   * - ss_cold
     - pulses 0.1 us, 50 kHz
     - 10.95
     - 22.83
     - +0.11
     - within
   * - ss_cold
     - multicarrier, 36 carriers, seed 1
     - 3.02
     - 82.77
     - +7.04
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
     - +0.69
     - within
   * - ff_hot
     - 2 tones, 40-80 kHz
     - 2.00
     - 125.00
     - +1.75
     - within
   * - ff_hot
     - 3 tones, 40-120 kHz
     - 2.45
     - 102.06
     - +3.86
     - within
   * - ff_hot
     - 4 tones, 40-160 kHz
     - 2.83
     - 88.39
     - +6.83
     - beyond
   * - ff_hot
     - 6 tones, 40-240 kHz
     - 3.46
     - 72.17
     - +11.62
     - beyond
   * - ff_hot
     - 8 tones, 40-320 kHz
     - 4.00
     - 62.50
     - +13.85
     - beyond
   * - ff_hot
     - 12 tones, 40-480 kHz
     - 4.90
     - 51.03
     - +15.39
     - beyond
   * - ff_hot
     - 25 tones, 40-280 kHz
     - 7.07
     - 35.36
     - +24.68
     - beyond
   * - ff_hot
     - 47 tones, 40-500 kHz
     - 9.70
     - 25.79
     - +29.91
     - beyond
   * - ff_hot
     - pulses 5 us, 50 kHz
     - 1.42
     - 176.48
     - +0.80
     - within
   * - ff_hot
     - pulses 2.5 us, 50 kHz
     - 2.01
     - 124.58
     - +2.37
     - within
   * - ff_hot
     - pulses 1.1 us, 50 kHz
     - 3.04
     - 82.29
     - +9.49
     - beyond
   * - ff_hot
     - pulses 0.4 us, 50 kHz
     - 5.11
     - 48.95
     - +6.17
     - beyond
   * - ff_hot
     - pulses 0.2 us, 50 kHz
     - 7.38
     - 33.85
     - +2.78
     - within
   * - ff_hot
     - pulses 0.1 us, 50 kHz
     - 10.95
     - 22.83
     - -6.57
     - beyond
   * - ff_hot
     - multicarrier, 36 carriers, seed 1
     - 3.02
     - 82.77
     - +5.49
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
     - 0.0618
     - -6.39
     - beyond
   * - tt
     - 35
     - 5
     - 0.1364
     - +0.96
     - beyond
   * - tt
     - 35
     - 10
     - 0.3300
     - +15.84
     - beyond
   * - tt
     - 35
     - 25
     - 0.8921
     - +22.04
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
     - 3.0036
     - +3.75
     - beyond
   * - tt
     - 35
     - 250
     - 7.1489
     - +1.06
     - within
   * - tt
     - 100
     - 2.5
     - 0.0587
     - -11.12
     - beyond
   * - tt
     - 100
     - 5
     - 0.1315
     - -2.61
     - beyond
   * - tt
     - 100
     - 10
     - 0.3246
     - +13.96
     - beyond
   * - tt
     - 100
     - 25
     - 0.8868
     - +21.32
     - beyond
   * - tt
     - 100
     - 50
     - 1.5380
     - +5.32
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
     - 0.0452
     - -31.52
     - beyond
   * - tt
     - 500
     - 5
     - 0.0981
     - -27.38
     - beyond
   * - tt
     - 500
     - 10
     - 0.2675
     - -6.09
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
     - 0.4729
     - +0.06
     - within
   * - ss_cold
     - 35
     - 5
     - 0.4728
     - +2.87
     - within
   * - ss_cold
     - 35
     - 10
     - 0.4740
     - +0.13
     - within
   * - ss_cold
     - 35
     - 25
     - 0.8667
     - +22.18
     - beyond
   * - ss_cold
     - 35
     - 50
     - 1.4818
     - +5.83
     - beyond
   * - ss_cold
     - 35
     - 100
     - 2.8622
     - +3.87
     - within
   * - ss_cold
     - 35
     - 250
     - 6.7577
     - +1.06
     - within
   * - ss_cold
     - 100
     - 2.5
     - 0.4728
     - +0.03
     - within
   * - ss_cold
     - 100
     - 5
     - 0.4723
     - +2.77
     - within
   * - ss_cold
     - 100
     - 10
     - 0.4733
     - -0.03
     - within
   * - ss_cold
     - 100
     - 25
     - 0.8620
     - +21.51
     - beyond
   * - ss_cold
     - 100
     - 50
     - 1.4761
     - +5.42
     - beyond
   * - ss_cold
     - 100
     - 100
     - 2.8560
     - +3.65
     - within
   * - ss_cold
     - 100
     - 250
     - 6.7535
     - +1.00
     - within
   * - ss_cold
     - 500
     - 2.5
     - 0.4730
     - +0.09
     - within
   * - ss_cold
     - 500
     - 5
     - 0.4727
     - +2.85
     - within
   * - ss_cold
     - 500
     - 10
     - 0.4727
     - -0.14
     - within
   * - ss_cold
     - 500
     - 25
     - 0.8261
     - +16.45
     - beyond
   * - ss_cold
     - 500
     - 50
     - 1.4328
     - +2.33
     - within
   * - ss_cold
     - 500
     - 100
     - 2.8190
     - +2.30
     - within
   * - ss_cold
     - 500
     - 250
     - 6.7213
     - +0.51
     - within
   * - ff_hot
     - 35
     - 2.5
     - 0.1714
     - +0.27
     - within
   * - ff_hot
     - 35
     - 5
     - 0.2593
     - +45.48
     - beyond
   * - ff_hot
     - 35
     - 10
     - 0.4613
     - +8.55
     - beyond
   * - ff_hot
     - 35
     - 25
     - 0.9337
     - +17.66
     - beyond
   * - ff_hot
     - 35
     - 50
     - 1.6517
     - +5.20
     - beyond
   * - ff_hot
     - 35
     - 100
     - 3.2056
     - +3.42
     - within
   * - ff_hot
     - 35
     - 250
     - 7.6020
     - +0.69
     - within
   * - ff_hot
     - 100
     - 2.5
     - 0.1714
     - +0.29
     - within
   * - ff_hot
     - 100
     - 5
     - 0.2557
     - +43.48
     - beyond
   * - ff_hot
     - 100
     - 10
     - 0.4566
     - +7.45
     - beyond
   * - ff_hot
     - 100
     - 25
     - 0.9268
     - +16.79
     - beyond
   * - ff_hot
     - 100
     - 50
     - 1.6481
     - +4.97
     - beyond
   * - ff_hot
     - 100
     - 100
     - 3.2031
     - +3.34
     - within
   * - ff_hot
     - 100
     - 250
     - 7.6014
     - +0.68
     - within
   * - ff_hot
     - 500
     - 2.5
     - 0.1709
     - -0.02
     - within
   * - ff_hot
     - 500
     - 5
     - 0.2118
     - +18.86
     - beyond
   * - ff_hot
     - 500
     - 10
     - 0.4402
     - +3.59
     - within
   * - ff_hot
     - 500
     - 25
     - 0.9207
     - +16.03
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
     - 3.1944
     - +3.06
     - within
   * - ff_hot
     - 500
     - 250
     - 7.5922
     - +0.56
     - within
