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
from the schematic at the typical corner, from the run named in section 3.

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
     - rms and rms_low at every corner; out_loop
   * - R2
     - A gate-domain filter parked at VDD starts up in 440 to 930 us at ss_cold.
     - serious
     - Linear filter on vl with vl and vf at VDD in power-down.
     - startup at every corner
   * - R3
     - Offset and half-wave imbalance enter at first order against a DC reference
       of one polarity.
     - serious
     - The rect input mirror takes isp - isn so the tails cancel; rms prints the
       worse polarity.
     - rms at every corner; the mismatch spread of the offset is not yet recorded
   * - R4
     - pfet_01v8 needs 2.0 V of stack with its gates at 0.625 V.
     - serious
     - res_high_po dividers of about 1:4 put the gates near 0.125 V.
     - rms at ss_cold; gm block bench
   * - R5
     - An nfet compensation device between the loop gates needs vc above VDD.
     - serious
     - The compensation device is a pfet_01v8 in its own n-well between the upper
       loop gates, with vc a current-defined step below its own source.
     - core_error at every corner; trimdac block bench
   * - R6
     - Moderate inversion at Ix of 1 to 4 uA raises Iout by 0.5 uA.
     - serious
     - Overdrive and sizes chosen from a swept core error bench before the other
       blocks were sized.
     - core_error and core_error_mismatch, whose sweep holds 1, 2, 3 and 4 uA
   * - R7
     - A power-down switch on vf leaks 0.6 nA through 4 MOhm at ff_hot.
     - minor
     - No switch or junction on vf; power-down acts on vl and the copies.
     - core_error at ff_hot
   * - R8
     - Degeneration alone gives 30 uA/V instead of 40 uA/V.
     - minor
     - Degeneration set to 1/Gm less the pair's 2/gm.
     - gm block bench
   * - R9
     - A 1.2 kHz pole leaves 33 dB against 70 kHz ripple at ff_hot.
     - minor
     - Pole 0.8 to 0.97 kHz at tt.
     - rms_low at every corner
   * - R10
     - A residual of one sign over every code wrapped to code 0 and passed.
     - minor
     - The bracket stays within 0 to 31, and one sign over the range exits
       non-zero with the end code and its residual.
     - trim search tests with all-positive and all-negative plants
   * - R11
     - rect_loop cannot measure at 0 uA, where both halves are off.
     - minor
     - rect_loop measures at -15, -1, -0.1, +0.1, +1 and +15 uA.
     - rect_loop at every corner
   * - R12
     - The power-down bench with IBIAS still driven reads 10 uA.
     - minor
     - The bench gates its bias source with EN and reads VDD alone.
     - pd at every corner
   * - R13
     - 20 mismatch samples, each with its own search, cost about 160 short runs.
     - minor
     - One ngspice session a sample serves the search and the sweep, so both see
       the same sample.
     - repeat_na at tt and in the mismatch run
