rectifier amplifier loop gain at six signal currents
* ---------------------------------------------------------------------------
* rect_loop.sp   rectifier amplifier stability
* ---------------------------------------------------------------------------

.include spice/rect.spice

* supply and the bias cell's 5 uA currents
vdd     VDD     0    {vdd}
ibrn    ibrn    0    5u
ibrp    0       ibrp 5u

* gm tails, with the signal current isp - isn set by isig
itailp  VDD     isp  30u
itailn  VDD     isn  30u
isig    isn     isp  0

* core input node
vix     ix      0    {vdd - 0.3}

* amplifier broken at its input, Tian probe
vprobe  ain     isn  dc 0 ac 1
iprobe  0       ain  dc 0 ac 0
xin     VDD 0 isp isn ibrn ibrp vcn vb            rect_in
xamp    VDD 0 ain isp ibrp vcn vb jn jneg         rect_amp
xout    VDD 0 isp isn jn jneg ibrn ibrp vcn ix    rect_out

* At zero signal current both halves are off and the loop is open by design,
* so the margin is taken only where a half conducts.
.control
set num_threads=1
set pm_min = 360
foreach half -7.5e-6 -0.5e-6 -0.05e-6 0.05e-6 0.5e-6 7.5e-6
  alter isig dc = $half
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 1k 10g
  set voltage_run = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 1k 10g
  let v1 = {$voltage_run}.v(ain)
  let i1 = {$voltage_run}.i(vprobe)
  let loopgain = -1/(1 - 1/(2*(i1*v(ain) - v1*i(vprobe)) + v1 + i(vprobe)))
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
  echo "half-signal $half: phase margin $&margin"
  if margin < $pm_min
    set pm_min = $&margin
  end
end
echo "pm_min_deg = $pm_min"
.endc
.end
