averaging loop gain at 125 mV DC, Tian's method at vf
* ---------------------------------------------------------------------------
* loop.sp   averaging loop stability
* ---------------------------------------------------------------------------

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

* 125 mV DC differential input
vinp    inp_s   0   0.5625
vinn    inn_s   0   0.4375
rinp    inp_s   INP 1k
rinn    inn_s   INN 1k

* next stage
rload   IOUT    iout_s 5k
vout    iout_s  0   0.6

* the macro's blocks, with the loop broken between lpf and the core at vf
xbias    VDD 0 IBIAS EN ibgm ibrn ibrp ibcn ibcp ibdac bleed              bias
xgm      VDD 0 INP INN ibgm isp isn                                       gm
xrect    VDD 0 isp isn ibrn ibrp ix                                       rect
xsteer   VDD 0 TEST ix IXT bleed IWT b3 iw                                core_steer
xcbias   VDD 0 ibcn ibcp pc nc vs                                         core_bias
xcore    VDD 0 EN ibcn ibcp pc nc vs vc b3 iw bleed vl vf_core IOUT       core
xlpf     VDD vl vf_lpf                                                    lpf
xtrimdac VDD 0 EN TRIM4 TRIM TRIM4 TRIM TRIM vs ibdac vc                   trimdac
xofsdac  VDD 0 ibgm TRIM TRIM TRIM TRIM TRIM TRIM isp isn                 offsetdac

* Tian probe: voltage run, then current run
vprobe  vf_core vf_lpf dc 0 ac 1
iprobe  0       vf_core dc 0 ac 0

.control
set num_threads=1
ac dec 40 1 10meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 10meg

let v1 = ac1.v(vf_core)
let i1 = ac1.i(vprobe)
let v2 = v(vf_core)
let i2 = i(vprobe)
let loopgain = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let gain_db = db(loopgain)
let phase_raw = cph(loopgain)*180/pi
* a negative-feedback loop gain is real and positive at DC, so the unwrapped
* phase is referred to the nearest multiple of 360 degrees at the lowest frequency
let phase_deg = phase_raw - 360*floor(phase_raw[0]/360 + 0.5)
let t0 = gain_db[0]
echo "t0_db = $&t0"

* A DC loop gain below one has no unity crossing, so the margin is 180 degrees.
if vecmax(gain_db) < 0
  echo "pm_deg = 180"
else
  meas ac f0db_hz when gain_db=0 fall=last
  meas ac phase_at find phase_deg at=f0db_hz
  let margin = 180 + phase_at
  echo "pm_deg = $&margin"
end
.endc
.end
