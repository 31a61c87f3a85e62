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
its severity, the fix taken and the bench or test that covers it. Figures in
this section and the next are from the schematic of the first whole circuit,
from ``signoff run signoff/issrim.toml`` unless another run is named; sections
3 and 4 give the present figures.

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
     - Closed by the offset DAC and its null (finding F2 below).
   * - S2
     - Twelve in-phase tones of 250 mV peak have a crest factor of 4.9, so Iout
       peaks near 49 uA with Iw near 2 uA, beyond what sines exercise.
     - crest bench: 16.1% at tt, 18.7% at ss_cold, reading high against DC.
     - Open, kept as the crest_error row (finding F4 below).
   * - S3
     - A 25 mV peak sine runs the loop near Iw = 0.7 uA, where the devices
       leave square law and the ix offset weighs ten times more.
     - rms_small bench: 11.6% at tt, 17.2% at ss_cold, reading low against DC.
     - Open, kept as the rms_small rows (finding F3 below).
   * - S4
     - After a 10 us EN-low pulse vf is still charged, so READY rises at 400 us
       with the output about 60% high after a large-to-small input step.
     - logic_bench, a short EN_REQ low pulse followed by a step from full
       scale to 25 mV: the off timer holds EN low for 16,000 cycles, and the
       model's output stays within 1.21% of its final value wherever READY is
       high (model at the tt parameters).
     - Met: EN is held low 1 ms after every disable and after reset.

3 Findings on the first whole circuit
=====================================

The first whole converter was measured on a clean clone with CI and with the
converter bench at tt. Each finding is listed below with its failing case, its
severity, the fix and the run that now covers it. Figures marked extracted
come from runs on the drawn core (``signoff sim signoff/issrim.toml BENCH``),
the others from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - F1
     - 11 of 20 mismatch samples could not be trimmed, and the trimmed ones
       reached 0.46 uA of core error.
     - serious
     - Contributors upsized after a one-group-at-a-time run where the
       500 kHz response allowed, a fixed ratio in the Iout/2 copy that centres
       the range, a tapered string, and a trimmed device further above
       threshold (design notes 2.3, 4.13, 4.18, 4.20).
     - core_error_mismatch, extracted: the nominal part takes code 20; on
       the present draw sample 1 lies beyond code 31, and the other 19 trim
       at codes 13 to 28 within 0.374 uA. Missed, in signoff/pending (design
       notes 4.22, 4.25).
   * - F2
     - The ix offset of gm and rect reached 4.3% against the worse polarity,
       with 6 of 20 samples over 3%.
     - serious
     - Signed 6-bit offset DAC at the rect input, nulled at production test
       with DC inputs of both polarities (design notes 3.12).
     - make offset: sigma 0.183 uA before and 0.005 uA after the null
       (schematic); rms_low_error_mismatch, extracted: at most 1.13% over
       the 19 samples that trim, each nulled, against 3%; sample 1 cannot be
       trimmed, so the row is missed (signoff/pending).
   * - F3
     - A 25 mV peak sine at 500 kHz read 11.6% low at tt and 17.2% at
       ss_cold.
     - serious
     - Measured on the rect alone (rect_small); three changes tried and none
       kept (design notes 3.13).
     - rect_small at tt: 11.8% of the mean lost at 500 kHz, 7.7% at 35 kHz;
       rms_small, extracted: 12.8% at tt, 18.8% at ss_cold, 7.8% at ff_hot. Open (signoff/pending).
   * - F4
     - Twelve in-phase tones of 250 mV peak read 10% high at 4 to 48 kHz and
       16% high at 40 to 480 kHz.
     - serious
     - Not part of this revision; the diagnosis is repeated on the present
       design (design notes 4.19).
     - crest at tt, extracted: 12.7% high at 40 to 480 kHz, 7.7% high at 4 to
       48 kHz. Open (signoff/pending).
   * - F5
     - The datasheet described 1:4 input dividers where gm divides 1:3.
     - minor
     - Datasheet section 1 corrected.
     - Read against spice/gm.spice.
   * - F6
     - Start-up ran at code 16 while the nominal part takes another code.
     - minor
     - The startup, loop, noise and power-down benches run at the nominal
       part's code 20; the start-up had grown past its limit with a large Iw
       mirror, which was shrunk (design notes 4.21).
     - startup at ss_cold, extracted: 389 us against 400 us (330 us at tt, 240 us at ff_hot). Met.

