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

2.2 The follower's body effect ate the lower end of the range
    The core's null falls where vs - vc is 0.55 to 0.66 V over process, and
    mismatch samples need less. With its bulk on VSS the follower alone dropped
    0.54 V at tt, so code 31 could not go below that. The follower now sits in
    its own p-well with its body on its source (VGS of 0.42 V at tt), and the
    unit grew to 6.5 kOhm, for a range of about 0.43 to 0.94 V at tt.

3 Signal front end
==================

3.1 The input pair compressed 0.62%
    With 1:4 dividers and a pair of W/L = 80/1, 1/gm took too large a share of
    the degeneration. A weak-inversion pair of W/L = 240/0.5 and 1:3 dividers,
    which the headroom at ss_cold allows, give 0.24% (gm_dc.sp, tt).

3.2 A pfet rectifier half did not fit at 1.62 V
    A pfet class-B half, pfet followers and resistor or Monticelli batteries all
    needed more than the 1.62 V supply at ss_cold. Both halves are nfets, and
    the negative half reaches the summing node through isp and the input
    mirror.

3.3 Voltage drive of the class-B gates made the loop gain follow the signal
    The class-B transconductance spans over a factor of 100 across the signal
    range, so the rectifier loop was unstable at 15 uA or very slow at 0.1 uA.
    The amplifier now drives each half as a current through a small diode stack,
    so a width ratio sets the gain.

3.4 The steering node had 35 to 40 degrees of margin at 0.1 uA
    Smaller devices on the steering node and a lead resistor in series with its
    capacitor raise the least margin to about 60 degrees (rect_loop).

3.5 A fixed-bias cascode split the copy from its diode
    The copy's drain sat 0.2 V below the diode's, which cost 3% through the
    diode's output conductance. The copy cascode is now gated like the class-B
    device, so the two drains match.

3.6 A well tied to its source leaked from the idle half
    The steering pfet's well, tied to its source, was forward-biased when that
    node fell below the gate stack. The well now goes to VDD.

3.7 The standing-current replica ran in triode
    At a VDS of 0.06 V it under-cancelled by 8%. A pfet diode from VDD now holds
    its drain.

3.8 Scaled resistor lengths gave a 2.3% ratio error
    The head resistance of res_high_po does not scale with length, so copy
    resistors are now identical units, two for the diode and one for the copy.

3.9 The summing node floated with no bias
    At ff_hot the floating node turned the output on and drew 2.3 mA. A
    bias-loss detector pulls it to VDD.

3.10 Larger output devices slowed the crossings
    They removed the compression at ss_cold but raised the sine-against-DC
    error at tt from 0.09% to 0.48%, so they were reverted. The crossing takes
    80 to 97 ns at 1 uA (rect_tran.sp), against a block target of 10 ns.

3.11 Shared bench bias read a wrong Gm
    Three gm and rect chains on one set of bias sources read Gm as 28 uA/V.
    Each chain now has its own bias.

4 Core
======

4.1 A pfet between the upper loop gates latched
    With the Iout/2 copy injected at the pfet's source and drawn through it, the
    injection was positive feedback and the pfet saturated, so the operating
    point settled at Iout near 84 uA. The kit's loop error at high Ix also has
    the opposite sign to the one assumed: moderate inversion leaves Iout about
    0.35 uA high at Ix = 15 uA, so the correction must lower Iout. Trimmed
    nfet_01v8_lvt degeneration under M1 and its replicas now does this with
    negative feedback, and a pfet near its threshold (VSG of 1.1 to 1.2 V) would
    have put vc below 0.1 V at ss_cold anyway.

4.2 M2 on VDD moved Iout with the supply
    With its drain on VDD, drain-induced barrier lowering in M2 moved Iout by
    0.4 uA at Ix = 15 uA between 1.62 and 1.98 V. M2 is now a diode on the upper
    right gate, so its VDS equals that of M3 and M4.

4.3 Replica drains did not match
    M1 and its replicas had different drain voltages, and cascodes gated from
    the upper loop gate left no headroom at ss_cold, because pfet_01v8 needs
    1.05 to 1.2 V of VSG. The cascodes are now gated from the vs bias stack and
    the pfet mirror gate is level-shifted by an nfet follower.

4.4 Narrow pfet mirrors railed the copy gate
    Mirror units of W/L = 20 drove the copy gate to the rail and starved the
    replica cascode at ss_cold. Units of W/L = 80, copies of W = 400 um and
    cascode gates on VSS fixed it.

4.5 Output amplifier offset followed its output level
    A mirror in weak inversion moved the offset by 4 mV per volt of output
    (drain-induced barrier lowering). A 1 uA fold and a strong-inversion mirror
    hold the offset under 0.35 mV.

4.6 Output amplifier margin was 21 degrees
    At 22.5 uA the mirror pole near 3 MHz sat under a 22 MHz crossover. Small
    mirror devices and 1.8 pF of MIM at the copy gate give 70 degrees
    (out_loop, tt).

4.7 Short switches leaked into the Iw mirror
    Minimum-length TEST and power-down switches leaked 56 nA at ff_hot, which
    cut the Iw copies by 0.5%. Every such switch now has L = 1 um.

4.8 The vs stack starved its source
    At 1.54 V the vs bias stack left its pfet source too little headroom at
    1.62 V, which moved vc by 60 mV and Iout by 0.56 uA. The stack now sits near
    1.33 V at tt.

4.9 The pfet trim drifted with temperature
    Near threshold the pfet's resistance drifted far more than the loop
    devices'. The nfet degeneration, whose gate follows the vs stack and so the
    lvt threshold, tracks the loop, and a fixed 1.8% short Iout/2 copy carries
    the part of the correction that need not be trimmed.

4.10 The Iw switch dropped 0.3 V
    An nfet of W/L = 2/1 in the Iw path dropped 0.3 V at 15 to 20 uA at
    ss_cold. It is now W = 8 um.

4.11 Moderate inversion raised Iout at low Ix
    Iout came out 0.6 to 0.9 uA high at low Ix. A fixed 8.8% of Iw is sourced
    into the source of M1's cascode, so RL carries that much less, and 8.8% more
    of Iw/2 enters the loop to level the slope. The first of these also lowers
    the gain of the converter slightly (15 uA of DC Ix gives 14.7 uA).

4.12 RL of 20 kOhm clipped at the trim point at ss_cold
    With the resistors high at ss_cold, 22.5 uA across three RL units pulled vl
    low enough to take M1's cascode out of saturation. The core error jumped from
    0.01 uA at Ix = 14 uA to 0.45 uA at 15 uA (core_error, ss_cold). RL and each
    copy's source resistor are now two units (13.3 kOhm), which gives 0.12 uA.

5 Benches
=========

5.1 The transient started from zero input
    ngspice takes a transient's operating point from the sources' DC values,
    not from their values at time zero, so the first RMS runs started from the
    bleed level and needed 700 us to settle. The bench now sets the DC values to
    the positive DC input of equal RMS before the transient, which starts the
    loop near its final state and lets averaging begin at 350 us.

5.2 The noise bench read 44 uA
    onoise_total in ngspice's noise2 plot is already an rms value, and the first
    bench took its square root again. It now reads 2.3 nA at worst (noise,
    ff_hot).

5.3 A recovered operating point was taken as a failure
    At ff_hot dynamic gmin stepping fails and true gmin stepping then finds the
    operating point. The session treated the first warning as a failed run. It
    now accepts the warning only where a later stepping completed, and still
    fails on an operating point that falls back to a transient one.
