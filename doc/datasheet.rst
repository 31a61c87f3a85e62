.. ---------------------------------------------------------------------------
.. datasheet.rst   Issrim RMS detector macro datasheet
.. ---------------------------------------------------------------------------

=============================
Issrim RMS detector datasheet
=============================

1 Description
=============

Issrim is the RMS detector of the AGC in a smart-meter powerline receiver,
built as an analog hard macro on SKY130. It converts a differential input of
35 to 500 kHz, up to 250 mV peak at 0.5 V common mode, into a DC output current
of nominally 40 uA/V times the input RMS.

The conversion is implicit. A source-degenerated PMOS pair with 1:3 input
dividers turns the input into a signal current, and a class-B current-mode
rectifier delivers its magnitude Ix. A stacked voltage-translinear loop of
nfet_01v8_lvt devices computes Iout = Ix²/Iw. Iout develops vl across a
res_high_po load RL, an RC of about 4.4 MOhm and 40 pF averages vl into vf, and
an amplifier drives two cascoded pfet copies so that the drop across each
copy's own source resistor, matched to RL, equals VDD - vf. One copy returns as
Iw, so the loop settles where Iw = rms(Ix). The other leaves at IOUT. Because
the filter acts on a voltage that is linear in Iout, a sine and a DC input of
equal RMS give the same output.

A half-size replica of the output device carries Iout/2, and a pfet mirror
driven through a follower returns that current to the loop. This local loop
is compensated by 10.9 pF from the replica's drain to the copy gates, past a
5 uA follower. The capacitor moves with the drain below the follower's corner,
so it carries no signal charge and the copy keeps up with the 1 MHz content
of a 500 kHz input; above that corner it holds the loop's crossing well below
the pole of the copy cascode's source, from a 12.5 mV input to the core's
clip.

Moderate inversion and short-channel effects bend the loop away from square
law. Fixed corrections take out most of the error at low Ix, and trimmed nfet
degeneration under the output device takes out the rest at the trim point. Its
gate voltage vc comes from a 32-tap res_high_po string hung from a follower of
the vs bias node, so the step below vs is defined by a current and follows the
lvt threshold over temperature. The string's units are tapered, so that each
code moves IOUT at the trim point by a similar step. A signed 6-bit current DAC
at the rectifier input nulls the offset of the signal path.

The core (the loop and its replica, the trimmed devices, the loop's mirrors,
RL, the output amplifier and both output copies with their source resistors)
is drawn in Magic from the kit's device generators and signed off extracted.
The biases, the TEST steering, the front end, the filter and the two DACs stay
schematic.

The control logic ``issrim_ctl`` (section 3.4) enables the macro, holds it off
long enough for the filter to discharge, raises READY a fixed count after
enable and holds the trim codes; it is built with the kit's stock OpenROAD
flow (section 5). A real-number SystemVerilog model of the macro, with
parameters measured on the transistors at each corner, serves the logic's
bench and the crest-factor and dynamic-range sweeps (section 4.5).

2 Pins
======

The macro is the subcircuit ``issrim`` with the ports below, in this order.
The control logic's ports are in section 3.4.

.. list-table::
   :header-rows: 1
   :widths: 16 14 22 48

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - Supply
   * - VSS
     - supply
     - 0 V
     - Ground and substrate
   * - INP, INN
     - analog in
     - 0.5 V common mode
     - Differential input, 250 mV peak differential at full scale
   * - IOUT
     - analog out
     - 0.3 V to VDD - 0.5 V
     - Output current, sourced into the load
   * - IBIAS
     - analog in
     - about 0.65 V
     - 10 uA reference current, sunk by the macro
   * - EN
     - digital in
     - CMOS
     - High enables, low powers down
   * - TEST
     - digital in
     - CMOS
     - High opens the Iw return and takes Ix from IXT and Iw from IWT
   * - IXT, IWT
     - analog in
     - about 1.2 V and 0.6 V
     - Trim currents, sourced into the pins by the tester while TEST is high
   * - TRIM4 to TRIM0
     - digital in
     - CMOS
     - Gain trim code, TRIM4 is the MSB
   * - OFS5 to OFS0
     - digital in
     - CMOS
     - Offset null code, OFS5 the sign and OFS4 the MSB of the magnitude