4 Cases of the review of the revised plan
=========================================

The revised plan was read again after the first circuit had run. The cases
below were each run on the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - V1
     - A one-point trim cannot absorb a wide spread, because the trimmed drop
       grows as Ix cubed while a loop offset moves Iout about as Ix.
     - serious
     - The spread was cut by area where the 500 kHz response allowed (the
       loop units could not grow, design notes 4.14 and 4.20), which brought
       the sigma at the trim point to 0.88 uA, and the range was centred on
       the spread.
     - core_error_mismatch over the whole sweep, extracted: 19 of the 20
       samples trim, within 0.374 uA; sample 1 lies beyond the range. Missed
       (design notes 4.25).
   * - V2
     - Equal string units give steps that grow along the code.
     - serious
     - Tapered string units.
     - step_max_ua of core_error at every corner, extracted: 0.112 uA at tt,
       0.122 uA at ss_cold, 0.096 uA at ff_hot; 0.097 to 0.133 uA over the
       19 mismatch samples that trim.
   * - V3
     - An offset sigma of 0.057 uA leaves too little of the 3% for the rest.
     - serious
     - Offset DAC and null, residual sigma 0.005 uA.
     - rms_low_error_mismatch, extracted: at most 1.13% over the 19 samples
       that trim, each nulled, against 3%; missed for sample 1, which cannot
       be trimmed (signoff/pending).
   * - V4
     - The small-signal loss is charge lost in the rectifier's dead zone, not
       a late start.
     - serious
     - Measured on the rect alone at 1 uA peak; no change met the rows.
     - rect_small, which holds the rect alone without the offset DAC's load:
       11.8% of the mean lost at 500 kHz at tt and 19.0% at ss_cold; the
       rms_small rows, with the whole macro. Open.
   * - V5
     - The crest-factor error follows Ix/Iw and Iout peaks near 49 uA.
     - serious
     - Not part of this revision.
     - crest, extracted: 12.7% at tt, 14.9% at ss_cold. Open.
   * - V6
     - The output amplifier's offset enters IOUT in TEST mode as Vos/Rs, and
       it is the largest noise term.
     - minor
     - The drawn core holds the amplifier, RL and both copies with their
       source resistors.
     - core_error and noise on the extracted core: core_error 0.088 uA at
       tt, 0.148 uA at ss_cold, 0.141 uA at ff_hot; noise 1.65 nA at tt, 1.88 nA at ff_hot against 20 nA.

5 Cases of the review of the model, logic and flow plan
=======================================================

The plan for the real-number model, the control logic, its flow and the
whole circuit under its logic was reviewed before they were built. The cases
below were each run on the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - W1
     - READY at 400 us had no proven margin: the start-up bench stopped at
       700 us, before its final value was shown to settle, and a model loop
       that settles in 1.14 RC could not see a READY count that is too short.
     - serious
     - The start-up bench runs 1.5 ms past EN and takes the final value over
       its last 200 us, with its drift as a row; the error at READY is a row;
       the READY count stays 6,400 cycles, the most allowed, and the model
       carries the start-up through the Iw mirror's fitted gate charge.
     - startup, startup_final_drift and startup_ready_error at every corner
       (extracted core): 309.0 us at ss_cold, drift at most 0.0026%, error at
       READY 1.96% at ss_cold. Met, and at both supply and temperature ends
       (design notes 8.4).
       logic_bench with the model: no failure in 91,065 checks, full scale within 0.27% and 25 mV within 2.21% of the final value wherever READY is high. Met.
   * - W2
     - Leaving TEST restarted READY with no off time, so the next reading
       started from the trim point's charge on vf.
     - serious
     - A fall of TEST is a disable: EN falls, the off timer runs and READY
       counts after EN rises again.
     - logic_bench, a TEST exit followed by a 25 mV input: within 2.21% of the final value wherever READY is high after the exit; the off time is checked to the cycle. Met.
   * - W3
     - The start-up was timed from EN_REQ while reset starts the off timer.
     - medium
     - Timed from the EN pin; reset released 1 ms before EN_REQ.
     - startup at every corner: EN to READY 400.01 us, READY 0.5 us after the
       worst start-up. Met.
   * - W4
     - The model's equations could not show the small-signal or crest errors.
     - medium
     - The rect's loss is fitted at 0.1, 1 and 10 uA peak and 35 and
       500 kHz; the core's table spans Iw 0.05 to 10 uA and Ix/Iw 0 to 10.
       The core carries no time constant of its own: a lag in the core moved
       the 500 kHz reading by several percent, so the slow part of the loop
       is placed in the Iw mirror instead (design notes 8.6).
     - model_agreement at every corner: 1.14% at tt, 1.10% at ss_cold, 1.16% at ff_hot, against 1.5%. Met. Beside rms_small and crest
       the model differs by more than 1.5% of reading (datasheet section
       4.5). Open as a finding, not as a row.
   * - W5
     - The flow stopped before placement, because the platform names only
       the typical library.
     - medium
     - The flow script sets SLOW_LIB_FILES and FAST_LIB_FILES from the kit
       and HOLD_SLACK_MARGIN, and times each corner alone.
     - flow_violations 0, flow_slack_slow 0.600 ns, flow_slack_fast
       0.110 ns. Met.

