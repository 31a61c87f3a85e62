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

2.3 Equal string units gave steps that grew along the code
    The trimmed device's conductance follows vc, so its drop, and with it Iout,
    moves hyperbolically with the code. Equal units gave steps of a few tens of
    nA at one end of a span wide enough for the mismatch samples and well over
    0.2 uA at the other. The units are now tapered from 1.77 to 13.92 um of
    length, so the step of Iout per code at the trim point stays near 0.11 to
    0.17 uA over the codes that samples take (step_max_ua of core_error).

2.4 The offset DAC's fingered units left the model's valid range
    The offset DAC's bits were first written as one device of 2 to 16 fingers of
    the 1.5 um unit. At ss and -20 C ngspice's fingered form of such a narrow
    device stopped the operating point (BSIM4 Pclm negative), which a bench that
    starts at 27 C and then cools does not show. The bits are now repeated
    units, each with its own mismatch draw.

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

3.12 The gain trim could not see the signal path's offset
    The ix offset of gm and rect had a sigma of 0.18 uA over 20 mismatch
    samples, up to 4.3% against the worse DC polarity (make offset, tt). The one
    group at a time run gave the gm tails 0.117 uA, the rect input mirror
    0.099 uA, the input pair 0.075 uA and the class-B mirrors 0.069 uA, so no
    cheap device dominated: a sigma of 0.04 uA by area alone needs about
    twenty times the area of all four groups. A signed
    6-bit current DAC at the rect input, fed from the gm tail bias, is nulled
    at production test with DC inputs of both polarities; the residual sigma
    is 0.005 uA (make offset, tt, schematic).

3.13 The rectifier lost small signals in its dead zone
    At 1 uA peak and 500 kHz the signal current charges the rect input node
    while both halves are off, and that charge never reaches ix (rect_small:
    11.8% of the mean lost at tt, 19.0% at ss_cold). Three changes were tried
    against rms_small: cascoded class-B sinks, which lost loop margin; narrower
    sinks, which left both halves on under mismatch; and a lower gate-stack
    ratio, which compressed large signals. None met the rms_small rows, and
    none was kept; filtering in the output mirror is not tried yet. The compensation capacitor went
    from 1.8 to 1.5 pF, the least that keeps 45 degrees at ff_hot
    (rect_loop); the rms_small rows stay open with their figures.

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
    lvt threshold, tracks the loop, and a fixed ratio in the Iout/2 copy
    carries the part of the correction that need not be trimmed (see 4.13).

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

4.13 Half the mismatch samples could not be trimmed
    The degeneration could only lower Iout, and 32 codes of 0.04 uA spanned
    1.3 uA against an untrimmed spread near 0.8 uA sigma centred about 0.5 uA
    below the nominal part: 11 of 20 samples stayed 0.20 to 1.75 uA low at
    code 31. The one group at a time run at the trim point (tcl/mismatch.tcl,
    20 samples, tt, schematic) named the contributors: the Iw nfet mirror
    (0.69 uA sigma), the loop units (0.61 uA at W/L = 8/4), the Iout/2 copies
    (0.54 uA), the Iw pfet mirrors (0.39 uA), the output amplifier (0.115 uA)
    and the resistors (0.058 uA); the trimmed device, the cascodes and the
    copies' resistors gave almost nothing. The Iw mirrors went to units of
    20/16 (nfet, later 10/8, see 4.21) and 160/2 (pfet), a fixed ratio in the Iout/2 copy centres
    the range, and the string was widened and tapered
    (2.3).

4.14 Larger loop units slowed the 500 kHz response
    Loop units of 16/8 halved the loop's mismatch but read a 500 kHz sine 9.5%
    off, and 12/6 1.1%, against 0.19% for 8/4 (rms, tt, schematic). The units
    stay at 8/4 and their spread is left to the trim.