3 Operation
===========

3.1 Normal operation
--------------------

With EN high and TEST low the macro needs only the 10 uA reference at IBIAS and
its trim code. A bleed of about 32 nA joins the Iw return, so the loop starts
and settles at zero input. For about 5 us after EN a kick of about 1.6 uA
joins it too, so that the core does not sit at its clip while the output
amplifier wakes. The output follows a change of the input RMS with
the filter's time constant (about 180 us at tt), and settles within 5% in the
time given in section 4.

3.2 Power-down
--------------

With EN low every current in the macro is off, vl and vf rest at VDD and the
copy gates are pulled to VDD, so the output restarts from zero current on the
next enable. No switch touches vf. The chip's reference must be gated with EN
for the power-down current of section 4 to hold.

The wake-up is defined by the control logic of section 3.4: EN stays low for
16,000 cycles (1 ms at 16 MHz) after every fall of EN and after reset, so that
vf has returned to VDD, and READY rises 6,400 cycles (400 us) after EN rises.

3.3 Trim
--------

Both trims are made once, at production test, at 27 C and 1.8 V. The gain
trim comes first:

1. Set TEST high, source 10 uA into IWT and 15 uA into IXT.
2. From TRIM4 down to TRIM0, set the bit and keep it while IOUT stays below
   22.5 uA. IOUT rises with the code.
3. Of the last code below 22.5 uA and the next one up, keep the one whose IOUT
   lies nearer 22.5 uA.
4. If IOUT lies on one side of 22.5 uA at codes 0 and 31 both, the part cannot
   be trimmed.

The offset null follows, with TEST low, the IXT and IWT sources off and the
gain code held:

1. Apply a DC input of +176.8 mV and read IOUT, then -176.8 mV and read IOUT.
   Their difference is the null's residual.
2. Search the signed code from -31 to +31 (OFS5 high for the positive codes)
   by halving the bracket on the sign of the residual, which rises with the
   code.
3. Of the two codes that bracket the sign change, keep the one with the
   smaller residual. If the residual has one sign at both ends, the part
   cannot be nulled.

TEST bypasses the rectifier, and the null compares the two polarities, so
neither trim moves the other's figure. ``make trim CORNER=tt`` runs both
searches on the schematic (``tcl/trim.tcl``) and prints both codes. One gain
code moves IOUT at the trim point by 0.09 to 0.17 uA near the codes that parts
take, and one offset code moves ix by about 19 nA.

The control logic of section 3.4 holds both codes in one register loaded by
one strobe, with reset values of 20 for the gain code (the nominal part's
code) and 0 for the offset code, so an untrimmed part starts at a defined
code.

3.4 Control logic
-----------------

The control logic ``issrim_ctl`` (``rtl/issrim_ctl.sv``, synthesisable
SystemVerilog) runs from a 16 MHz clock beside the macro and drives its EN,
TEST, TRIM and OFS pins. Its ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - 16 MHz clock
   * - RST_N
     - in
     - Asynchronous reset, low active, released on a clock edge
   * - EN_REQ
     - in
     - Enable request, passed through two flops
   * - LOAD
     - in
     - Loads GAIN_IN, OFS_IN and TEST_IN into the register on a clock edge
   * - GAIN_IN[4:0], OFS_IN[5:0], TEST_IN
     - in
     - Gain code, signed offset code (bit 5 the sign) and TEST request
   * - EN
     - out
     - To the macro's EN pin
   * - READY
     - out
     - High when IOUT may be read
   * - TRIM[4:0], OFS[5:0], TEST
     - out
     - To the macro's TRIM, OFS and TEST pins

Its behaviour is as follows.

- Reset sets EN, READY and TEST low, the gain code to 20 and the offset code
  to 0, and starts the off timer.
- EN rises when the synchronised request is high and the off timer has run
  out. It falls on the first edge after the request falls.
- The off timer counts 16,000 cycles (1 ms) from reset and from every fall of
  EN, because vf returns to VDD through the filter resistor with a time
  constant of about 180 us at tt and 220 us at ss_cold, and a start from a
  charged vf reads high.
