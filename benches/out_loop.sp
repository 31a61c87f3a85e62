output amplifier loop gain at copy currents of 1 and 22.5 uA
* ---------------------------------------------------------------------------
* out_loop.sp   output amplifier stability
* ---------------------------------------------------------------------------

.include spice/core_bias.spice
.include spice/core.spice

* supply and the bias cell's 5 uA currents
vdd     VDD     0    {vdd}
ven     EN      0    {vdd}
ibn     ibcn    0    5u
ibp     0       ibcp 5u
xbias   VDD 0 ibcn ibcp pc nc vs core_bias

* filtered node set for the copy current, (VDD - vf) / RL
vf      vf      0    {vdd - 1u * 13.37k}

* next stage on IOUT, the Iw diode level on the return
rload   IOUT    iout_s 5k
vout    iout_s  0    0.6
vret    ret     0    0.6

* amplifier broken at its feedback input, Tian probe
vprobe  fb      vso  dc 0 ac 1
iprobe  0       fb   dc 0 ac 0
xamp    VDD 0 EN vf fb vso IOUT ret ibcn ibcp pc core_amp

.control
set num_threads=1
op
let supply = v(VDD)
set supply_v = $&supply
set pm_min = 360
foreach copy 1e-6 22.5e-6
  let vf_set = $supply_v - $copy * 13.37e3
  alter vf dc = vf_set
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 10 1g
  set voltage_run = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 10 1g
  let v1 = {$voltage_run}.v(fb)
  let i1 = {$voltage_run}.i(vprobe)
  let loopgain = -1/(1 - 1/(2*(i1*v(fb) - v1*i(vprobe)) + v1 + i(vprobe)))
  let gain_db = db(loopgain)
  let phase_raw = cph(loopgain)*180/pi
  let phase_deg = phase_raw - 360*floor(phase_raw[0]/360 + 0.5)
  if vecmax(gain_db) < 0
    let margin = 180
  else
    meas ac f0db when gain_db=0 fall=last
    meas ac phase_at find phase_deg at=f0db
    let margin = 180 + phase_at
  end
  echo "copy $copy: phase margin $&margin"
  if margin < $pm_min
    set pm_min = $&margin
  end
end
echo "pm_min_deg = $pm_min"
.endc
.end
