Start kick on the Iw return after EN
* ---------------------------------------------------------------------------
* kick.sp   start kick width and residue on the Iw return
* ---------------------------------------------------------------------------
.include spice/bias.spice

vdd     VDD     0   {vdd}

* EN through the logic's driver, the reference gated with it
ven     en_s    0   dc {vdd} pwl(0 0 1u 0 1.0015u {vdd})
ren     en_s    EN  1k
bibias  0       IBIAS  i = {10u / vdd} * max(v(en_s), 0)

* the other outputs at their loads' levels
vsink   sink    0   0.8
vsource source  0   {vdd-0.5}

xbias   VDD 0 IBIAS EN sink sink source sink source sink bleed bias

* Iw return into the core's Iw diode and its two copies, two units each
vamm    bleed   iw  0
xdiode  iw      iw  0   0  sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiodb  iw      iw  0   0  sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy1  sink    iw  0   0  sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy2  sink    iw  0   0  sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy3  sink    iw  0   0  sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy4  sink    iw  0   0  sky130_fd_pr__nfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1

* bleed alone, EN held high
op
let bleed_dc = i(vamm)
let en_half = v(VDD) / 2
set bleed_dc = $&bleed_dc
set en_half = $&en_half

* The residue is read 40 us after EN, when the Iw diode has settled on the
* bleed, and against the operating point's bleed.
tran 10n 42u 0 20n
meas tran en_at  when v(EN)=$en_half rise=1
meas tran kick   avg  i(vamm) from=2u to=3u
let half = (kick + $bleed_dc) / 2
meas tran end_at when i(vamm)=half fall=last
meas tran late   avg  i(vamm) from=40u to=41u
let kick_ua = (kick - $bleed_dc) * 1e6
let width_us = (end_at - en_at) * 1e6
let residue_na = abs(late - $bleed_dc) * 1e9
let bleed_na = $bleed_dc * 1e9
echo "kick_ua = $&kick_ua"
echo "width_us = $&width_us"
echo "residue_na = $&residue_na"
echo "bleed_na = $&bleed_na"
.endc
.end
