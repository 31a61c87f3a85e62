.. ---------------------------------------------------------------------------
.. crossings.rst   block figures at the corner crossings
.. ---------------------------------------------------------------------------
.. Written by tcl/crossings.tcl (make crossings). Do not edit by hand.

=======================
Issrim corner crossings
=======================

1 Block figures at the crossings
================================

The locked corners tie the passives to the process and the supply to the
temperature. Each block's shortest benches were therefore also run at the four
crossings that the ranges allow: ss_cold_nominal_rc (ss, -20 C, 1.62 V, nominal
resistors and capacitors), ff_hot_low_supply (ff, 85 C, 1.62 V, low resistors
and capacitors), ss_cold_rc_low (ss, -20 C, 1.62 V, low resistors and
capacitors) and ff_hot_rc_high (ff, 85 C, 1.98 V, high resistors and
capacitors). The table below gives every figure at each crossing with the
block's target, and a target counts as met only where it holds at all four.

.. list-table::
   :header-rows: 1
   :widths: 8 10 26 9 9 9 9 12 8

   * - Block
     - Bench
     - Figure
     - ss_cold_nominal_rc
     - ff_hot_low_supply
     - ss_cold_rc_low
     - ff_hot_rc_high
     - Target
     - Result
   * - bias
     - bias_dc
     - Bleed current, least from 0.3 V to VDD - 0.4 V (nA)
     - 32.086
     - 31.543
     - 32.086
     - 31.624
     - at least 20 nA
     - met
   * - bias
     - bias_dc
     - Bleed current, greatest from 0.3 V to VDD - 0.4 V (nA)
     - 32.168
     - 31.618
     - 32.168
     - 31.722
     - at most 50 nA
     - met
   * - bias
     - bias_dc
     - 5 uA sinks, spread from 0.25 V to VDD - 0.3 V (%)
     - 0.80493
     - 1.505
     - 0.80493
     - 1.505
     - at most 1 %
     - missed
   * - bias
     - bias_dc
     - Bias supply current with EN low (uA)
     - 1.0607e-05
     - 0.00014098
     - 1.0607e-05
     - 0.00015028
     - at most 1 uA
     - met
   * - gm
     - gm_dc
     - Gm at the pins, 40 uA/V within the resistor spread (uA/V)
     - 42.236
     - 42.3
     - 47.68
     - 34.166
     - at least 34.4, at most 45.6 uA/V
     - missed
   * - gm
     - gm_dc
     - Compression at 250 mV peak (%)
     - 0.24941
     - 0.30966
     - 0.36049
     - 0.15605
     - at most 0.3 %
     - missed
   * - gm
     - gm_dc
     - Tail VDS beyond saturation, least over the input range (mV)
     - 242.55
     - 461.46
     - 243.99
     - 818.49
     - at least 50 mV
     - met
   * - rect
     - rect_dc
     - Offset at ix (nA)
     - 1.4717
     - 0.63956
     - 1.5931
     - 0.35467
     - at most 25 nA
     - met
   * - rect
     - rect_dc
     - Half-wave gain difference (%)
     - 0.027842
     - 0.0062115
     - 0.030935
     - 0.0010383
     - at most 0.3 %
     - met
   * - rect
     - rect_tran
     - RMS at 500 kHz, 10 uA peak, against DC of both polarities (%)
     - 0.157
     - 0.57679
     - 0.1103
     - 0.55238
     - at most 0.5 %
     - missed
   * - rect
     - rect_tran
     - Zero crossing delay at 500 kHz, 10 uA peak (ns)
     - 89.55
     - 80.07
     - 86
     - 78.7
     - at most 10 ns
     - missed
   * - rect
     - rect_loop
     - Amplifier phase margin, least where a half conducts (deg)
     - 66.31
     - 49.374
     - 62.172
     - 58.888
     - at least 45 deg
     - met
   * - core
     - core_error
     - Core error after a null at the corner, Iw 10 uA, Ix 1 to 15 uA (uA)
     - 0.092577
     - 0.16464
     - 0.094504
     - 0.17586
     - at most 0.3 uA
     - met
   * - core
     - core_trim
     - Core error after trim by code, Iw 10 uA, Ix 1 to 15 uA (uA)
     - 0.19995
     - 0.27101
     - 0.1589
     - 0.12229
     - at most 0.3 uA
     - met
   * - core
     - core_error
     - Copy gate voltage at 22.5 uA (V)
     - 0.40918
     - 0.75834
     - 0.45379
     - 1.0386
     - at least 0.15 V
     - met
   * - core
     - core_error
     - M1 and its cascode, VDS beyond saturation at Ix 15 uA (mV)
     - 465.62
     - 348.65
     - 508.53
     - 351
     - at least 50 mV
     - met
   * - core
     - core_amp
     - Output amplifier phase margin, copies at 1 and 22.5 uA (deg)
     - 70.642
     - 74.278
     - 68.743
     - 75.921
     - at least 45 deg
     - met
   * - lpf
     - lpf_ac
     - Filter pole (Hz)
     - 926.88
     - 1114.7
     - 1231.1
     - 656.2
     - at least 461 Hz
     - met
   * - lpf
     - lpf_ac
     - Filter attenuation at 70 kHz (dB)
     - 37.581
     - 35.969
     - 35.105
     - 40.601
     - at least 35 dB
     - met
   * - trimdac
     - trimdac_dc
     - vc at codes 0 and 31, lower of the two (V)
     - 0.66967
     - 0.59708
     - 0.69883
     - 0.5395
     - at least 0.1 V
     - met
   * - trimdac
     - trimdac_dc
     - VDD - 0.2 V less vc at codes 0 and 31, higher of the two (V)
     - 0.5479
     - 0.63621
     - 0.5476
     - 0.9915
     - at least 0 V
     - met
   * - offsetdac
     - offsetdac_dc
     - Full-scale current of either sign (uA)
     - 0.56973
     - 0.58786
     - 0.56973
     - 0.59028
     - at least 0.54 uA
     - met

The figures are from the schematic. They were simulated by ``signoff sim`` of
benches/blocks/crossings.toml in ``make crossings`` of 2026-12-24 on commit
9a0a524, and its runs are kept in build/cross/sim/spec. A dash marks a run that
gave no figure.
