gm_dc block bench
* ---------------------------------------------------------------------------
* gm_dc.sp   Transconductance, compression and drain currents
* ---------------------------------------------------------------------------

.include spice/gm.spice

VDD    vdd   0     {vdd}

* differential input at 0.5 V common mode
VCM    cm    0     0.5
VD     vd    0     0
EINP   inp   cm    vd    0     0.5
EINN   inn   cm    vd    0     -0.5

* ibgm sink from the bias cell
IBGM   ibgm  0     5u

* rect inputs held at 0.5 V
VISP   isp   0     0.5
VISN   isn   0     0.5

X1     vdd 0 inp inn ibgm isp isn gm

.control
set num_threads=1
save i(visp) i(visn) vdd x1.src_p x1.src_n x1.gate_p
+ @m.x1.xtp.msky130_fd_pr__pfet_01v8[vds] @m.x1.xtp.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.x1.xtn.msky130_fd_pr__pfet_01v8[vds] @m.x1.xtn.msky130_fd_pr__pfet_01v8[vdsat]

* headroom at zero input
op
let tail_vsd = v(vdd) - v(x1.src_p)
let isp_ua = i(visp) * 1e6
let isn_ua = i(visn) * 1e6
let gate_v = v(x1.gate_p)
print tail_vsd isp_ua isn_ua gate_v

* sweep of the differential input, 5 mV steps, index 50 at zero
dc VD -0.25 0.25 0.005
let di = i(visp) - i(visn)
let gm_uav = (di[51] - di[49]) / 0.01 * 1e6
let comp_pos_pct = (1 - di[100] / (gm_uav * 1e-6 * 0.25)) * 100
let comp_neg_pct = (1 - di[0] / (gm_uav * 1e-6 * -0.25)) * 100
let comp_pct = max(abs(comp_pos_pct), abs(comp_neg_pct))
print gm_uav comp_pos_pct comp_neg_pct comp_pct

* tail headroom over the sweep
let tail_vsd_min = vecmin(v(vdd) - v(x1.src_p))
let margin_p = @m.x1.xtp.msky130_fd_pr__pfet_01v8[vds] - @m.x1.xtp.msky130_fd_pr__pfet_01v8[vdsat]
let margin_n = @m.x1.xtn.msky130_fd_pr__pfet_01v8[vds] - @m.x1.xtn.msky130_fd_pr__pfet_01v8[vdsat]
let tail_margin_mv = min(vecmin(margin_p), vecmin(margin_n)) * 1e3
print tail_vsd_min tail_margin_mv
.endc

.end
