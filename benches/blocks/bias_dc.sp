bias_dc block bench
* ---------------------------------------------------------------------------
* bias_dc.sp   Bias cell currents, compliance and power-down
* ---------------------------------------------------------------------------

.include spice/bias.spice

* supplies, and the reference gated by EN
VDD    vdd    0      {vdd}
VREF   vref   0      {vdd}
IREF   vref   ibias  dc 10u    pwl(0 0 1u 0 1.002u 10u)
VEN    en     0      dc {vdd}  pwl(0 0 1u 0 1.002u {vdd})

XBIAS  vdd 0 ibias en gm rn rp cn cp dac bl bias

* sinks on one swept node
VSNK   sink   0      0.8
VGM    sink   gm     0
VRN    sink   rn     0
VCN    sink   cn     0
VDAC   sink   dac    0

* sources on another
VSRC   source 0      0.5
VRP    rp     source 0
VCP    cp     source 0
VBLD   bleedv 0      0.8
VBL    bl     bleedv 0

.control
set num_threads=1

* compliance limits
op
let sink_top = v(vdd) - 0.3
let bleed_top = v(vdd) - 0.4
set sink_top = $&sink_top
set bleed_top = $&bleed_top

* sinks, 0.25 V to VDD - 0.3 V
dc VSNK 0.1 1.9 0.01
meas dc gm_nom   find i(vgm)  at=0.8
meas dc gm_min   min  i(vgm)  from=0.25 to=$sink_top
meas dc gm_max   max  i(vgm)  from=0.25 to=$sink_top
meas dc rn_nom   find i(vrn)  at=0.8
meas dc rn_min   min  i(vrn)  from=0.25 to=$sink_top
meas dc rn_max   max  i(vrn)  from=0.25 to=$sink_top
meas dc cn_nom   find i(vcn)  at=0.8
meas dc cn_min   min  i(vcn)  from=0.25 to=$sink_top
meas dc cn_max   max  i(vcn)  from=0.25 to=$sink_top
meas dc dac_020  find i(vdac) at=0.2
meas dc dac_nom  find i(vdac) at=0.3
meas dc dac_min  min  i(vdac) from=0.25 to=$sink_top
meas dc dac_max  max  i(vdac) from=0.25 to=$sink_top
let gm_spread = max(gm_max - gm_nom, gm_nom - gm_min) / gm_nom
let rn_spread = max(rn_max - rn_nom, rn_nom - rn_min) / rn_nom
let cn_spread = max(cn_max - cn_nom, cn_nom - cn_min) / cn_nom
let sink_spread_pct = max(max(gm_spread, rn_spread), cn_spread) * 100
echo "sink_spread_pct = $&sink_spread_pct"

* sources, 0.3 V to VDD - 0.3 V
dc VSRC 0 1.9 0.01
meas dc rp_nom   find i(vrp)  at=0.5
meas dc rp_min   min  i(vrp)  from=0.3 to=$sink_top
meas dc rp_max   max  i(vrp)  from=0.3 to=$sink_top
meas dc cp_nom   find i(vcp)  at=0.5
meas dc cp_min   min  i(vcp)  from=0.3 to=$sink_top
meas dc cp_max   max  i(vcp)  from=0.3 to=$sink_top
let rp_spread = max(rp_max - rp_nom, rp_nom - rp_min) / rp_nom
let cp_spread = max(cp_max - cp_nom, cp_nom - cp_min) / cp_nom
let source_spread_pct = max(rp_spread, cp_spread) * 100
echo "source_spread_pct = $&source_spread_pct"

* bleed, 0.3 V to VDD - 0.4 V
dc VBLD 0 1.9 0.01
meas dc bl_nom   find i(vbl)  at=0.8
meas dc bl_min   min  i(vbl)  from=0.3 to=$bleed_top
meas dc bl_max   max  i(vbl)  from=0.3 to=$bleed_top
let bleed_min_na = bl_min * 1e9
let bleed_max_na = bl_max * 1e9
echo "bleed_min_na = $&bleed_min_na"
echo "bleed_max_na = $&bleed_max_na"

* enabled operating point
op
print v(ibias) v(xbias.pbias) v(xbias.ref_s) v(xbias.gm_s)
let idd_on = -i(vdd)
let gm_settle = 0.99 * i(vgm)
let rp_settle = 0.99 * i(vrp)
set gm_settle = $&gm_settle
set rp_settle = $&rp_settle
print idd_on

* power-down, reference gated
alter VEN dc=0
alter IREF dc=0
op
let idd_pd = -i(vdd)
let ileak_out = i(vgm) + i(vrn) + i(vcn) + i(vdac) + i(vrp) + i(vcp) + i(vbl)
print idd_pd ileak_out
let ipd_ua = abs(idd_pd) * 1e6
echo "ipd_ua = $&ipd_ua"

* wake-up after EN rises at 1 us
tran 5n 21u
meas tran t_gm   when i(vgm)=$gm_settle cross=1
meas tran t_rp   when i(vrp)=$rp_settle cross=1
meas tran bl_5u  find i(vbl) at=6u
meas tran bl_20u find i(vbl) at=21u
let wake_gm_us = (t_gm - 1u) * 1e6
let wake_rp_us = (t_rp - 1u) * 1e6
print wake_gm_us wake_rp_us
.endc

.end
