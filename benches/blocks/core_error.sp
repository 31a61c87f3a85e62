core_error block bench, TEST high, Iw 10 uA, Ix 1 to 15 uA
* ---------------------------------------------------------------------------
* core_error.sp   Core error sweep after compensation null
* ---------------------------------------------------------------------------

.include spice/core_bias.spice
.include spice/core_steer.spice
.include spice/core.spice

* supplies and logic
vdd    VDD  0    {vdd}
ven    EN   0    {vdd}
vtest  TEST 0    {vdd}

* bias cell stand-ins
ibn    ibcn 0    5u
ibp    0    ibcp 5u
ibl    0    bleed 30n

* tester currents and the rectifier output
iwt    0    IWT  10u
ixt    0    ixm  15u
vixt   ixm  IXT  0
irect  0    ix   5u

* output held at 0.6 V, vf shorted to vl for DC
vio    IOUT 0    0.6
vfl    vf   vl   0

* trim gate referred to vs, as the trimdac drives it
ec     vcs  0    vs   0    1
vstep  vcs  vc   0.8

* corner temperature, read back in the control block
btemp  tcorner 0  v=temper

xsteer VDD 0 TEST ix IXT bleed IWT b3 iw core_steer
xcbias VDD 0 ibcn ibcp pc nc vs core_bias
xcore  VDD 0 EN ibcn ibcp pc nc vs vc b3 iw bleed vl vf IOUT core

.control
set num_threads=1
save all @m.xcore.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xcore.xq1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xq1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* corner of this run, restored after the null
op
let supply = v(VDD)
let temperature = v(tcorner)
set vcorner = "$&supply"
set tcorner = "$&temperature"

* null of IOUT - 22.5 uA at Ix = 15 uA
* The null is taken at the corner itself, because a fixed step below vs does
* not follow the trim DAC over temperature. Holding the code found at 27 C is
* judged on the whole trim path (core_trim).
dc vstep 0.1 1.3 0.005
let resid = i(vio) - 22.5e-6
let vnull = -1
meas dc vnull when resid=0
if vnull < 0
  echo "core_error: no null found"
  quit 1
end
set vstep_null = "$&vnull"

* trim slope, monotonicity and span
let dres = deriv(resid)
let slope_max = vecmax(dres)
let slope_min = vecmin(dres)
let vlo = vnull - 0.008
let vhi = vnull + 0.008
meas dc rlo find resid at=vlo
meas dc rhi find resid at=vhi
let step_8mv_ua = abs(rhi - rlo)/2*1e6
set step_8mv = "$&step_8mv_ua"
if slope_max > 1e-9
  echo "core_error: residual not monotonic in the step"
end
meas dc r035 find resid at=0.35
meas dc r085 find resid at=0.85
let r035_ua = r035*1e6
let r085_ua = r085*1e6
set trim_span = "$&r035_ua $&r085_ua"
set slope_span = "$&slope_min $&slope_max"

* sweep at the corner
alter vstep dc = $vstep_null
option temp = $tcorner
alter vdd dc = $vcorner
alter ven dc = $vcorner
alter vtest dc = $vcorner
dc ixt 1u 15u 0.5u
let ix = i(vixt)
let ix_ua = ix*1e6
let err = i(vio) - ix*ix/10e-6
let err_ua = err*1e6
print ix_ua err_ua
let err_max_ua = vecmax(abs(err))*1e6

* headroom at Ix = 15 uA, the last point
let last = length(ix) - 1
let copy_gate_v = v(xcore.xamp.g)[last]
let m1_margin = @m.xcore.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds][last] - @m.xcore.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat][last]
let q1_margin = @m.xcore.xq1a.msky130_fd_pr__nfet_01v8_lvt[vds][last] - @m.xcore.xq1a.msky130_fd_pr__nfet_01v8_lvt[vdsat][last]
let sat_margin_mv = min(m1_margin, q1_margin) * 1e3

echo "vstep_null = $vstep_null"
echo "iout_per_8mv_ua = $step_8mv"
echo "slope_range_a_per_v = $slope_span"
echo "resid_ua_at_step_0.35_0.85 = $trim_span"
echo "err_max_ua = $&err_max_ua"
echo "copy_gate_v = $&copy_gate_v"
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
