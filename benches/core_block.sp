Core error of the drawn core after the compensation null, Iw 10 uA, Ix 1 to 15 uA
* ---------------------------------------------------------------------------
* core_block.sp   core error sweep on the drawn core alone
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

xsteer VDD 0 TEST ix IXT bleed IWT b3 iw core_steer
xcbias VDD 0 ibcn ibcp pc nc vs core_bias
xcore  VDD 0 EN ibcn ibcp pc nc vs vc b3 iw bleed vl vf IOUT core

.control
set num_threads=1

* The null is taken at the corner itself, so that the figure is the drawn
* core's own accuracy. Holding the code found at 27 C is judged by the macro's
* core_error rows, with the trim DAC whose drop follows temperature.

* null of IOUT - 22.5 uA at Ix = 15 uA
dc vstep 0.1 1.3 0.005
let resid = i(vio) - 22.5e-6
let vnull = -1
meas dc vnull when resid=0
if vnull < 0
  echo "core_block: no null found"
  quit 1
end

* sweep
set vstep_null = "$&vnull"
alter vstep dc = $vstep_null
dc ixt 1u 15u 0.5u
let ix = i(vixt)
let err = i(vio) - ix*ix/10e-6
let err_max_ua = vecmax(abs(err))*1e6
echo "vstep_null = $vstep_null"
echo "err_max_ua = $&err_max_ua"
.endc
.end
