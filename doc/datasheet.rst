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

RESULTS_SECTION

5 Area
======

The core is not drawn yet, so no area is reported. The 40 pF filter capacitor
(32 MIM units of 25 by 25 um) and about 13,000 squares of res_high_po in the
filter resistor will dominate it.
