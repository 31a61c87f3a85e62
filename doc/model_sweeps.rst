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
     - -0.28
     - within
   * - tt
     - sine 35 kHz
     - 1.41
     - 176.78
     - -0.03
     - within
   * - tt
     - 2 tones, 40-80 kHz
     - 2.00
     - 125.00
     - +0.46
     - within
   * - tt
     - 3 tones, 40-120 kHz
     - 2.45
     - 102.06
     - +2.18
     - within
   * - tt
     - 4 tones, 40-160 kHz
     - 2.83
     - 88.39
     - +3.98
     - beyond
   * - tt
     - 6 tones, 40-240 kHz
     - 3.46
     - 72.17
     - +6.22
     - beyond
   * - tt
     - 8 tones, 40-320 kHz
     - 4.00
     - 62.50
     - +6.55
     - beyond
   * - tt
     - 12 tones, 40-480 kHz
     - 4.90
     - 51.03
     - +5.01
     - beyond
   * - tt
     - 25 tones, 40-280 kHz
     - 7.07
     - 35.36
     - +12.71
     - beyond
   * - tt
     - 47 tones, 40-500 kHz
     - 9.70
     - 25.79
     - +14.08
     - beyond
   * - tt
     - pulses 5 us, 50 kHz
     - 1.42
     - 176.48
     - -0.61
     - within
   * - tt
     - pulses 2.5 us, 50 kHz
     - 2.01
     - 124.58
     - -0.76
     - within
   * - tt
     - pulses 1.1 us, 50 kHz
     - 3.04
     - 82.29
     - +4.20
     - beyond
   * - tt
     - pulses 0.4 us, 50 kHz
     - 5.11
     - 48.95
     - -2.96
     - within
   * - tt
     - pulses 0.2 us, 50 kHz
     - 7.38
     - 33.85
     - -9.36
     - beyond
   * - tt
     - pulses 0.1 us, 50 kHz
     - 10.95
     - 22.83
     - -11.64
     - beyond
   * - tt
     - multicarrier, 36 carriers, seed 1
     - 3.02
     - 82.77
     - +4.09
     - beyond
   * - ss_cold
     - sine 500 kHz
     - 1.41
     - 176.78
     - -0.85
     - within
   * - ss_cold
     - sine 35 kHz
     - 1.41
     - 176.78
     - -0.34
     - within
   * - ss_cold
     - 2 tones, 40-80 kHz
     - 2.00
     - 125.00
     - +0.06
     - within
   * - ss_cold
     - 3 tones, 40-120 kHz
     - 2.45
     - 102.06
     - +1.02
     - within
   * - ss_cold
     - 4 tones, 40-160 kHz
     - 2.83
     - 88.39
     - +2.22
     - within
   * - ss_cold
     - 6 tones, 40-240 kHz
     - 3.46
     - 72.17
     - +3.08
     - within
   * - ss_cold
     - 8 tones, 40-320 kHz
     - 4.00
     - 62.50
     - +2.44
     - within
   * - ss_cold
     - 12 tones, 40-480 kHz
     - 4.90
     - 51.03
     - +1.69
     - within
   * - ss_cold
     - 25 tones, 40-280 kHz
     - 7.07
     - 35.36
     - +9.48
     - beyond
   * - ss_cold
     - 47 tones, 40-500 kHz
     - 9.70
     - 25.79
     - +7.81
     - beyond
   * - ss_cold
     - pulses 5 us, 50 kHz
     - 1.42
     - 176.48
     - -1.71
     - within
   * - ss_cold
     - pulses 2.5 us, 50 kHz
     - 2.01
     - 124.58
     - -2.18
     - within
   * - ss_cold
     - pulses 1.1 us, 50 kHz
     - 3.04
     - 82.29
     - +0.14
     - within
   * - ss_cold
     - pulses 0.4 us, 50 kHz
     - 5.11
     - 48.95
     - -6.95
     - beyond
   * - ss_cold
     - pulses 0.2 us, 50 kHz
     - 7.38
     - 33.85
     - -21.23
     - beyond
   * - ss_cold
     - pulses 0.1 us, 50 kHz
     - 10.95
     - 22.83
     - -18.22
     - beyond
   * - ss_cold
     - multicarrier, 36 carriers, seed 1
     - 3.02
     - 82.77
     - +3.04
     - within
   * - ff_hot
     - sine 500 kHz
     - 1.41
     - 176.78
     - -0.12
     - within
   * - ff_hot
     - sine 35 kHz
     - 1.41
     - 176.78
     - -0.04
     - within
   * - ff_hot
     - 2 tones, 40-80 kHz
     - 2.00
     - 125.00
     - +0.28
     - within
   * - ff_hot
     - 3 tones, 40-120 kHz
     - 2.45
     - 102.06
     - +1.56
     - within
   * - ff_hot
     - 4 tones, 40-160 kHz
     - 2.83
     - 88.39
     - +3.33
     - within
   * - ff_hot
     - 6 tones, 40-240 kHz
     - 3.46
     - 72.17
     - +5.80
     - beyond
   * - ff_hot
     - 8 tones, 40-320 kHz
     - 4.00
     - 62.50
     - +6.31
     - beyond
   * - ff_hot
     - 12 tones, 40-480 kHz
     - 4.90
     - 51.03
     - +5.28
     - beyond
   * - ff_hot
     - 25 tones, 40-280 kHz
     - 7.07
     - 35.36
     - +9.14
     - beyond
   * - ff_hot
     - 47 tones, 40-500 kHz
     - 9.70
     - 25.79
     - +11.59
     - beyond
   * - ff_hot
     - pulses 5 us, 50 kHz
     - 1.42
     - 176.48
     - -0.41
     - within
   * - ff_hot
     - pulses 2.5 us, 50 kHz
     - 2.01
     - 124.58
     - -1.22
     - within
   * - ff_hot
     - pulses 1.1 us, 50 kHz
     - 3.04
     - 82.29
     - +3.86
     - within
   * - ff_hot
     - pulses 0.4 us, 50 kHz
     - 5.11
     - 48.95
     - -5.94
     - beyond
   * - ff_hot
     - pulses 0.2 us, 50 kHz
     - 7.38
     - 33.85
     - -9.18
     - beyond
   * - ff_hot
     - pulses 0.1 us, 50 kHz
     - 10.95
     - 22.83
     - -10.18
     - beyond
   * - ff_hot
     - multicarrier, 36 carriers, seed 1
     - 3.02
     - 82.77
     - +3.90
     - within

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
     - 0.0627
     - +1.94
     - within
   * - tt
     - 35
     - 5
     - 0.1389
     - +3.49
     - beyond
   * - tt
     - 35
     - 10
     - 0.3396
     - +17.15
     - beyond
   * - tt
     - 35
     - 25
     - 0.8101
     - +8.80
     - beyond
   * - tt
     - 35
     - 50
     - 1.5579
     - +5.07
     - beyond
   * - tt
     - 35
     - 100
     - 3.0094
     - +2.91
     - within
   * - tt
     - 35
     - 250
     - 7.0702
     - -0.03
     - within
   * - tt
     - 100
     - 2.5
     - 0.0595
     - -3.33
     - beyond
   * - tt
     - 100
     - 5
     - 0.1344
     - +0.17
     - within
   * - tt
     - 100
     - 10
     - 0.3391
     - +16.96
     - beyond
   * - tt
     - 100
     - 25
     - 0.8084
     - +8.57
     - beyond
   * - tt
     - 100
     - 50
     - 1.5562
     - +4.95
     - beyond
   * - tt
     - 100
     - 100
     - 3.0078
     - +2.85
     - within
   * - tt
     - 100
     - 250
     - 7.0692
     - -0.04
     - within
   * - tt
     - 500
     - 2.5
     - 0.0455
     - -26.03
     - beyond
   * - tt
     - 500
     - 5
     - 0.0994
     - -25.96
     - beyond
   * - tt
     - 500
     - 10
     - 0.2797
     - -3.52
     - beyond
   * - tt
     - 500
     - 25
     - 0.7791
     - +4.64
     - beyond
   * - tt
     - 500
     - 50
     - 1.5326
     - +3.36
     - beyond
   * - tt
     - 500
     - 100
     - 2.9877
     - +2.17
     - within
   * - tt
     - 500
     - 250
     - 7.0523
     - -0.28
     - within
   * - ss_cold
     - 35
     - 2.5
     - 0.0707
     - +1.38
     - within
   * - ss_cold
     - 35
     - 5
     - 0.1597
     - +11.53
     - beyond
   * - ss_cold
     - 35
     - 10
     - 0.3557
     - +20.98
     - beyond
   * - ss_cold
     - 35
     - 25
     - 0.7992
     - +9.46
     - beyond
   * - ss_cold
     - 35
     - 50
     - 1.5095
     - +5.17
     - beyond
   * - ss_cold
     - 35
     - 100
     - 2.8791
     - +2.58
     - within
   * - ss_cold
     - 35
     - 250
     - 6.6544
     - -0.34
     - within
   * - ss_cold
     - 100
     - 2.5
     - 0.0627
     - -10.11
     - beyond
   * - ss_cold
     - 100
     - 5
     - 0.1553
     - +8.43
     - beyond
   * - ss_cold
     - 100
     - 10
     - 0.3547
     - +20.64
     - beyond
   * - ss_cold
     - 100
     - 25
     - 0.7958
     - +9.01
     - beyond
   * - ss_cold
     - 100
     - 50
     - 1.5060
     - +4.92
     - beyond
   * - ss_cold
     - 100
     - 100
     - 2.8759
     - +2.47
     - within
   * - ss_cold
     - 100
     - 250
     - 6.6519
     - -0.37
     - within
   * - ss_cold
     - 500
     - 2.5
     - 0.0336
     - -51.78
     - beyond
   * - ss_cold
     - 500
     - 5
     - 0.0661
     - -53.82
     - beyond
   * - ss_cold
     - 500
     - 10
     - 0.2437
     - -17.10
     - beyond
   * - ss_cold
     - 500
     - 25
     - 0.7366
     - +0.90
     - within
   * - ss_cold
     - 500
     - 50
     - 1.4591
     - +1.66
     - within
   * - ss_cold
     - 500
     - 100
     - 2.8373
     - +1.10
     - within
   * - ss_cold
     - 500
     - 250
     - 6.6203
     - -0.85
     - within
   * - ff_hot
     - 35
     - 2.5
     - 0.4749
     - +0.00
     - within
   * - ff_hot
     - 35
     - 5
     - 0.4756
     - +0.01
     - within
   * - ff_hot
     - 35
     - 10
     - 0.4796
     - +0.06
     - within
   * - ff_hot
     - 35
     - 25
     - 0.9471
     - +17.76
     - beyond
   * - ff_hot
     - 35
     - 50
     - 1.6617
     - +4.71
     - within
   * - ff_hot
     - 35
     - 100
     - 3.2099
     - +2.84
     - within
   * - ff_hot
     - 35
     - 250
     - 7.5465
     - -0.04
     - within
   * - ff_hot
     - 100
     - 2.5
     - 0.4749
     - -0.00
     - within
   * - ff_hot
     - 100
     - 5
     - 0.4756
     - +0.00
     - within
   * - ff_hot
     - 100
     - 10
     - 0.4795
     - +0.04
     - within
   * - ff_hot
     - 100
     - 25
     - 0.9477
     - +17.83
     - beyond
   * - ff_hot
     - 100
     - 50
     - 1.6613
     - +4.69
     - within
   * - ff_hot
     - 100
     - 100
     - 3.2096
     - +2.84
     - within
   * - ff_hot
     - 100
     - 250
     - 7.5465
     - -0.04
     - within
   * - ff_hot
     - 500
     - 2.5
     - 0.4749
     - -0.00
     - within
   * - ff_hot
     - 500
     - 5
     - 0.4755
     - -0.02
     - within
   * - ff_hot
     - 500
     - 10
     - 0.4790
     - -0.07
     - within
   * - ff_hot
     - 500
     - 25
     - 0.9429
     - +17.25
     - beyond
   * - ff_hot
     - 500
     - 50
     - 1.6545
     - +4.25
     - within
   * - ff_hot
     - 500
     - 100
     - 3.2034
     - +2.64
     - within
   * - ff_hot
     - 500
     - 250
     - 7.5405
     - -0.12
     - within
