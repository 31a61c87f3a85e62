.. ---------------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

=====================
Issrim design notes
=====================

Each note gives a failure met while designing, its cause and the fix. Figures
come from the schematic and from the block bench named in the note.

1 Bias
======

1.1 Plain mirrors drifted with drain voltage
    Plain nfet_01v8_lvt mirrors of L = 4 um gained about 7.5% per volt of drain
    voltage, so copies at 0.9 to 1.2 V read 2 to 4% high (bias_dc.sp, tt). Wide
    cascodes whose gates share the IBIAS node now hold every unit at the
    reference's 0.2 V drain, and each sink stays within 1% from 0.25 V to
    VDD - 0.3 V.

1.2 A separately biased cascode had a zero-current state
    Its bias came through the pfet mirror, which needs the cascoded feed to be
    on already. Tying the cascode gates to the IBIAS node removed that loop.

1.3 The pfet reference left too little headroom
    A pfet_01v8 diode of W/L = 1 needed 1.35 V of VSG at ss_cold, which left
    0.27 V for its feed at 1.62 V. Units of W/L = 16/2 put that node at 0.44 V.

1.4 The string sink sat at the edge of triode
    At the 0.2 V bottom of the trim string a plain unit had about 300 kOhm of
    output resistance, so vc at code 0 followed vs with a gain of 0.58. A
    weak-inversion copy raised the resistance to 2 to 3 MOhm and the gain to
    0.82.

1.5 The bleed came out at 50 nA
    Narrow pfets are stronger than their W/L suggests, so the first five-device
    stack gave 50 nA instead of about 30 nA. Eight series devices give 31.9 nA,
    within 0.7% over the three corners.

2 Trim DAC
==========

2.1 The first range put vc below its window
    With 6.4 kOhm units and a follower of W = 16 um, code 0 put vc at 0.08 V at
    ss_cold with vs at 1.1 V, under the 0.1 V floor. A follower of W = 32 um and
    5.4 kOhm units bring it to 0.145 V, at the cost of a range of 0.54 to 0.95 V
    below vs at tt instead of 0.55 to 1.05 V (trimdac_dc.sp).
