core_amp block bench, output amplifier loop gain and output noise
* ---------------------------------------------------------------------------
* core_amp.sp   Output amplifier stability and IOUT noise
* ---------------------------------------------------------------------------

.include spice/core_bias.spice
.include spice/core_steer.spice
.include spice/core.spice

* supplies and bias cell stand-ins
vdd    VDD  0    {vdd}
ven    EN   0    {vdd}
ibn    ibcn 0    5u
ibp    0    ibcp 5u
xbias  VDD 0 ibcn ibcp pc nc vs core_bias

* loop broken at the amplifier input
vfa    vfa  0    {vdd - 0.02}
lbr    vsoa fba  1g
cinj   fba  inj  1
vinj   inj  0    dc 0 ac 1
vioa   ioa  0    0.6
vreta  reta 0    0.6
xampa  VDD 0 EN vfa fba vsoa ioa reta ibcn ibcp pc core_amp

* closed loop at IOUT of 5 uA for noise
vfb    vfb  0    dc {vdd - 0.067} ac 0
viob   iob  0    0.6
vretb  retb 0    0.6
xampb  VDD 0 EN vfb vsob vsob iob retb ibcn ibcp pc core_amp
hsense nio  0    viob 1

.control
set num_threads=1

* corner of this run
* RL is two units of 6.68 kOhm, so the filtered node sits RL x Iout below VDD.
op
let supply = v(VDD)
set vcorner = "$&supply"
set rl = 13.37e3

* loop gain at copy currents of 1 and 22.5 uA
set copies = ( 1 22.5 )
set pm_min = 360
foreach iu $copies
  let vfset = $vcorner - $iu*1e-6*$rl
  alter vfa dc = vfset
  ac dec 40 10 1g
  let t = -v(vsoa)/v(fba)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac f0db when tdb=0
  meas ac ph0 find tph at=f0db
  let pm = 180 + ph0
  echo "copy_ua = $iu f0db_hz = $&f0db pm_deg = $&pm"
  if pm < $pm_min
    set pm_min = "$&pm"
  end
  destroy ac1
end

* copy current at the last setting
op
let icopy = i(vioa)*1e6
echo "copy_check_ua = $&icopy"
echo "pm_min_deg = $pm_min"

* output noise, 10 Hz to 100 kHz
noise v(nio) vfb dec 20 10 100k
let in_rms_na = onoise_total*1e9
echo "in_rms_na = $&in_rms_na"
.endc
.end
