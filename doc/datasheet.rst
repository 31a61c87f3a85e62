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

The conversion is implicit. A source-degenerated PMOS pair with 1:4 input
dividers turns the input into a signal current, and a class-B current-mode
rectifier delivers its magnitude Ix. A stacked voltage-translinear loop of
nfet_01v8_lvt devices computes Iout = Ix²/Iw. Iout develops vl across a
res_high_po load RL, an RC of about 4.4 MOhm and 40 pF averages vl into vf, and
an amplifier drives two cascoded pfet copies so that the drop across each
copy's own source resistor, matched to RL, equals VDD - vf. One copy returns as
Iw, so the loop settles where Iw = rms(Ix). The other leaves at IOUT. Because
the filter acts on a voltage that is linear in Iout, a sine and a DC input of
equal RMS give the same output.

Moderate inversion and short-channel effects bend the loop away from square
law. Fixed corrections take out most of the error at low Ix, and trimmed nfet
degeneration under the output device takes out the rest at the trim point. Its
gate voltage vc comes from a 32-tap res_high_po string hung from a follower of
the vs bias node, so the step below vs is defined by a current and follows the
lvt threshold over temperature.

2 Pins
======

The macro is the subcircuit ``issrim`` with the ports below, in this order.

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
     - Trim code, TRIM4 is the MSB

3 Operation
===========

3.1 Normal operation
--------------------

With EN high and TEST low the macro needs only the 10 uA reference at IBIAS and
its trim code. A bleed of about 32 nA joins the Iw return, so the loop starts
and settles at zero input. The output follows a change of the input RMS with
the filter's time constant (about 180 us at tt), and settles within 5% in the
time given in section 4.

3.2 Power-down
--------------

With EN low every current in the macro is off, vl and vf rest at VDD and the
copy gates are pulled to VDD, so the output restarts from zero current on the
next enable. No switch touches vf. The chip's reference must be gated with EN
for the power-down current of section 4 to hold.

3.3 Trim
--------

The trim is made once, at production test, at 27 C and 1.8 V:

1. Set TEST high, source 10 uA into IWT and 15 uA into IXT.
2. From TRIM4 down to TRIM0, set the bit and keep it while IOUT stays below
   22.5 uA. IOUT rises with the code.
3. Of the last code below 22.5 uA and the next one up, keep the one whose IOUT
   lies nearer 22.5 uA.
4. If IOUT lies on one side of 22.5 uA at codes 0 and 31 both, the part cannot
   be trimmed.

``make trim CORNER=tt`` runs this search on the schematic (``tcl/trim.tcl``).
One code moves IOUT at the trim point by about 0.04 uA.

4 Characteristics
=================

The figures below are from the schematic, simulated by ``signoff run
signoff/issrim.toml`` at the three corners tt (27 C, 1.8 V), ss_cold (-20 C,
1.62 V, resistors and capacitors high) and ff_hot (85 C, 1.98 V, resistors and
capacitors low). The trim code is found at 27 C and 1.8 V at each corner's
process and then held. Limits are the specification's, and the last column
gives the status of the row in that run.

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
     - 0.077
     - 0.116
     - 0.164
     - 0.3
     - met
   * - Core error at code 16, untrimmed (uA)
     - 0.264
     - 0.400
     - 0.367
     - none
     - printed
   * - Trim code found
     - 20
     - 19
     - 21
     - 0 to 31
     - printed
   * - RMS error, 500 kHz sine, 250 mV peak (%)
     - 0.30
     - 0.09
     - 0.22
     - 3 at tt, 5
     - met
   * - RMS error, 35 kHz sine, 250 mV peak (%)
     - 0.53
     - 0.87
     - 0.42
     - 3 at tt, 5
     - met
   * - IOUT, 500 kHz sine, 250 mV peak (uA)
     - 7.02
     - 6.61
     - 7.48
     - none
     - printed
   * - Start-up from EN to 5%, 25 mV 50 kHz input (us)
     - 308.9
     - 359.9
     - 169.6
     - 400
     - met
   * - Averaging-loop phase margin at 125 mV DC (deg)
     - 159.9
     - 159.3
     - 160.9
     - 55
     - met
   * - Rectifier amplifier phase margin, least (deg)
     - 63.2
     - 70.5
     - 52.9
     - 45
     - met
   * - Output amplifier phase margin, least (deg)
     - 71.0
     - 70.9
     - 71.7
     - 45
     - met
   * - Output noise, 10 Hz to 100 kHz, 125 mV DC (nA rms)
     - 1.90
     - 1.75
     - 2.12
     - 20
     - met
   * - Supply current, full-scale input (uA)
     - 201.7
     - 196.3
     - 207.3
     - 270 at tt
     - met
   * - Supply current, EN low (uA)
     - 0.0004
     - 0.0003
     - 0.005
     - 1
     - met
   * - RMS error, 500 kHz sine, 25 mV peak (%)
     - 11.6
     - 17.2
     - 6.3
     - 3 at tt, 5
     - missed
   * - RMS error, twelve in-phase tones, 250 mV peak (%)
     - 16.1
     - 18.7
     - 11.0
     - 5
     - missed

The averaging loop's gain at DC is slightly above one, because a fixed share
of Iw is taken from the output device's current, so the loop gain is 0.5 to 0.6 dB at DC and
crosses unity between 270 and 380 Hz, where its margin is measured.

4.1 Error before and after trim
-------------------------------

.. figure:: plots/core_error.png

   Core error after trim against Ix at Iw = 10 uA, from the core_error runs of
   the sign-off (schematic). ``make plots`` draws it from that run's logs.

Before trim, at the middle code 16, the core error over Ix of 1 to 15 uA is 0.26
to 0.40 uA over the three corners. After trim it is 0.08 to 0.16 uA. One code
moves IOUT at the trim point by about 0.04 uA.

In a fixed-seed mismatch run of 20 samples at tt, 9 samples trim to a core
error of 0.46 uA at worst. The other 11 cannot be trimmed, because the trimmed
degeneration can only lower Iout and these samples leave Iout 0.20 to 1.75 uA
under 22.5 uA at code 31. The mismatch row is therefore not met.

4.2 Start-up
------------

.. figure:: plots/startup.png

   IOUT after EN rises with a 25 mV peak 50 kHz input at code 16, from the
   startup runs of the sign-off (schematic). The output overshoots while Iw
   is still near the bleed level and settles from above.

4.3 Untrimmed gain
------------------

The trim does not act on the transconductance, so the absolute gain keeps its
spread. For a DC input of 176.8 mV the output is 7.00 uA at tt, 6.62 uA at
ss_cold and 7.47 uA at ff_hot (rms runs), which is 39.6, 37.4 and 42.2 uA/V, or
-6.4% to +5.6% from the nominal 40 uA/V.

4.4 Offset
----------

Over 20 mismatch samples at tt, the ix offset of gm and rect for DC inputs of
+176.8 and -176.8 mV is 0.05 uA on average with a sigma of 0.18 uA (``make
offset``, schematic). Against the worse DC polarity this alone reaches 4.3%
in the worst sample, and 6 of the 20 samples exceed 3%. The macro has no offset
null yet.


5 Area
======

The core is not drawn yet, so no area is reported. The 40 pF filter capacitor
(32 MIM units of 25 by 25 um) and about 13,000 squares of res_high_po in the
filter resistor will dominate it.