4.15 Amplifier tops of another length than their bias diode latched
    The output amplifier's pfet tops took their gate from the ibcn diode but
    had another length, so their current did not follow the diode's and the
    amplifier could latch at a rail. The tops are now 10/4, the diode's
    length.

4.16 The vs stack moved with the supply
    Its source was a copy of the ibcn diode that left saturation at ss_cold,
    so vs, and vc with it, followed VDD. A pfet diode of 80/4 in weak
    inversion, fed by a cascoded nfet copy, now sources the stack and stays
    saturated with its drain 0.2 V below VDD at ss_cold.

4.17 Unequal cascode densities moved the copy ratios with the supply
    The core feeds its Iout/2 copy back into the loop's upper node, so an error
    of a branch there returns about four times larger. The Iout/2 copy's
    cascode carried 6.8% more current than the replica's at the same width,
    and the Iw copies' cascode 54% more at 1.5 times the width; the mirror
    drains then sat 3 to 5 mV apart, and Iout fell 0.11 uA from 1.8 to 1.62 V
    (operating point, ss, 27 C, Ix 15 uA). Each cascode now has the width ratio
    of its current, which brings the drains within 1.5 mV but leaves most of
    the supply slope, whose source is vs (4.18).

4.18 The trimmed device near threshold drifted at ss_cold
    After the drawn fingers entered the schematic (5.5), the trimmed device ran
    0.09 V above threshold at ss_cold and its resistance grew in the cold: the
    core error at ss_cold reached 0.43 uA with the code found at 27 C. Part of
    the drop is the supply. The bias cell's reference and the vs copy move vs,
    and vc with it, by about 2 mV from 1.62 to 1.8 V, which the loop's
    feedback turns into 0.1 uA at the trim point. A narrower trimmed device
    (24 um) runs further above threshold at its null, and a wider trim DAC
    follower (20/2) gives vc a temperature slope that offsets the supply slope
    at both ends, where cold goes with a low supply and hot with a high one.
    The string went to 1.35 times its lengths to keep the steps near 0.14 uA.
    The candidates were compared with operating points at the trimmed code
    (ss and ff, Ix 10 to 15 uA) before the full runs.

4.19 Twelve in-phase tones read high
    Not mended. On the present design with the drawn core, twelve in-phase
    tones of 250 mV total peak read 12.5% high at 40 to 480 kHz and 7.7% high
    at 4 to 48 kHz (crest bench at tt, and the same bench with its tones moved
    to 4 to 48 kHz, extracted), against 16% and 10% on the first circuit. The
    loop then runs near Iw = 2 uA with Ix/Iw swinging from 0 to 4.9, in
    moderate inversion, where the fixed corrections set at Iw = 10 uA do not
    hold, and Iout peaks near 49 uA, twice the trim point's current.

4.20 A larger Iout/2 copy slowed the 500 kHz response
    On the drawn-finger schematic the Iout/2 copies (0.54 uA sigma) and the
    loop units (0.56 uA) set the spread at the trim point, then the Iw pfet
    mirrors (0.29 uA), the Iw nfet mirrors (0.13 uA) and the amplifier
    (0.065 uA) (tcl/mismatch.tcl, code 20, tt). Copies of 160/2 read a 500 kHz
    sine 2.87% off with the 10 uA follower and 2.03% with 30 uA, and 6.2% with
    loop units of 12/6 added (rms, tt, schematic). The copies are now
    113.1/1.41 (0.06% with the 20 uA follower of that revision), and the Iw
    pfet mirrors, which carry only the filtered Iw, went to 320/4.

4.21 A large Iw mirror slowed the start from the bleed
    At enable Iw starts from the 32 nA bleed, which alone charges the gates of
    the Iw nfet mirror. Units of 20/16 put about 1,900 um² of gate on that node,
    and the start-up grew from 360 to 459 us at ss_cold and to 409 us at tt
    (startup, extracted core), over the 400 us limit. Units of 10/8 give 380 us
    at ss_cold and 330 us at tt (startup, extracted core). By area this group's
    share of the spread at the trim point doubles from the 0.13 uA measured
    at 20/16; the mismatch run of the final core is in the datasheet.

