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

- tt: `model/issrim_tt.svh`, tt, model bench of signoff/issrim.toml, 2026-12-26.
- ss_cold: `model/issrim_ss_cold.svh`, ss_cold, model bench of signoff/issrim.toml, 2026-12-26.
- ff_hot: `model/issrim_ff_hot.svh`, ff_hot, model bench of signoff/issrim.toml, 2026-12-26.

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
     - +5.86
     - beyond
   * - tt
     - 4 tones, 40-160 kHz
     - 2.83
     - 88.39
     - +9.51
     - beyond
   * - tt
     - 6 tones, 40-240 kHz
     - 3.46
     - 72.17
     - +15.25
     - beyond
   * - tt
     - 8 tones, 40-320 kHz
     - 4.00
     - 62.50
     - +18.45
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
     - +38.14
     - beyond
   * - tt
     - 47 tones, 40-500 kHz
     - 9.70
     - 25.79
     - +50.08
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
     - +3.26
     - beyond
   * - tt
     - pulses 1.1 us, 50 kHz
     - 3.04
     - 82.29
     - +13.10
     - beyond
   * - tt
     - pulses 0.4 us, 50 kHz
     - 5.11
     - 48.95
     - +13.41
     - beyond
   * - tt
     - pulses 0.2 us, 50 kHz
     - 7.38
     - 33.85
     - +13.89
     - beyond
   * - tt
     - pulses 0.1 us, 50 kHz
     - 10.95
     - 22.83
     - -0.67
     - within
   * - tt
     - multicarrier, 36 carriers, seed 1
     - 3.02
     - 82.77
     - +6.56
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
     - +1.04
     - within
   * - ss_cold
     - 2 tones, 40-80 kHz
     - 2.00
     - 125.00
     - +2.67
     - within
   * - ss_cold
     - 3 tones, 40-120 kHz
     - 2.45
     - 102.06
     - +6.76
     - beyond
   * - ss_cold
     - 4 tones, 40-160 kHz
     - 2.83
     - 88.39
     - +10.71
     - beyond
   * - ss_cold
     - 6 tones, 40-240 kHz
     - 3.46
     - 72.17
     - +16.81
     - beyond
   * - ss_cold
     - 8 tones, 40-320 kHz
     - 4.00
     - 62.50
     - +20.44
     - beyond
   * - ss_cold
     - 12 tones, 40-480 kHz
     - 4.90
     - 51.03
     - +23.39
     - beyond
   * - ss_cold
     - 25 tones, 40-280 kHz
     - 7.07
     - 35.36
     - +41.83
     - beyond
   * - ss_cold
     - 47 tones, 40-500 kHz
     - 9.70
     - 25.79
     - +52.84
     - beyond
   * - ss_cold
     - pulses 5 us, 50 kHz
     - 1.42
     - 176.48
     - +0.97
     - within
   * - ss_cold
     - pulses 2.5 us, 50 kHz
     - 2.01
     - 124.58
     - +3.66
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
     - +16.03
     - beyond
   * - ss_cold
     - pulses 0.2 us, 50 kHz
     - 7.38
     - 33.85
     - +15.38
     - beyond
   * - ss_cold
     - pulses 0.1 us, 50 kHz
     - 10.95
     - 22.83
     - +7.44
     - beyond
   * - ss_cold
     - multicarrier, 36 carriers, seed 1
     - 3.02
     - 82.77
     - +7.02
     - beyond
   * - ff_hot
     - sine 500 kHz
     - 1.41
     - 176.78
     - +0.60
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
     - +1.70
     - within
   * - ff_hot
     - 3 tones, 40-120 kHz
     - 2.45
     - 102.06
     - +3.67
     - within
   * - ff_hot
     - 4 tones, 40-160 kHz
     - 2.83
     - 88.39
     - +6.49
     - beyond
   * - ff_hot
     - 6 tones, 40-240 kHz
     - 3.46
     - 72.17
     - +11.13
     - beyond
   * - ff_hot
     - 8 tones, 40-320 kHz
     - 4.00
     - 62.50
     - +13.32
     - beyond
   * - ff_hot
     - 12 tones, 40-480 kHz
     - 4.90
     - 51.03
     - +14.97
     - beyond
   * - ff_hot
     - 25 tones, 40-280 kHz
     - 7.07
     - 35.36
     - +21.26
     - beyond
   * - ff_hot
     - 47 tones, 40-500 kHz
     - 9.70
     - 25.79
     - +26.40
     - beyond
   * - ff_hot
     - pulses 5 us, 50 kHz
     - 1.42
     - 176.48
     - +0.81
     - within
   * - ff_hot
     - pulses 2.5 us, 50 kHz
     - 2.01
     - 124.58
     - +2.30
     - within
   * - ff_hot
     - pulses 1.1 us, 50 kHz
     - 3.04
     - 82.29
     - +9.36
     - beyond
   * - ff_hot
     - pulses 0.4 us, 50 kHz
     - 5.11
     - 48.95
     - +6.44
     - beyond
   * - ff_hot
     - pulses 0.2 us, 50 kHz
     - 7.38
     - 33.85
     - +3.26
     - within
   * - ff_hot
     - pulses 0.1 us, 50 kHz
     - 10.95
     - 22.83
     - -5.75
     - beyond
   * - ff_hot
     - multicarrier, 36 carriers, seed 1
     - 3.02
     - 82.77
     - +5.48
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
     - 0.0616
     - -3.23
     - beyond
   * - tt
     - 35
     - 5
     - 0.1357
     - +1.20
     - beyond
   * - tt
     - 35
     - 10
     - 0.3294
     - +16.07
     - beyond
   * - tt
     - 35
     - 25
     - 0.8926
     - +22.45
     - beyond
   * - tt
     - 35
     - 50
     - 1.5415
     - +5.73
     - beyond
   * - tt
     - 35
     - 100
     - 3.0019
     - +3.76
     - beyond
   * - tt
     - 35
     - 250
     - 7.1473
     - +1.04
     - within
   * - tt
     - 100
     - 2.5
     - 0.0585
     - -8.10
     - beyond
   * - tt
     - 100
     - 5
     - 0.1309
     - -2.39
     - beyond
   * - tt
     - 100
     - 10
     - 0.3246
     - +14.39
     - beyond
   * - tt
     - 100
     - 25
     - 0.8868
     - +21.65
     - beyond
   * - tt
     - 100
     - 50
     - 1.5368
     - +5.41
     - beyond
   * - tt
     - 100
     - 100
     - 2.9970
     - +3.59
     - beyond
   * - tt
     - 100
     - 250
     - 7.1447
     - +1.01
     - within
   * - tt
     - 500
     - 2.5
     - 0.0451
     - -29.17
     - beyond
   * - tt
     - 500
     - 5
     - 0.0977
     - -27.18
     - beyond
   * - tt
     - 500
     - 10
     - 0.2674
     - -5.76
     - beyond
   * - tt
     - 500
     - 25
     - 0.8685
     - +19.13
     - beyond
   * - tt
     - 500
     - 50
     - 1.5136
     - +3.81
     - beyond
   * - tt
     - 500
     - 100
     - 2.9759
     - +2.86
     - within
   * - tt
     - 500
     - 250
     - 7.1248
     - +0.72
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
     - 0.9741
     - -0.07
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
     - 0.9737
     - +37.34
     - beyond
   * - ss_cold
     - 35
     - 50
     - 1.4817
     - +5.86
     - beyond
   * - ss_cold
     - 35
     - 100
     - 2.8616
     - +3.86
     - within
   * - ss_cold
     - 35
     - 250
     - 6.7564
     - +1.04
     - within
   * - ss_cold
     - 100
     - 2.5
     - 0.9670
     - -0.22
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
     - +37.29
     - beyond
   * - ss_cold
     - 100
     - 50
     - 1.4759
     - +5.45
     - beyond
   * - ss_cold
     - 100
     - 100
     - 2.8559
     - +3.65
     - within
   * - ss_cold
     - 100
     - 250
     - 6.7529
     - +0.99
     - within
   * - ss_cold
     - 500
     - 2.5
     - 0.9538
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
     - +37.52
     - beyond
   * - ss_cold
     - 500
     - 50
     - 1.4325
     - +2.35
     - within
   * - ss_cold
     - 500
     - 100
     - 2.8187
     - +2.31
     - within
   * - ss_cold
     - 500
     - 250
     - 6.7210
     - +0.51
     - within
   * - ff_hot
     - 35
     - 2.5
     - 0.1722
     - +66.20
     - beyond
   * - ff_hot
     - 35
     - 5
     - 0.1797
     - +5.06
     - beyond
   * - ff_hot
     - 35
     - 10
     - 0.3936
     - +23.70
     - beyond
   * - ff_hot
     - 35
     - 25
     - 0.9325
     - +18.01
     - beyond
   * - ff_hot
     - 35
     - 50
     - 1.6447
     - +5.10
     - beyond
   * - ff_hot
     - 35
     - 100
     - 3.1972
     - +3.39
     - within
   * - ff_hot
     - 35
     - 250
     - 7.5968
     - +0.69
     - within
   * - ff_hot
     - 100
     - 2.5
     - 0.1696
     - +63.67
     - beyond
   * - ff_hot
     - 100
     - 5
     - 0.1771
     - +3.55
     - within
   * - ff_hot
     - 100
     - 10
     - 0.3911
     - +22.93
     - beyond
   * - ff_hot
     - 100
     - 25
     - 0.9277
     - +17.41
     - beyond
   * - ff_hot
     - 100
     - 50
     - 1.6433
     - +5.01
     - beyond
   * - ff_hot
     - 100
     - 100
     - 3.1966
     - +3.37
     - within
   * - ff_hot
     - 100
     - 250
     - 7.5967
     - +0.69
     - within
   * - ff_hot
     - 500
     - 2.5
     - 0.1282
     - +23.75
     - beyond
   * - ff_hot
     - 500
     - 5
     - 0.1710
     - -0.02
     - within
   * - ff_hot
     - 500
     - 10
     - 0.3740
     - +17.54
     - beyond
   * - ff_hot
     - 500
     - 25
     - 0.9206
     - +16.51
     - beyond
   * - ff_hot
     - 500
     - 50
     - 1.6351
     - +4.48
     - within
   * - ff_hot
     - 500
     - 100
     - 3.1888
     - +3.12
     - within
   * - ff_hot
     - 500
     - 250
     - 7.5899
     - +0.60
     - within
