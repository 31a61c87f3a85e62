.. ---------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ---------------------------------------------------------------------------

======================
Issrim design review
======================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below is given with its failing case,
its severity, the fix taken and the bench or test that covers it. Figures are
from the schematic, from ``signoff run signoff/issrim.toml`` unless another run
is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - An RC on a mirror gate averages sqrt(Iout), so a 500 kHz sine reads about
       10% low against DC of equal RMS.
     - serious
     - Iout develops vl across RL; the RC averages vl; an amplifier sets each
       copy's source-resistor drop to VDD - vf.
     - rms and rms_low at every corner (0.30% and 0.53% at tt); out_loop
       (71 degrees at tt)
   * - R2
     - A gate-domain filter parked at VDD starts up in 440 to 930 us at ss_cold.
     - serious
     - Linear filter on vl with vl and vf at VDD in power-down.
     - startup at every corner (309 us at tt, 360 us at ss_cold)
   * - R3
     - Offset and half-wave imbalance enter at first order against a DC reference
       of one polarity.
     - serious
     - The rect input mirror takes isp - isn so the tails cancel; rms prints the
       worse polarity.
     - rms at every corner (0.30% at tt); make offset records the spread over
       20 mismatch samples (sigma 0.18 uA), see case S1
   * - R4
     - pfet_01v8 needs 2.0 V of stack with its gates at 0.625 V.
     - serious
     - res_high_po dividers of about 1:4 put the gates near 0.125 V.
     - rms at ss_cold (0.09%); gm_dc.sp block bench (Gm 39.95 uA/V at tt)
   * - R5
     - An nfet compensation device between the loop gates needs vc above VDD.
     - serious
     - The trimmed device became nfet_01v8_lvt degeneration under the output
       device, because the kit's error needs Iout lowered and a pfet between the
       loop gates latched; vc is a current-defined step below the vs bias node.
     - core_error at every corner (0.077 uA at tt, 0.164 uA at ff_hot);
       trimdac_dc.sp block bench
   * - R6
     - Moderate inversion at Ix of 1 to 4 uA raises Iout by 0.5 uA.
     - serious
     - Overdrive and sizes chosen from a swept core error bench before the other
       blocks were sized.
     - core_error (0.077 uA at tt) and core_error_mismatch, whose sweep holds
       1, 2, 3 and 4 uA; the mismatch row is open, see signoff/pending
   * - R7
     - A power-down switch on vf leaks 0.6 nA through 4 MOhm at ff_hot.
     - minor
     - No switch or junction on vf; power-down acts on vl and the copies.
     - core_error at ff_hot (0.164 uA)
   * - R8
     - Degeneration alone gives 30 uA/V instead of 40 uA/V.
     - minor
     - Degeneration set to 1/Gm less the pair's 2/gm.
     - gm_dc.sp block bench (39.95 uA/V at tt); datasheet gain spread
   * - R9
     - A 1.2 kHz pole leaves 33 dB against 70 kHz ripple at ff_hot.
     - minor
     - Pole 0.8 to 0.97 kHz at tt.
     - rms_low at every corner (0.42% at ff_hot)
   * - R10
     - A residual of one sign over every code wrapped to code 0 and passed.
     - minor
     - The bracket stays within 0 to 31, and one sign over the range exits
       non-zero with the end code and its residual.
     - trim search tests with all-positive and all-negative plants (tests/run.tcl)
   * - R11
     - rect_loop cannot measure at 0 uA, where both halves are off.
     - minor
     - rect_loop measures at -15, -1, -0.1, +0.1, +1 and +15 uA.
     - rect_loop at every corner (63 degrees at tt, 53 at ff_hot)
   * - R12
     - The power-down bench with IBIAS still driven reads 10 uA.
     - minor
     - The bench gates its bias source with EN and reads VDD alone.
     - pd at every corner (0.4 nA at tt)
   * - R13
     - 20 mismatch samples, each with its own search, cost about 160 short runs.
     - minor
     - One ngspice session a sample serves the search and the sweep, so both see
       the same sample.
     - repeat_na at tt (0 nA) and in the mismatch run

2 Cases from the second review
==============================

A second reading of the plan found the cases below. Each was run on the
schematic in the shortest form that shows it, and each held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Run and result
     - Status
   * - S1
     - A 1% mismatch in the 30 uA rect input mirror leaves 0.3 uA of offset at
       ix, which counts at first order against a DC reference of one polarity
       and which the trim at IXT cannot see.
     - make offset, 20 mismatch samples at tt: sigma 0.18 uA, worst 4.3%
       against the worse polarity, 6 of 20 samples over 3% from offset alone.
     - Open. The offset null between gm and rect is not built, and an rms row
       held to 3% in a fixed-seed mismatch run comes with it (signoff/pending,
       offset_null).
   * - S2
     - Twelve in-phase tones of 250 mV peak have a crest factor of 4.9, so Iout
       peaks near 49 uA with Iw near 2 uA, beyond what sines exercise.
     - crest bench: 16.1% at tt, 18.7% at ss_cold, reading high against DC.
     - Open, kept as the crest_error row (signoff/pending). The model must
       carry the core's limits when it is built.
   * - S3
     - A 25 mV peak sine runs the loop near Iw = 0.7 uA, where the devices
       leave square law and the ix offset weighs ten times more.
     - rms_small bench: 11.6% at tt, 17.2% at ss_cold, reading low against DC.
     - Open, kept as the rms_small rows (signoff/pending).
   * - S4
     - After a 10 us EN-low pulse vf is still charged, so READY rises at 400 us
       with the output about 60% high after a large-to-small input step.
     - Not run: the control logic is not built.
     - Not built yet. The rule (EN held low at least 1 ms after every disable)
       and its test stand in the logic item of signoff/pending.
