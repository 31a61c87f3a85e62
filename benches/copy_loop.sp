Iout/2 copy loop gain at five DC inputs and in TEST, Tian's method at pr
* ---------------------------------------------------------------------------
* copy_loop.sp   Iout/2 copy loop stability
* ---------------------------------------------------------------------------
.include spice/issrim.spice

* supply, bias and logic
vdd     VDD     0   {vdd}
ibias   0       IBIAS 10u
ven     EN      0   {vdd}
vtest   TEST    0   0
* trim code 20, the nominal part's; offset code 0
vtrim4  TRIM4   0   {vdd}
vtrim   TRIM    0   0
ixt     0       IXT 0
iwt     0       IWT 0

* DC differential input, set for each case
vinp    inp_s   0   0.5
vinn    inn_s   0   0.5
rinp    inp_s   INP 1k
rinn    inn_s   INN 1k

* next stage
rload   IOUT    iout_s 5k
vout    iout_s  0   0.6

xdut VDD 0 INP INN IOUT IBIAS EN TEST IXT IWT TRIM4 TRIM TRIM4 TRIM TRIM TRIM TRIM TRIM TRIM TRIM TRIM issrim

* This deck runs from tcl/copy_loop.tcl, which breaks the loop at pr in a copy
* of the core's netlist: the follower's gate and all else on pr but the
* channels of xqr and xprc move to pr_probe, vcopy joins pr_probe to pr and
* icopy feeds pr_probe. Every path of the loop, through the follower and
* through any network from pr to the copy gates, passes there.
*
* Cases: 12.5 to 250 mV DC, then TEST with Iw 10 uA at Ix 15 uA (the trim
* point) and at Ix 22 uA, where the core output nears its clip and the copy
* carries the most current it can reach.
.control
set num_threads=1
op
set base = $curplot
let supply = v(VDD)
compose case_dc   values 0.0125 0.025 0.05 0.125 0.25 0     0
compose case_test values 0      0     0    0     0    1     1
compose case_ix   values 0      0     0    0     0    15e-6 22e-6
let k = 0
set pm_min = 360
foreach case dc12 dc25 dc50 dc125 dc250 test15 test22
  setplot $base
  let inp_level = 0.5 + case_dc[k]/2
  let inn_level = 0.5 - case_dc[k]/2
  let test_level = case_test[k]*supply
  let ix_level = case_ix[k]
  let iw_level = case_test[k]*10e-6
  alter vinp dc = inp_level
  alter vinn dc = inn_level
  alter vtest dc = test_level
  alter ixt dc = ix_level
  alter iwt dc = iw_level
  let k = k + 1

  alter v.xdut.xcore.vcopy ac = 1
  alter i.xdut.xcore.icopy ac = 0
  ac dec 40 1k 1g
  set voltage_run = $curplot
  alter v.xdut.xcore.vcopy ac = 0
  alter i.xdut.xcore.icopy ac = 1
  ac dec 40 1k 1g
  let v1 = {$voltage_run}.v(xdut.xcore.pr_probe)
  let i1 = {$voltage_run}.i(v.xdut.xcore.vcopy)
  let v2 = v(xdut.xcore.pr_probe)
  let i2 = i(v.xdut.xcore.vcopy)
  let loopgain = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let gain_db = db(loopgain)
  let phase_raw = cph(loopgain)*180/pi
  let phase_deg = phase_raw - 360*floor(phase_raw[0]/360 + 0.5)

  * A measure that finds no crossing keeps the last case's value, so a gain
  * still above one at the top of the sweep stops the run.
  let gain_top = gain_db[length(gain_db) - 1]
  if gain_top > 0
    echo "error: copy loop gain above one at 1 GHz in case $case"
    quit 1
  end
  if vecmax(gain_db) < 0
    let margin = 180
    let crossing = 0
  else
    meas ac f0db when gain_db=0 fall=last
    meas ac phase_at find phase_deg at=f0db
    let margin = 180 + phase_at
    let crossing = f0db/1e6
  end
  echo "pm_{$case}_deg = $&margin"
  echo "f0db_{$case}_mhz = $&crossing"
  if margin < $pm_min
    set pm_min = $&margin
  end
end
echo "pm_min_deg = $pm_min"
.endc
.end
