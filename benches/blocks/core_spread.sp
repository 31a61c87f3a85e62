core spread: IOUT at the trim point before trim, TEST high, one mismatch sample
* ---------------------------------------------------------------------------
* core_spread.sp   Untrimmed IOUT at Ix 15 uA and 8 uA
* ---------------------------------------------------------------------------
.include header.spice
.include cells.spice

* supply, bias and logic
vdd     VDD     0    1.8
ibias   0       IBIAS 10u
ven     EN      0    1.8
vtest   TEST    0    1.8
xbias   VDD 0 IBIAS EN ibgm ibrn ibrp ibcn ibcp ibdac bleed bias

* front-end bias outputs parked at their loads' levels
vgm     ibgm    0    0.9
vrn     ibrn    0    0.9
vrp     ibrp    0    0.5

* trim code set by the tool (16 unless told)
vtrim4  TRIM4   0    {code4}
vtrim3  TRIM3   0    {code3}
vtrim2  TRIM2   0    {code2}
vtrim1  TRIM1   0    {code1}
vtrim0  TRIM0   0    {code0}

* tester currents, rectifier output idle
ixt     0       IXT  15u
iwt     0       IWT  10u
rix     ix      0    1meg

* output held at 0.6 V
vio     IOUT    0    0.6

xsteer  VDD 0 TEST ix IXT bleed IWT b3 iw                  core_steer
xcbias  VDD 0 ibcn ibcp pc nc vs                           core_bias
xcore   VDD 0 EN ibcn ibcp pc nc vs vc b3 iw bleed vl vf IOUT core
xlpf    VDD vl vf                                          lpf
xdac    VDD 0 EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vs ibdac vc trimdac

.control
set num_threads=1
op
let iout_15_ua = i(vio)*1e6
alter ixt dc = 8u
op
let iout_08_ua = i(vio)*1e6
let iout_15_ua = op1.iout_15_ua
echo "iout_15_ua = $&iout_15_ua"
echo "iout_08_ua = $&iout_08_ua"
.endc
.end
