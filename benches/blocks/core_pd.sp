core_pd block bench, power-down current and states with EN low
* ---------------------------------------------------------------------------
* core_pd.sp   Core supply current and node states with EN low
* ---------------------------------------------------------------------------

.include spice/core_bias.spice
.include spice/core_steer.spice
.include spice/core.spice

* supplies and logic
vdd    VDD  0    {vdd}
ven    EN   0    0
vtest  TEST 0    0

* bias cell outputs are off in power-down
ribn   ibcn 0    1g
ribp   ibcp 0    1g
ribl   bleed 0   1g

* rectifier and tester pins idle
rix    ix   0    1g
rixt   IXT  0    1g
riwt   IWT  0    1g
vio    IOUT 0    0.6

* lpf stand-in and a trim setting
rf     vl   vf   4meg
cf     vf   VDD  40p
ec     vcs  0    vs   0    1
vstep  vcs  vc   0.6

xsteer VDD 0 TEST ix IXT bleed IWT b3 iw core_steer
xcbias VDD 0 ibcn ibcp pc nc vs core_bias
xcore  VDD 0 EN ibcn ibcp pc nc vs vc b3 iw bleed vl vf IOUT core

.control
set num_threads=1
op
let supply = v(VDD)
set vcorner = "$&supply"
tran 100n 200u
meas tran idd avg i(vdd) from=150u to=200u
meas tran iout avg i(vio) from=150u to=200u
let ipd_ua = abs(idd)*1e6
let iout_na = iout*1e9
let vl_below_vdd_mv = ($vcorner - v(vl)[length(v(vl))-1])*1e3
let g_below_vdd_mv = ($vcorner - v(xcore.xamp.g)[length(v(vl))-1])*1e3
echo "ipd_ua = $&ipd_ua"
echo "iout_na = $&iout_na"
echo "vl_below_vdd_mv = $&vl_below_vdd_mv"
echo "g_below_vdd_mv = $&g_below_vdd_mv"
.endc
.end