4.22 Five attempts on the mismatch run's core error
    Not mended. The mismatch row was attempted five times, each judged on the
    whole sweep of 20 fixed-seed samples at tt (core_error):

    1. One-finger schematic, contributors upsized and the range tapered and
       centred: every sample trimmed, worst 0.53 uA (schematic).
    2. The drawn fingers in the schematic and the layout: 18 of 20 trimmed,
       worst 0.64 uA (extracted).
    3. A narrower trimmed device and a longer string: 18 of 20, worst 0.65 uA
       (extracted).
    4. Iout/2 copies of 113.1/1.41, Iw pfet mirrors of 320/4, a trimmed device
       of 24 um and a follower of 20/2: every sample trimmed, worst 0.46 uA
       (extracted), but the start-up then missed its limit (4.21).
    5. Iw nfet units of 10/8 for the start-up and the copy ratio moved to
       centre the codes: every sample trims (codes 1 to 28), worst 0.607 uA in
       sample 15 against 0.6 uA (extracted).

    In attempt 5, sample 15 was 1.07 uA high before trim, and its error after
    trim peaked at 10 to 11 uA, where a loop threshold offset, which moves
    Iout about as Ix, and the trimmed drop, which grows about as Ix cubed,
    part most. The loop
    units and the Iout/2 copies set most of the spread, and neither can grow
    without slowing the 500 kHz response (4.14, 4.20); the Iw nfet mirror
    cannot grow without slowing the start (4.21).

4.23 The Iout/2 copy loop rang, and its first network kept 16 degrees
    The replica cascode's drain pr, the follower xfol, the copy gates at pg
    and xpra with its cascode xprc back to pr form a loop whose one
    high-impedance node, pr, had no compensation. Its crossing rose with the
    copy current, so its margin fell to -22 to -40 degrees and the core rang
    without end at every corner (copy_loop and copy_ring, extracted core).
    The DC benches found the unstable equilibrium, and transient steps of 40
    ns stepped over the ring. A first network, 1.3 pF in series with 6 kOhm
    from pr to pg, read 52.5 degrees with the loop opened at the follower's
    gate alone, which left the network's own path closed (5.7). Opened at pr
    it kept 25.6 / 16.8 / 35.2 degrees at tt / ss_cold / ff_hot from 50 mV DC
    up (copy_loop, extracted core). The cause is the cascode's source mr: it
    sits on about as much capacitance as pr, and both the crossing and mr's
    pole follow the copy's gm, so that pole stays near the crossing at every
    copy current. Above the network's zero the resistor hid the capacitor,
    and the loop crossed there. A capacitor from pr to a supply rail fixes the ratio
    but slows the copy (4.24). Six 30 by 30 um MIM units (10.9 pF) now join
    pr to pg directly, and the follower runs on 5 uA (xfos 2/2). Below the
    follower's corner, about 2 MHz, the capacitor moves with pr and carries
    no signal charge; above it pr sees the capacitor in series with the copy
    gates, which brings the crossing well below mr's pole. The least margin
    is 73.9 / 69.2 / 82.5 degrees at tt / ss_cold / ff_hot and 63.5 degrees
    over the supply and temperature ends (copy_loop, extracted core).

4.24 A capacitor from pr to VDD slowed the copy
    The first network, 1 pF in series with 4 kOhm from pr to VDD, held the
    loop's margin above 55 degrees, but its crossing then fell with the copy
    current, to 0.3 MHz at 12.5 mV DC, and near each zero of Ix the copy
    trailed Iout/2 while that current charged the capacitor. A 500 kHz sine of
    250 mV peak read 1.38% low at tt (rms, extracted core), and the model,
    which carries no such lag, read 2.15% above the transistors (model, tt),
    over its 1.5% row. A standing current of 5.5 uA through the copy, with
    its share taken back at b3 by a cascoded sink, kept the copy fast (the
    sine read 0.51% low at tt), but the copy mirror's mismatch then acted on
    that current too, and 3 of the 20 mismatch samples could no longer be
    trimmed (core_error, mismatch run, extracted core). Between pr and pg the network carries no signal charge, because
    the two nodes move together, so it needs no standing current.

