bias_dc block bench
* ---------------------------------------------------------------------------
* bias_dc.sp   Bias cell currents, compliance and power-down
* ---------------------------------------------------------------------------

* corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

.include ../../spice/bias.spice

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

* sources, 0.3 V to VDD - 0.3 V
dc VSRC 0 1.9 0.01
meas dc rp_nom   find i(vrp)  at=0.5
meas dc rp_min   min  i(vrp)  from=0.3 to=$sink_top
meas dc rp_max   max  i(vrp)  from=0.3 to=$sink_top
meas dc cp_nom   find i(vcp)  at=0.5
meas dc cp_min   min  i(vcp)  from=0.3 to=$sink_top
meas dc cp_max   max  i(vcp)  from=0.3 to=$sink_top

* bleed, 0.3 V to VDD - 0.4 V
dc VBLD 0 1.9 0.01
meas dc bl_nom   find i(vbl)  at=0.8
meas dc bl_min   min  i(vbl)  from=0.3 to=$bleed_top
meas dc bl_max   max  i(vbl)  from=0.3 to=$bleed_top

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
