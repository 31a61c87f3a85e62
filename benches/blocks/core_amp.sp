* core_amp: output amplifier loop gain and output noise
* ---------------------------------------------------------------------------
* core_amp.sp   Output amplifier stability and IOUT noise
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/core_bias.spice
.include ../../spice/core_steer.spice
.include ../../spice/core.spice
.option num_threads=1

* supplies and bias cell stand-ins
vdd    VDD  0    1.8
ven    EN   0    1.8
ibn    ibcn 0    5u
ibp    0    ibcp 5u
xbias  VDD 0 ibcn ibcp pc nc vs core_bias

* loop broken at the amplifier input
vfa    vfa  0    1.78
lbr    vsoa fba  1g
cinj   fba  inj  1
vinj   inj  0    dc 0 ac 1
vioa   ioa  0    0.6
vreta  reta 0    0.6
xampa  VDD 0 EN vfa fba vsoa ioa reta ibcn ibcp pc core_amp

* closed loop at IOUT of 5 uA for noise
vfb    vfb  0    dc 1.7 ac 0
viob   iob  0    0.6
vretb  retb 0    0.6
xampb  VDD 0 EN vfb vsob vsob iob retb ibcn ibcp pc core_amp
hsense nio  0    viob 1

.control
set num_threads=1

* corner of this run
set tcorner = 27
set vcorner = 1.8
option temp = $tcorner
alter vdd dc = $vcorner
alter ven dc = $vcorner
let vfb_set = $vcorner - 0.1003
alter vfb dc = vfb_set

* loop gain at copy currents of 1 and 22.5 uA
set copies = ( 1 22.5 )
let pm_min = 360
foreach iu $copies
  let vfset = $vcorner - $iu*1e-6*20.05e3
  alter vfa dc = vfset
  ac dec 40 10 1g
  let t = -v(vsoa)/v(fba)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac f0db when tdb=0
  meas ac ph0 find tph at=f0db
  let pm = 180 + ph0
  echo "copy_ua = $iu f0db_hz = $&f0db pm_deg = $&pm"
  if pm < pm_min
    let pm_min = pm
  end
  destroy ac1
end

* copy current at the last setting
op
let icopy = i(vioa)*1e6
echo "copy_check_ua = $&icopy"
echo "pm_min_deg = $&pm_min"

* output noise, 10 Hz to 100 kHz
noise v(nio) vfb dec 20 10 100k
setplot noise2
let in_rms_na = onoise_total*1e9
echo "in_rms_na = $&in_rms_na"
.endc
.end