4.25 The mismatch run's core error row fails
    Not mended, after the five attempts of 4.22. The fixed-seed mismatch
    samples are drawn over the whole netlist in its order, so any device
    added anywhere draws 20 new parts. On the present draw, after the copy
    loop's compensation (4.23), sample 1 is 0.131 uA short of 22.5 uA at code
    31, the top of the range, so it cannot be trimmed and the three mismatch
    rows have no figure for it. The other 19 trim at codes 13 to 28 and keep
    at most 0.374 uA (sample 16), with no tie (core_error, mismatch run,
    extracted core). On the draw before, sample 10 trimmed at code 1 with
    -52 nA and code 2 lay within 1 nA of the same distance: no tester
    resolves such a tie, and at code 2 the sample kept 0.613 uA, so the bench
    now judges both codes of a tie. The spread comes from the loop units and
    the Iout/2 copies against a one-sided trim: the degeneration can only
    lower Iout, and code 31 sits 3 mV below the top of the string, which the
    trim DAC's follower pins to vs. Raising it needs a wider follower, whose
    temperature slope then moves the held code's output at the corners, so
    the range belongs to a revision of the trim DAC.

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

5.4 Benches ran on a layout older than the schematic
    Once the core has its layout key, every bench of the macro simulates the
    extracted core from build/layout, so a schematic change does nothing until
    ``make layout`` has run again. Design runs use ``--schematic``, and the
    drawn core is rebuilt before any extracted figure is taken.

5.5 A schematic of one-finger devices did not predict the drawn core
    The first extracted core took code 23 where the schematic took 19, with
    0.84 uA of untrimmed error at code 16 instead of 0.35 uA (core_error, tt).
    ngspice's models treat a device of nf fingers as W/nf wide, and the drawn
    Iout/2 copy had four fingers of 21.16 um against the unit's five of 16 um.
    Every fingered device of the core now carries its drawn nf in the
    schematic, which then gives the extracted figures, and the copy is drawn in
    five fingers as the unit is.

5.6 The start kick's return rang in a deck with an ideal load
    A bias-only deck that held the Iw return on an ideal 0.45 V source read
    a residue of 90 to 340 nA after the kick, decaying over tens of
    microseconds. The current alternated in sign at every time step, which is
    trapezoidal integration ringing at a node that a voltage source holds,
    and it appeared with the kick's switch on either side of its source. With
    gear integration, or with the Iw diode and its copies as the load, the
    residue is about 0.01 nA. The kick bench therefore loads the return with
    the Iw diode and its copies, as the core does.

5.7 The copy loop bench broke one of its two paths
    copy_loop gave the follower xfol a gate node of its own and injected
    there. That point carried the whole loop until a network from pr to the
    copy gates became a second path past the follower; the network then
    stayed closed, and the bench read the follower's return ratio with that
    path wrapped round it (52.5 degrees against 16.8 opened at pr, ss_cold).
    The bench now opens the loop at pr: everything on pr except the channels
    of xqr and xprc (the follower's gate, compensation, wire and coupling
    capacitance) moves to the load side of the probe, so any path from pr
    passes it.

6 Layout
========

6.1 Gate contacts blocked the straps of short devices
    Below L = 0.26 um the kit's generator alternates gate contacts top and
    bottom, which blocked the drain and source straps. min_allc 0 keeps them
    all at the bottom.

6.2 Magic refused two equal cells on one spot
    Each device is generated at its own staging place and then moved into its
    row.

