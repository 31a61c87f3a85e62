rect_loop block bench
* ---------------------------------------------------------------------------
* rect_loop.sp   Rectifier amplifier loop gain, broken at its input
* ---------------------------------------------------------------------------

.param vix=1.35
* the core input node sits at 1.37 V at ss cold

.include spice/rect.spice

VDD    vdd   0     {vdd}

* bias currents
IBRN   ibrn  0     5u
IBRP   vdd   ibrp  5u

* gm tails and the signal current, isp - isn = 2 x ISIG
ISP    vdd   isp   30u
ISN    vdd   isn   30u
ISIG   isn   isp   0

VIX    ix    0     {vix}

* rect with its amplifier input opened
* The inductor closes the loop at DC only and the capacitor injects the test
* signal, so the amplifier sees the same operating point as in rect.
XIN    vdd 0 isp isn ibrn ibrp vcn vb             rect_in
XAMP   vdd 0 ain isp ibrp vcn vb jn jneg          rect_amp
XOUT   vdd 0 isp isn jn jneg ibrn ibrp vcn ix     rect_out
LB     isn   ain   1k
CB     ain   inj   1
VINJ   inj   0     dc 0 ac 1

.control
set num_threads=1
save isn ain
let pm_min = 360
foreach sig -7.5u -0.5u -0.05u 0.05u 0.5u 7.5u
  alter ISIG = $sig
  ac dec 40 1k 10g
  let tg = -v(isn) / v(ain)
  let tg_db = db(tg)
  let tg_ph = 180 / pi * cph(tg)
  meas ac f0 when tg_db=0 fall=1
  meas ac ph0 find tg_ph at=f0
  let pm = 180 + ph0
  if pm > 180
    let pm = pm - 360
  end
  echo "isp - isn = 2 x $sig"
  print f0 pm
  if pm < pm_min
    let pm_min = pm
  end
  destroy all
end
print pm_min
.endc

.end
