rect_dc block bench
* ---------------------------------------------------------------------------
* rect_dc.sp   Rectifier transfer, offset and half-wave gains
* ---------------------------------------------------------------------------

.param vix=1.35
* the core input node sits at 1.37 V at ss cold

.include spice/rect.spice

VDD    vdd   0     {vdd}

* bias currents
IBRN   ibrn  0     5u
IBRP   vdd   ibrp  5u

* gm tails of 30 uA and a differential signal, isp - isn = 2 x ISIG
ISP    vdd   isp   30u
ISN    vdd   isn   30u
ISIG   isn   isp   0

* core input node
VIX    ix    0     {vix}

X1     vdd 0 isp isn ibrn ibrp ix rect

.control
set num_threads=1
save i(vix) i(vdd) isp isn

* zero input
op
let ix0_na = i(vix) * 1e9
let idd_ua = -i(vdd) * 1e6 - 60
let node_v = v(isp)
print ix0_na idd_ua node_v

* sweep of the signal current, isp - isn from -15 to +15 uA
dc ISIG -7.5u 7.5u 0.05u
meas dc ix_p1   find i(vix) at=0.5u
meas dc ix_n1   find i(vix) at=-0.5u
meas dc ix_p10  find i(vix) at=5u
meas dc ix_n10  find i(vix) at=-5u
meas dc ix_p7   find i(vix) at=3.5355u
meas dc ix_n7   find i(vix) at=-3.5355u
meas dc ix_p15  find i(vix) at=7.5u
meas dc ix_n15  find i(vix) at=-7.5u

* half-wave gains between 1 and 10 uA, and their intercepts
let gain_p = (ix_p10 - ix_p1) / 9u
let gain_n = (ix_n10 - ix_n1) / 9u
let gain_diff_pct = (gain_p - gain_n) / ((gain_p + gain_n) / 2) * 100
let offset_na = ((ix_p1 - gain_p * 1u) - (ix_n1 - gain_n * 1u)) / 2 * 1e9

* odd and even parts at the DC reference, 7.071 uA
let odd_7_na = (ix_p7 - ix_n7) / 2 * 1e9
let odd_7_pct = (ix_p7 - ix_n7) / (ix_p7 + ix_n7) * 100
let gain_err_pct = ((ix_p7 + ix_n7) / 2 / 7.0711u - 1) * 100
let err_15_pct = ((ix_p15 + ix_n15) / 2 / 15u - 1) * 100
print gain_p gain_n gain_diff_pct offset_na odd_7_na odd_7_pct gain_err_pct err_15_pct
let offset_abs_na = abs(offset_na)
let gain_diff_abs_pct = abs(gain_diff_pct)
echo "offset_abs_na = $&offset_abs_na"
echo "gain_diff_abs_pct = $&gain_diff_abs_pct"

* node excursion
let dv = v(isn) - v(isp)
let dv_max_mv = vecmax(abs(dv)) * 1000
print dv_max_mv
.endc

.end
