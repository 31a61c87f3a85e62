rect_tran block bench
* ---------------------------------------------------------------------------
* rect_tran.sp   Rectifier at 500 kHz, 10 uA peak
* ---------------------------------------------------------------------------

.param vix=1.35
* the core input node sits at 1.37 V at ss cold

.include spice/rect.spice

VDD    vdd   0     {vdd}

* bias currents
IBRN   ibrn  0     5u
IBRP   vdd   ibrp  5u

* gm tails of 30 uA and a 500 kHz signal, isp - isn = 10 uA peak
ISP    vdd   isp   30u
ISN    vdd   isn   30u
ISIG   isn   isp   sin(0 5u 500k 0 0 0)

VIX    ix    0     {vix}

X1     vdd 0 isp isn ibrn ibrp ix rect

.control
set num_threads=1
option noinit
save i(vix) isn isp
tran 0.2n 12u 2u 0.2n

* two periods after settling, the reference is the ideal rectified sine
let s = 2 * 5u * sin(2 * pi * 500k * time)
let ideal = abs(s)
meas tran ix_mean avg i(vix) from=8u to=12u
meas tran ix_rms rms i(vix) from=8u to=12u
let mean_err_pct = (ix_mean / (2 / pi * 10u) - 1) * 100
let rms_err_pct = (ix_rms / (10u / sqrt(2)) - 1) * 100
print mean_err_pct rms_err_pct
let rms_err_abs_pct = abs(rms_err_pct)
echo "rms_err_abs_pct = $&rms_err_abs_pct"

* DC of equal RMS, both polarities
* The ideal carries the mirror's static gain error, which a DC reference
* cancels, so the RMS is also held against DC as the converter reads it.
dc ISIG -4u 4u 0.05u
meas dc ix_dcp find i(vix) at=3.5355u
meas dc ix_dcn find i(vix) at=-3.5355u
let rms_dc_err_pct = max(abs(tran1.ix_rms / ix_dcp - 1), abs(tran1.ix_rms / ix_dcn - 1)) * 100
echo "rms_dc_err_pct = $&rms_dc_err_pct"
setplot tran1

* crossings, ix against the ideal at 1 uA on each rising edge
meas tran t_id_p when ideal=1u rise=1 td=10u
meas tran t_ix_p when i(vix)=1u rise=1 td=10u
meas tran t_id_n when ideal=1u rise=1 td=11u
meas tran t_ix_n when i(vix)=1u rise=1 td=11u
let delay_p_ns = (t_ix_p - t_id_p) * 1e9
let delay_n_ns = (t_ix_n - t_id_n) * 1e9
print delay_p_ns delay_n_ns
let delay_max_ns = max(abs(delay_p_ns), abs(delay_n_ns))
echo "delay_max_ns = $&delay_max_ns"

* node excursion
let dv = v(isn) - v(isp)
meas tran dv_max max dv from=8u to=12u
meas tran dv_min min dv from=8u to=12u
.endc

.end
