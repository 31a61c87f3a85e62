core_loop block bench, averaging loop with TEST low, DC and rectified-sine Ix
* ---------------------------------------------------------------------------
* core_loop.sp   Loop settling on DC and full-wave rectified Ix
* ---------------------------------------------------------------------------

.include spice/core_bias.spice
.include spice/core_steer.spice
.include spice/core.spice

* supplies and logic
vdd    VDD  0    {vdd}
ven    EN   0    {vdd}
vtest  TEST 0    0

* bias cell stand-ins
ibn    ibcn 0    5u
ibp    0    ibcp 5u
ibl    0    bleed 30n

* rectifier stand-in, sel 1 gives DC of the same RMS
vsel   sel  0    0
bix    0    ix   I = (1-v(sel))*10u*abs(sin(2*3.14159265*500k*time)) + v(sel)*7.0711u

* tester pins open, output held at 0.6 V
rixt   IXT  0    1g
riwt   IWT  0    1g
vio    IOUT 0    0.6

* averaging filter of the lpf cell, ideal here
rf     vl   vf   4meg
cf     vf   VDD  40p

* compensation gate at the tt null of core_error
ec     vcs  0    vs   0    1
vstep  vcs  vc   0.6024

xsteer VDD 0 TEST ix IXT bleed IWT b3 iw core_steer
xcbias VDD 0 ibcn ibcp pc nc vs core_bias
xcore  VDD 0 EN ibcn ibcp pc nc vs vc b3 iw bleed vl vf IOUT core

* start near the answer to keep the run short
.ic v(vf)={vdd-0.141}
.save i(vio) @m.xcore.xnwa.msky130_fd_pr__nfet_01v8_lvt[id] @m.xcore.xnwb.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1

* rectified sine
alter vsel dc = 0
tran 5n 300u 0 5n
meas tran iout_sine avg i(vio) from=250u to=300u
meas tran iout_sine_early avg i(vio) from=200u to=250u
set sine = "$&iout_sine"
set sine_early = "$&iout_sine_early"

* DC of equal RMS
alter vsel dc = 1
tran 5n 300u 0 5n
meas tran iout_dc avg i(vio) from=250u to=300u
meas tran iout_dc_early avg i(vio) from=200u to=250u
let iw = @m.xcore.xnwa.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xcore.xnwb.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran iw_dc avg iw from=250u to=300u
let err_pct = 100*($sine - iout_dc)/iout_dc
let sine_drift_pct = 100*($sine - $sine_early)/$sine
let dc_drift_pct = 100*(iout_dc - iout_dc_early)/iout_dc
echo "iout_sine_ua = $sine"
echo "iout_dc_ua = $&iout_dc"
echo "iw_dc_ua = $&iw_dc"
echo "err_pct = $&err_pct"
echo "sine_drift_pct = $&sine_drift_pct"
echo "dc_drift_pct = $&dc_drift_pct"
.endc
.end