6 Findings of the review of the drawn core
==========================================

The landed design with its drawn core was reviewed by reading its decks, run
folders and documents and by one run of CI on a clean clone. The findings
below were each answered as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - G1
     - The start-up bench ended before its final value settled.
     - serious
     - As W1.
     - startup_final_drift at every corner: at most 0.0012% against 0.25%.
       Met.
   * - G2
     - The datasheet marked start-up, loop phase margin and noise as missed,
       and gave a reset gain code of 16.
     - minor
     - Statuses corrected; the reset gain code is 20 in the logic and every
       document.
     - Datasheet sections 3.3, 3.4 and 4, read against the runs they name.
   * - G3
     - The plots showed an earlier design.
     - minor
     - gnuplot installed; ``make plots`` takes a run's spec folder and names
       it in each plot's title.
     - core_error.png and startup.png redrawn from ``signoff sim ...
       startup core_error --out build/signoff/final`` of 2026-12-25.
   * - G4
     - rect_small was said to be printed at every corner, but no row names it,
       so the sign-off never runs it.
     - minor
     - Its comment now says that the sign-off does not run it; the model
       bench measures the same loss at every corner.
     - model bench figures rect_loss_1ua_500k_pct: 10.3% at tt, 12.7% at
       ss_cold, 6.7% at ff_hot.
   * - G5
     - Thin margins: rect_stability, start-up, supply current.
     - minor
     - Recorded as limits of use.
     - Datasheet section 4.6: 47.2 against 45 degrees, and 359.0 against
       400 us at ss, 85 C, 1.98 V (section 7, H2). The supply current is now
       207.7 against 270 uA, and the mismatch run's core error row fails
       (section 7, H3).
   * - G6
     - The README called every figure schematic, as signoff labels them.
     - minor
     - The README marks each figure model, schematic or extracted and says
       why signoff labels them schematic.
     - README section 1.
   * - G7
     - The rms bench at ss_cold takes 11 minutes, and the model bench and a
       longer start-up had to fit in CI's 30 minutes.
     - medium
     - The model bench's transistor sine is read from three 40 us windows;
       its core table is operating points in two sessions side by side; the
       start-up runs 2.5 ms with event-driven clock edges.
     - .ci/run on a clean clone of the tree before this row was written:
       green in 22.6 minutes (1,355 s) on 8 cores, with signoff/issrim.toml
       spec taking 1,099 s. Met.

7 Findings on the signed-off circuit
====================================

Three findings were made on the signed-off circuit after the review above,
and are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - H1
     - The Iout/2 copy loop rang; its first RC network kept 16.8 degrees,
       opened at pr.
     - serious
     - 10.9 pF from pr to the copy gates, no resistor; 5 uA follower.
     - copy_loop_stability, opened at pr, at every corner and end;
       copy_settling.
   * - H2
     - Start-up ran at the locked corners only; at ss, -20 C, 1.98 V it took
       439.5 us.
     - medium
     - A 1.6 uA kick on the Iw return for 4 to 6 us after EN.
     - startup_supply_temp: at most 359.0 us.
   * - H3
     - Sample 10 of the mismatch run tied between trim codes 1 and 2 within
       1 nA and kept 0.613 uA at code 2; the bench judged code 1 only.
     - medium
     - core_error judges both codes of a tie. No circuit change.
     - core_error_mismatch, in signoff/pending.