- READY rises 6,400 cycles (400 us) after EN rises and falls with EN. The
  count is the most the specification allows; the worst start-up measured on
  the whole circuit is 359.0 us, at ss, 85 C and 1.98 V (section 4.2).
- EN follows the request while TEST is high, because the trim runs with the
  macro enabled, and READY stays low. A fall of TEST is a disable: EN falls
  with it, the off timer runs, and EN rises again after it.
- A LOAD that changes a code drops READY and restarts the READY count; a LOAD
  of the same codes changes nothing.

The defined wake-up is therefore 6,400 cycles (400 us) from EN to READY, plus
two cycles of synchroniser and at most 16,000 cycles (1 ms) of off time after
a fall of EN or a reset. ``make logic`` runs the logic's reset test and its
self-checking bench around the real-number model; ``make flow`` builds it
with the kit's stock OpenROAD flow (section 5).

4 Characteristics
=================

The figures below come from ``signoff run signoff/issrim.toml`` of
2026-12-26 on the present circuit, with the core simulated from its extracted
layout and the other cells from their schematics. The runs cover the three
corners tt (27 C, 1.8 V), ss_cold (-20 C, 1.62 V, resistors and capacitors
high) and ff_hot (85 C, 1.98 V, resistors and capacitors low). The trim code
is found at 27 C and 1.8 V at each corner's process and then held. Limits are
the specification's, and the last column gives the status of the row in those
runs.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Status
   * - Core error after trim, Ix 1 to 15 uA, Iw 10 uA (uA)
     - 0.147
     - 0.152
     - 0.146
     - 0.3
     - met
   * - RMS error, 500 kHz sine, 250 mV peak (%)
     - 0.13
     - 0.40
     - 0.38
     - 3 at tt, 5
     - met
   * - RMS error, 35 kHz sine, 250 mV peak (%)
     - 0.42
     - 0.36
     - 0.27
     - 3 at tt, 5
     - met
   * - IOUT, 500 kHz sine, 250 mV peak (uA)
     - 7.07
     - 6.66
     - 7.52
     - none
     - printed
   * - Start-up from the EN pin to 5% of the settled final value, 25 mV 50 kHz input, logic in the loop (us)
     - 279.2
     - 309.0
     - 189.4
     - 400
     - met
   * - Start-up final value, drift between the last two 200 us windows (%)
     - 0.0016
     - 0.0001
     - 0.0026
     - 0.25
     - met
   * - Output error from its final value when READY rises (%)
     - 1.27
     - 1.96
     - 0.48
     - 5
     - met
   * - Start-up, worst of 1.62 and 1.98 V at -20 and 85 C (us)
     - 278.8
     - 359.0
     - 218.7
     - 400
     - met
   * - Output error when READY rises, worst of the same four ends (%)
     - 1.19
     - 3.35
     - 0.48
     - 5
     - met
   * - Start kick on the Iw return, EN to its end, least and most of the four ends (us)
     - 4.71 to 4.77
     - 5.59 to 5.70
     - 3.93 to 3.97
     - 3 to 10
     - met
   * - Iw return 40 us after EN, less the bleed alone, worst of the four ends (nA)
     - 0.010
     - 0.010
     - 0.009
     - 1
     - met
   * - Averaging-loop phase margin at 125 mV DC (deg)
     - 155.1
     - 154.3
     - 156.4
     - 55
     - met
   * - Iout/2 copy loop phase margin, opened at pr, least over 12.5 to 250 mV DC and TEST (deg)
     - 73.9
     - 69.2
     - 82.5
     - 45
     - met
   * - Iout/2 copy loop phase margin as above, least of 1.62 and 1.98 V at -20 and 85 C (deg)
     - 66.8
     - 68.6
     - 63.5
     - 45
     - met
   * - Ring at pr 1 us after a 1 uA, 2 ns IXT kick at the trim point (% of the kick's swing)
     - 0
     - 0
     - 0
     - 1
     - met
   * - Rectifier amplifier phase margin, least (deg)
     - 58.6
     - 69.6
     - 47.2
     - 45
     - met
   * - Output amplifier phase margin, least (deg)
     - 71.2
     - 71.1
     - 72.0
     - 45
     - met
   * - Output noise, 10 Hz to 100 kHz, 125 mV DC (nA rms)
     - 1.65
     - 1.51
     - 1.88
     - 20
     - met
   * - Supply current, full-scale input (uA)
     - 207.7
     - 202.3
     - 213.5
     - 270 at tt
     - met
   * - Supply current, EN low (uA)
     - 0.0007
     - 0.0005
     - 0.0047
     - 1
     - met
   * - RMS error, 500 kHz sine, 25 mV peak (%)
     - 12.8
     - 18.8
     - 7.8
     - 3 at tt, 5
     - missed
   * - RMS error, twelve in-phase tones, 250 mV peak (%)
     - 12.7
     - 14.9
     - 7.6
     - 5
     - missed
   * - Filter pole (Hz)
     - 887.3
     - 724.7
     - 1114.7
     - 800 to 970 at tt, 650 to 1250
     - met
   * - Model against transistors, 500 kHz sine, 250 mV peak (% of reading)
     - 0.84
     - 0.91
     - 0.95
     - 1.5
     - met

The two amplifier margins come from decks that build the broken loop from the
cells' own subcircuits, so they are schematic figures. The copy loop's margin
is taken on the extracted core, opened at pr in a copy of its netlist, where
every path of the loop passes: all that hangs on pr but the channels of the
replica cascode and the copy cascode (the follower's gate, the compensation
capacitor, wire and coupling capacitance) moves to the probe's load side. It
is the least over five DC inputs from 12.5 to 250 mV and TEST at Iw 10 uA
with Ix 15 and 22 uA, at each corner and at both supply and both temperature
ends with that corner's transistors and passives. Its ring row kicks IXT at the trim point and reads
pr from 1 to 1.2 us later at 0.1 ns steps. The averaging loop's gain at DC
is slightly above one, because a fixed share of Iw is taken from the output
device's current, so the loop gain is 0.75 to 0.91 dB at DC and crosses unity
between 347 and 482 Hz, where its margin is measured.

4.1 Error before and after trim
-------------------------------

.. figure:: plots/core_error.png

   Core error after trim against Ix at Iw = 10 uA, one curve a corner at the
   code the search found, from the core_error runs of ``signoff run
   signoff/issrim.toml`` of 2026-12-26 (extracted core), drawn by ``make
   plots``. The tie code 21 at tt is not drawn; its figure is in the table.

The table below gives the core error over Ix of 1 to 15 uA at Iw = 10 uA
before trim (at the middle code 16) and after it, with the largest step of
IOUT per code near the code found. The figures come from the core_error runs
of the same sign-off on the extracted core, at each corner and in a
fixed-seed mismatch run of 20 samples at tt, where each sample is trimmed at
27 C and 1.8 V. Where the two codes that bracket 22.5 uA at the trim point lie
within 1 nA of equal distance, no tester can tell them apart, so the bench
sweeps both and the worse counts. The nominal part at tt is such a tie, between
codes 20 and 21.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - 19 of 20 mismatch samples, tt
   * - Core error at code 16, untrimmed (uA)
     - 0.503
     - 0.782
     - 0.470
     - 0.108 to 1.56
   * - Core error after trim (uA)
     - 0.147 (0.086 at code 20)
     - 0.152
     - 0.146
     - 0.098 to 0.374
   * - Trim code found
     - 20, tie with 21
     - 20
     - 20
     - 13 to 28
   * - Largest step of IOUT per code near that code (uA)
     - 0.112
     - 0.122
     - 0.096
     - 0.097 to 0.133

The core error row of the mismatch run fails. Sample 1 of the 20 is 0.131 uA
short of 22.5 uA at code 31, the top of the range, so it cannot be trimmed and
has no figure; the table gives the other 19, none of which sits at a tie.
Before trim, IOUT at the trim point at code 16 spreads over those 19 with a
mean of -0.72 uA and a sigma of 0.59 uA about 22.5 uA, from -1.56 to
+0.30 uA. The trimmed degeneration can only lower IOUT, so a sample that is
short at the top of the range stays short. The fixed-seed samples are drawn
over the whole netlist, so any device added to a cell draws them anew: on the
draw before the copy loop's compensation every sample trimmed, but one sat at
a tie between codes 1 and 2 and kept 0.613 uA against 0.6 uA at code 2
(design notes 4.25). The largest contributors, each varied alone on the
schematic with the drawn fingers, are the loop units and the Iout/2 copies,
then the Iw mirrors.

4.2 Start-up
------------

.. figure:: plots/startup.png

   IOUT after the EN pin rises with a 25 mV peak 50 kHz input, the whole
   circuit started by its control logic at the reset codes (gain 20, offset
   0), from the startup runs of the first table below (extracted core),
   drawn by ``make plots``.

The start-up bench runs the whole circuit: ``issrim_ctl`` compiled for Icarus
in ngspice's d_cosim, clocked at 16 MHz, drives EN, TEST, TRIM and OFS
through bridges with 1.5 ns edges and 1 kOhm of driver resistance, and the
chip's 10 uA reference is gated with EN. Reset is released 1 ms before
EN_REQ rises, so the off timer has run out. Figures are timed from the EN
pin. The final value is the mean over the last 200 us of a record that runs
1.5 ms past EN, and its drift is the change from the 200 us before. The table
below gives the figures at each corner (startup runs of ``signoff sim
signoff/issrim.toml startup`` of 2026-12-26, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - EN to within 5% of the final value (us)
     - 279.2
     - 309.0
     - 189.4
   * - Final value (uA)
     - 0.7516
     - 0.7302
     - 0.8195
   * - Drift of the final value (%)
     - 0.0016
     - 0.0001
     - 0.0026
   * - EN to READY (us)
     - 400.01
     - 400.01
     - 400.01
   * - Error from the final value when READY rises (%)
     - 1.27
     - 1.96
     - 0.48

The corners pair each process with one supply and temperature end, so the
start-up rows also run each corner's transistors and passives at 1.62 and
1.98 V at -20 and 85 C. The table below gives those figures (startup runs of
the startup_supply_temp rows, ``signoff sim signoff/issrim.toml startup`` of
2026-12-26, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 22 13 11 18 18 18

   * - Transistors, passives
     - Temperature (C)
     - VDD (V)
     - EN to within 5% (us)
     - Error when READY rises (%)
     - Final value (uA)
   * - tt, typical
     - -20
     - 1.62
     - 258.6
     - 0.89
     - 0.7935
   * - tt, typical
     - -20
     - 1.98
     - 278.8
     - 1.12
     - 0.7929
   * - tt, typical
     - 85
     - 1.62
     - 248.5
     - 1.06
     - 0.7126
   * - tt, typical
     - 85
     - 1.98
     - 259.0
     - 1.19
     - 0.7246
   * - ss, high (ss_cold)
     - -20
     - 1.62
     - 309.0
     - 1.96
     - 0.7302
   * - ss, high
     - -20
     - 1.98
     - 348.5
     - 2.77
     - 0.7202
   * - ss, high
     - 85
     - 1.62
     - 349.0
     - 3.07
     - 0.6476
   * - ss, high
     - 85
     - 1.98
     - 359.0
     - 3.35
     - 0.6560
   * - ff, low
     - -20
     - 1.62
     - 209.0
     - 0.32
     - 0.8828
   * - ff, low
     - -20
     - 1.98
     - 218.7
     - 0.34
     - 0.8926
   * - ff, low
     - 85
     - 1.62
     - 179.1
     - 0.46
     - 0.8012
   * - ff, low (ff_hot)
     - 85
     - 1.98
     - 189.4
     - 0.48
     - 0.8195

At EN the Iw mirror starts from VSS, so the core meets Iw near zero and runs
at its clip. The start kick (section 3.1) holds Iw up for 3.9 to 5.7 us while
the output amplifier wakes (kick runs of ``signoff sim signoff/issrim.toml
kick``, schematic), so that the return follows vf at once when the clip
comes. At 25 mV the output then peaks within about 20 us at 1.4 to 1.9 times
its final value and settles from above with the filter. A full-scale input
(250 mV peak at 50 kHz, the startup deck with its input changed, outside the
sign-off, tt, extracted core) rises from below and stays within 5% from
203.4 us. The worst start-up, 359.0 us at ss, 85 C and 1.98 V, leaves 41.0 us
before READY, and the output is then 3.35% from its final value.

4.3 Untrimmed gain
------------------

The trim does not act on the transconductance, so the absolute gain keeps its
spread. For a DC input of 176.8 mV the output is 7.07 uA at tt, 6.69 uA at
ss_cold and 7.54 uA at ff_hot (model bench runs, extracted core), which is
40.0, 37.8 and 42.7 uA/V against the nominal 40 uA/V. Over the 19 mismatch
samples at tt that can be trimmed (rms_low mismatch run), the gain has a mean
of 40.2 uA/V and a sigma of 0.87 uA/V (2.2%), from 38.8 to 42.5 uA/V.

4.4 Offset
----------

Before the null, the ix offset of gm and rect over 20 mismatch samples at tt
has a sigma of 0.18 uA, which reaches 4.3% against the worse DC polarity in
the worst sample. The dominant groups are the gm tail mirror, the rect input
mirror, the input pair and the class-B mirrors, none of them alone. After the
null the sigma is 0.005 uA and the worst sample 0.15% (``make offset``,
schematic). With each sample trimmed and nulled, the RMS error at 35 kHz and
250 mV peak is at most 1.13% over the 19 samples that can be trimmed (rms_low
mismatch run, extracted core); sample 1 lies beyond the trim range (section
4.1).

4.5 Real-number model
---------------------

The real-number model ``issrim_model`` (``model/``) has the macro's pins and
one SystemVerilog module a block, each written as its equation in the table
below. It runs in Icarus at a 5 ns step.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Block
     - Equation
     - Parameters, from the model bench
   * - gm
     - i = Gm v (1 - k v²) + i_os - i_dac
     - Gm and k from the pins to ix at 176.8 and 250 mV DC; i_os from the two
       polarities
   * - offset DAC
     - i_dac = -sign(OFS) abs(OFS) step
     - step from codes -31 and +31
   * - rect
     - ix = abs(i) on the static curve, less a dead-zone charge Q_DZ a
       crossing, through an output mirror whose time constant grows as its
       current falls (charge Q_MIRROR)
     - static curve from 0 to 20 uA; Q_DZ and Q_MIRROR fitted to the rect
       alone at 1 uA peak, 500 kHz (mean and RMS)
   * - trim DAC
     - code = TRIM
     - none
   * - core
     - iout = min(ix²/iw (1 + e(ix/iw, iw, code)), i_clip)
     - e from operating points in TEST mode over Iw 0.05 to 10 uA and Ix/Iw 0
       to 10 at the trim code, and at every code at Iw = 10 uA; i_clip from
       the same points
   * - lpf and copies
     - tau dvf/dt = vl - vf, vl = VDD - RL iout; IOUT = (VDD - vf)/RL;
       iw_target = K (VDD - vf)/RL + i_bleed; tau_w diw/dt = iw_target - iw,
       tau_w = Q_IW/(iw + i_bleed)
     - tau from the filter's AC deck (the lpf bench's deck); RL and the
       copies' limit from two DC points; i_bleed from a transient at zero
       input; K fitted to the transistors' DC reading at 176.8 mV; Q_IW
       fitted to the whole circuit's start-up at 25 mV

With EN low the model holds the output at zero and lets vf relax toward VDD
with the filter's time constant, as the circuit does. The model bench
(``signoff sim signoff/issrim.toml model``, one run a corner) trims and nulls
the transistor macro, measures the blocks through the corner's models and
netlists, writes the parameters into its run folder, and runs the model and
the transistors on the same 500 kHz, 250 mV peak sine. The transistor sine
starts from the DC state of equal RMS and is read as the limit of three
40 us windows after 10 us, which takes about 100 s against the rms bench's 11
minutes. ``make model_parameters`` copies the three corners' parameters to
``model/issrim_<corner>.svh``, generated files from which ``make model`` and,
at tt, the logic bench take them. The parameters at each corner are given in
the table below (model bench runs of ``signoff sim signoff/issrim.toml model``
of 2026-12-26).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Gm at the pins (uA/V)
     - 39.10
     - 37.01
     - 41.68
   * - Compression k (1/V²)
     - 0.0139
     - 0.0131
     - 0.0279
   * - ix offset before the null (nA)
     - 1.07
     - -0.57
     - 3.01
   * - Offset DAC step (nA)
     - 18.76
     - 17.90
     - 19.18
   * - Rect dead-zone charge Q_DZ (fC)
     - 31.9
     - 76.3
     - 0.0
   * - Rect mirror charge Q_MIRROR (fC)
     - 44.1
     - 49.6
     - 28.5
   * - Core clipping current (uA)
     - 105.9
     - 92.8
     - 110.5
   * - Copies' own limit (uA)
     - 51.7
     - 32.1
     - 77.1
   * - Filter time constant (us), pole (Hz)
     - 179.4, 887.3
     - 219.6, 724.7
     - 142.8, 1114.7
   * - RL (kOhm)
     - 13.37
     - 14.79
     - 11.87
   * - Bleed (nA)
     - 31.9
     - 32.1
     - 31.7
   * - Return ratio K
     - 0.985
     - 0.988
     - 0.984
   * - Iw mirror gate charge Q_IW (pC)
     - 3.87
     - 3.81
     - 1.13
   * - Start delay (us)
     - 0
     - 0
     - 0
   * - Trim and offset codes
     - 20, 0
     - 20, 0
     - 20, 0

The table below gives the agreement at each corner. The transistor sine's own
RMS error is set beside the rms row of the sign-off, which it must repeat
within 0.2%.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - IOUT, transistors, 500 kHz sine (uA)
     - 7.066
     - 6.661
     - 7.519
   * - IOUT, model, same sine (uA)
     - 7.125
     - 6.721
     - 7.590
   * - Model against transistors (% of reading), limit 1.5
     - 0.84
     - 0.91
     - 0.95
   * - DC reading at 176.8 mV, transistors and model (uA)
     - 7.074, 7.075
     - 6.686, 6.686
     - 7.545, 7.548
   * - RMS error of the bench's transistor sine (%)
     - 0.13
     - 0.39
     - 0.38
   * - RMS error of the rms row (%)
     - 0.13
     - 0.40
     - 0.38
   * - RMS error of the model's sine (%)
     - 0.74
     - 0.53
     - 0.64

The shortened transistor sine repeats the rms row within 0.02% at every
corner. The model reads the sine above its DC reading, the transistors below,
which sets most of the agreement figure (design notes 8.8).

The model is set beside the transistors' own small-signal, crest-factor and
start-up figures in the table below. The model's 25 mV and twelve-tone
figures come from ``make model`` (``doc/model_sweeps.rst``, the Issrim model
sweeps), the transistors' from the rms_small and crest rows of the sign-off
and the startup runs of section 4.2.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Figure
     - tt, transistors
     - tt, model
     - ss_cold, transistors
     - ss_cold, model
     - ff_hot, transistors
     - ff_hot, model
   * - 25 mV peak, 500 kHz, error (%)
     - -12.8
     - +19.1
     - -18.8
     - +37.5
     - -7.8
     - +16.5
   * - Twelve in-phase tones, 40 to 480 kHz, 250 mV peak, error (%)
     - +12.7
     - +21.4
     - +14.9
     - +23.4
     - +7.6
     - +15.0
   * - Start-up from EN, 25 mV 50 kHz (us)
     - 279.2
     - 277.2
     - 309.0
     - 308.9
     - 189.4
     - 192.1
   * - Start-up from EN, 250 mV 50 kHz (us)
     - 203.4, outside the sign-off
     - 159.1
     - not run
     - 207.6
     - not run
     - 158.6

The model differs from the transistors by more than 1.5% of reading in two
of these rows, at every corner. At 25 mV it reads 17 to 38% high where the
transistors read 8 to 19% low, because its TEST-mode core table rises to
several times the square law below Iw = 1 uA from Ix/Iw = 1.5 up (design
notes 8.3), which the closed loop on transistors does not reach. With twelve
tones it reads 7 to 9% higher than the transistors for the same reason at
Iw near 2 uA. The model therefore shows the sign of the crest-factor error
but overstates it, and it does not show the small-signal loss; its
start-up agrees within 2.7 us, because its Iw mirror charge is fitted there,
while its full-scale start of 159 us at tt is 44 us shorter than the
transistors' 203.4 us. The model's 2.5 mV points at ss_cold and ff_hot sit in the
core's high state at DC and with the signal alike, so their small errors mean
nothing. Of the sweeps' 114 points (51 crest-factor, 63 dynamic-range), 68
lie beyond 3% at tt or 5% at a corner (``make model``, model); the Issrim
model sweeps list every one.

.. figure:: plots/model_crest.png

   Error of the model against crest factor at 250 mV peak: in-phase tones,
   bipolar pulse trains, sines and a multicarrier symbol, at the three
   corners (``make model``, model).

.. figure:: plots/model_range.png

   Error of the model against sine peak at 35, 100 and 500 kHz at the three
   corners (``make model``, model).

4.6 Limits of use
-----------------

Three figures of the specification are not met.
A 25 mV peak sine at 500 kHz reads 12.8% low at tt and 18.8% low at ss_cold,
because the signal current charges the rectifier's input node while both
halves are off, and that charge never reaches the core (rect_small: 11.8% of
the mean lost at 1 uA peak at tt). Signals whose crest factor is well above
that of a sine read high: twelve in-phase tones of 250 mV total peak read
12.7% high at tt. In the mismatch run one sample of the 20 cannot be trimmed
(section 4.1), so the core error row of that run fails, and with it the
run's other two rows. All stand open in the sign-off's pending list.

The met figures with the least margin are listed in the table below so that a
user can judge them.

.. list-table::
   :header-rows: 1
   :widths: 44 16 14 26

   * - Figure
     - Worst
     - Limit
     - Run
   * - Rectifier amplifier phase margin at ff_hot (deg)
     - 47.2
     - 45
     - rect_loop, schematic
   * - Start-up, worst of the supply and temperature ends, ss (us)
     - 359.0
     - 400
     - startup, extracted core

5 Control logic implementation
==============================

The control logic runs through the kit's stock OpenROAD flow
(``$FLOW_HOME``, platform sky130hd) with a 62.5 ns clock, the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, a hold margin of
0.1 ns and a fixed die of 70 by 70 um. The flow bench times the routed block
with each corner's library loaded alone and a 5% derate. The table below gives
its figures (flow bench of ``signoff run signoff/issrim.toml``, 2026-12-26).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Limit
   * - Routing DRC and antenna violations
     - 0
     - 0
   * - Worst slack, slow corner (ns)
     - 0.600
     - at least 0
   * - Worst slack, fast corner (ns)
     - 0.110
     - at least 0
   * - Standard cells, fill and taps excluded
     - 182
     - none
   * - Cell area (um²)
     - 2,137
     - none

Both worst slacks are on hold. The logic's own bench (``signoff sim
signoff/issrim.toml logic``) runs its reset test and the self-checking bench
around the model at its typical parameters: it makes 91,065 checks with no failure, and after reset no output bit is
unknown. The largest error of the model's output from its final value while
READY is high is 0.27% at full scale from reset and 2.21% at 25 mV after a
TEST exit or a new gain code (``make logic``, model at the tt parameters of
the model bench).

6 Layout and area
=================

.. figure:: plots/core_layout.png

   The drawn core (Magic, from the kit's device generators), drawn layers only,
   by ``layout/plot.py``.

The core is drawn in five rows: the nfet mirrors, trimmed devices, the
follower's bias sink, the amplifier input pair and three of the copy loop's six
compensation capacitors at the bottom, then
the translinear loop in common centroid with dummies over deep n-well (its
upper devices in their own p-wells, with source-body ties), the Iout/2 copies
and half of the Iw pfet mirror units, the other half, and at the top the
output copies, cascodes, the amplifier's compensation capacitor, the other
three of the copy loop's and the resistor array in which RL and the copies'
source resistors are interdigitated units. Every port is
labelled on metal. The drawn core measures 335 by 185 um, and the sign-off
reports an area of 62,032 um² (``signoff run signoff/core.toml``). It passes
the kit's DRC, netgen's LVS and the capacitance extraction.

The rest of the macro stays schematic. The 40 pF filter capacitor (32 MIM units
of 25 by 25 um) and about 13,000 squares of res_high_po in the filter resistor
will add most of the macro's remaining area.
