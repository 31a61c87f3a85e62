rectifier loss at 1 uA peak, 35 and 500 kHz
* ---------------------------------------------------------------------------
* rect_small.sp   Rectifier signal loss at 1 uA peak
* ---------------------------------------------------------------------------

* The corner, models and cells come from signoff sim (bench rect_small), so
* the deck sets no temperature or supply of its own.
.include ../../spice/gm.spice
.include ../../spice/rect.spice

* the core input node sits at 1.37 V at ss cold
.param vix=1.35

VDD    vdd   0     {vdd}

* bias currents
IBGM   ibgm  0     5u
IBRN   ibrn  0     5u
IBRP   vdd   ibrp  5u

* source impedance
* The gm cell, its inputs held at the common mode, supplies the tails and
* loads the input nodes with its own drains. The signal is injected as a
* current, so its amplitude does not follow the corner's Gm.
VCM    cm    0     0.5
RINP   cm    inp   1k
RINN   cm    inn   1k
XGM    vdd 0 inp inn ibgm isp isn gm

* signal, isp - isn = 2 x ISIG, 1 uA peak
ISIG   isn   isp   dc 0 sin(0 0.5u 500k 0 0 0)

* core input node
VIX    ix    0     {vix}

X1     vdd 0 isp isn ibrn ibrp ix rect

.control
set num_threads=1
option noinit
save i(vix)

* zero input
op
let ix0 = i(vix)

* 500 kHz, the last two of six periods
tran 0.5n 12u 0 0.5n
meas tran ix_500k avg i(vix) from=8u to=12u
meas tran rms_500k rms i(vix) from=8u to=12u

* 35 kHz, the last two of four periods
alter @ISIG[sin] = [ 0 0.5u 35k 0 0 0 ]
tran 2n 114.286u 0 2n
meas tran ix_35k avg i(vix) from=57.143u to=114.286u
meas tran rms_35k rms i(vix) from=57.143u to=114.286u

* loss of the signal's mean against 2/pi x 1 uA
let ideal = 2 / pi * 1u
let ix0_na = op1.ix0 * 1e9
let loss_500k_pct = (1 - (tran1.ix_500k - op1.ix0) / ideal) * 100
let loss_35k_pct = (1 - (tran2.ix_35k - op1.ix0) / ideal) * 100
* the converter squares ix, so the RMS is printed too, against 1 uA / sqrt(2)
let rms_loss_500k_pct = (1 - tran1.rms_500k / (1u / sqrt(2))) * 100
let rms_loss_35k_pct = (1 - tran2.rms_35k / (1u / sqrt(2))) * 100
echo "ix0_na = $&ix0_na"
echo "loss_35k_pct = $&loss_35k_pct"
echo "loss_500k_pct = $&loss_500k_pct"
echo "rms_loss_35k_pct = $&rms_loss_35k_pct"
echo "rms_loss_500k_pct = $&rms_loss_500k_pct"
.endc

.end