6.3 netgen read the schematic's comments as devices
    netgen reads no inline comments, and Magic names a resistor of the kit's
    1.41 um width after that width. ``make layout`` strips the comments and
    renames the resistor in a copy of the schematic before LVS.

7 Control logic and flow
========================

The figures below come from ``signoff sim signoff/issrim.toml logic --corner
tt`` and ``signoff sim signoff/issrim.toml flow --corner tt``. The logic bench
drives the real-number model at its typical parameters, and the flow figures
come from the routed block at the standard cells' slow (ss, -40 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty, each loaded alone with a 5% derate.

7.1 Icarus read every concatenation as unknown
    Icarus 13 returns 1 for ``$isunknown`` of a concatenation even where every
    bit is known, so the first logic bench failed every sample. The bench now
    gathers the outputs on a wire and tests them by parity, and the reset test
    compares each bit with 0 and 1.

7.2 Hold repair filled the block with delay cells
    With the 0.25 ns clock uncertainty applied to hold as well as setup and a
    hold margin of 0.2 ns, the flow placed 40 delay cells, mostly on the
    synchronised reset that clears every register (a removal check against the
    same clock), and the block took 220 cells and 2,519 um² at 77% of the core.
    Hold now carries 0.1 ns of uncertainty and the flow a 0.1 ns margin. Three
    delay cells remain, and the block takes 182 cells and 2,137 um² (fill and
    taps excluded), with 0.600 ns of worst slack at the slow corner and
    0.110 ns at the fast corner, both on hold.

7.3 The model bench cannot see a short off time at tt
    The planted fault that sizes the shared counter for the READY count alone
    cuts the off time to 7,808 cycles (488 us). In the model the filter then
    keeps about 6% of the trim point's 22.5 uA at the next start, and IOUT
    still enters the 5% band before READY rises (1.6% at worst after the TEST
    exit). The bench therefore checks every off time and every READY count to
    the cycle, and it catches the fault there (five failures).

8 Real-number model and whole circuit
=====================================

The figures below come from ``signoff sim signoff/issrim.toml model`` and
``signoff sim signoff/issrim.toml startup`` at tt, ss_cold and ff_hot, with the
core simulated from its extracted layout.

8.1 The logic's outputs reversed ngspice's time
    With the d_cosim outputs leaving Icarus on the clock edge, an output
    could fall inside an analog step that Icarus had already passed, and
    ngspice stopped with a time reversal error. The outputs now leave 500 ns
    after their edge, longer than the largest analog step, and every figure
    is timed from the EN pin. A reset held low from time zero gave Icarus no
    falling edge, so the registers stayed unknown; the stimulus now drops
    RST_N by an edge 1 ns after the start.

8.2 The core table as a transient took over 26 minutes a corner
    The first model bench stepped Ix, Iw and the trim code through one
    transient of about 5 ms on the extracted core, and the run was stopped by
    the 30-minute time-out at tt before the table was read. Below Iw = 2 uA
    the core in TEST mode, fed by ideal current sources, rings between 0.7
    and 1.2 V at vl, and 25 us of that took 84 s. The model needs the static
    curve, so each point is now an operating point, and the Iw grid and the
    code table run as two ngspice sessions side by side: 3 to 5 minutes a
    corner.

8.3 The TEST-mode core has a high state below Iw = 1 uA
    At Iw of 0.05 to 0.2 uA the operating point from Ix/Iw = 1 or 1.5 upward
    sits at the core's clipping current, about 100 uA, and a DC sweep that
    follows the low state from Ix = 0 leaves it at Ix/Iw = 1.25 for
    Iw = 50 nA. At Iw = 1 and 2 uA the error rises to 8 to 27 times Iw
    between Ix/Iw = 2 and 5 before it falls again. The table keeps what the
    operating points give, so the model's low-level and high-crest figures
    carry this behaviour. Not mended in this revision; the datasheet's model
    section sets those figures beside the transistors'.

8.4 The start-up missed 400 us at the top of the supply range
    The locked corners pair 1.62 V with -20 C for slow transistors, where the
    start-up was 399.4 us. At the other supply and temperature ends it was
    439.5 us at ss, -20 C, 1.98 V and 419.2 us at ss, 85 C, 1.98 V, with
    7.0% and 5.6% of error when READY rose (startup, extracted core). At EN
    the Iw mirror starts from VSS and the 32 nA bleed alone charges it, so
    Iw is near zero and the core sits at its clip (note 8.3) with vl near
    0.3 V. The filter integrates that clip for the few microseconds that the
    output amplifier takes to wake from VDD, and the core leaves the clip
    only once the return has raised Iw above the signal's peak. IOUT then
    peaks at 2.69 times its final value at 1.98 V (2.32 at 1.62 V) and
    settles from above, and the clip deepens with VDD. A one-shot in the
    bias cell now adds about 1.6 uA to the Iw return for 3.9 to 5.7 us
    after EN. It charges the Iw mirror and holds the core off its clip while
    the amplifier wakes, so the return follows vf at once when the clip
    comes. The peak falls to at most 1.86 times the final value, and the
    start-up is at most 359.0 us at every supply and temperature end
    (datasheet section 4.2).

8.5 The model read the DC input 3% low
    The model's first full run at tt read 6.86 uA for the 176.8 mV DC input,
    against 7.07 uA on the transistors, though its Gm, rectifier and TEST-mode
    core table came from the same corner. The TEST-mode table sets IOUT
    against Ix and Iw at the pins, but in the closed loop Iw is the return
    copy, which the trim does not see. The model now carries the ratio of the
    Iw return to IOUT, fitted so that its DC reading matches the
    transistors'; the agreement row is judged on the sine.

8.6 A fixed start delay failed the logic bench at full scale
    The first model carried the start-up as a delay of 249 us before the core
    conducts, fitted to the transistors' start-up at 25 mV. Around it the
    logic bench read a full-scale start 8.4% low when READY rose (44
    failures). The transistors do otherwise: at 250 mV peak and 50 kHz they
    rise from below and stay within 5% from about 190 us at tt (the startup
    deck with that input, outside the sign-off), while at 25 mV they jump to
    about 1.7 uA and settle from above. A lag in the core, tau = Q/(ix + iw),
    moved the model's 500 kHz reading from 7.05 to 7.54 uA at Q = 10 pC. The
    lag therefore sits in the Iw return, tau_w = Q_IW/(iw + i_bleed), which a
    steady signal does not see (7.0523 uA at every Q_IW tried), and Q_IW is
    fitted to the start-up at 25 mV; the delay takes only what the charge
    cannot give.

8.7 The rect fit read none of the rect bench's figures
    The reader of the model's output took names of letters and underscores
    only, so mean_0 to rms_5 of the rect bench were never read and the fit
    stopped. Names may now hold digits, with a test.

8.8 The core table was taken at code 0
    An operating point takes each source's DC value, not its value at time
    zero, so the Iw grid, whose trim pins were held by piecewise-linear
    sources with a DC value of 0, was measured at code 0 while labelled with
    the trim code. The fitted return ratio absorbed the offset (0.940 at tt)
    and the sine agreed within 0.09%. With the code set by alter, as in the
    code table, the Iw = 10 uA row reads within 0.6% of the square law up to
    Ix/Iw = 1.5, the return ratio is 0.985 and the agreement is 1.13% at tt
    and 1.16% at ff_hot: the model's sine reads 0.74% above its DC at tt,
    the transistors' 0.41% below (0.92% at ss_cold). In TEST mode the core
    reads 14%, 6% and 10% high at Ix/Iw = 0.5, 1 and 1.5 at Iw = 5 uA, against
    3%, 0.6% and -0.2% at Iw = 10 uA, and the sine sweeps across that.
