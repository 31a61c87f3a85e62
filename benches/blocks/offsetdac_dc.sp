offsetdac_dc block bench
* ---------------------------------------------------------------------------
* offsetdac_dc.sp   Offset DAC steps, range, node load and power-down
* ---------------------------------------------------------------------------

.param vrect=0.75
* the rect input nodes sit near 0.75 V

.include spice/gm.spice
.include spice/offsetdac.spice

* supplies, separate so that the DAC's own current shows
VDDG   vddg   0      {vdd}
VDDD   vddd   0      {vdd}

* gm with its tail bias, the source of the DAC's feed
IBGM   ibgm   0      5u
VCM    cm     0      0.5
VGP    gisp   0      {vrect}
VGN    gisn   0      {vrect}
XGM    vddg 0 cm cm ibgm gisp gisn gm

* code pins, OFS5 the sign: high sinks from isn, low from isp
VS5    ofs5   0      0
VS4    ofs4   0      0
VS3    ofs3   0      0
VS2    ofs2   0      0
VS1    ofs1   0      0
VS0    ofs0   0      0

* rect input nodes held at their level
VSP    isp    0      dc {vrect} ac 0
VSN    isn    0      dc {vrect} ac 0

XDAC   vddd 0 ibgm ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 isp isn offsetdac

.control
set num_threads=1
op
let idd_dac_on = -i(vddd)
print idd_dac_on

* every code, current sunk from each node
* Vectors kept across the operating points live in the const plot.
setplot const
let supply = op1.v(vddd)
let sink_n = vector(32)
let sink_p = vector(32)
let code = 0
while code < 64
  setplot const
  let magnitude = code % 32
  let level5 = floor(code / 32) * supply
  let level4 = floor(magnitude / 16) % 2 * supply
  let level3 = floor(magnitude / 8) % 2 * supply
  let level2 = floor(magnitude / 4) % 2 * supply
  let level1 = floor(magnitude / 2) % 2 * supply
  let level0 = magnitude % 2 * supply
  alter VS5 dc=$&level5
  alter VS4 dc=$&level4
  alter VS3 dc=$&level3
  alter VS2 dc=$&level2
  alter VS1 dc=$&level1
  alter VS0 dc=$&level0
  op
  if const.code < 32
    let const.sink_p[const.magnitude] = -i(vsp)
  else
    let const.sink_n[const.magnitude] = -i(vsn)
  end
  let const.code = const.code + 1
end
setplot const

* step, range and linearity of each sign
let step_n = sink_n[1,31] - sink_n[0,30]
let step_p = sink_p[1,31] - sink_p[0,30]
let lsb_n_na = (sink_n[31] - sink_n[0]) / 31 * 1e9
let lsb_p_na = (sink_p[31] - sink_p[0]) / 31 * 1e9
let dnl_n_min = minimum(step_n) / (lsb_n_na * 1e-9) - 1
let dnl_n_max = maximum(step_n) / (lsb_n_na * 1e-9) - 1
let dnl_p_min = minimum(step_p) / (lsb_p_na * 1e-9) - 1
let dnl_p_max = maximum(step_p) / (lsb_p_na * 1e-9) - 1
let range_n_ua = sink_n[31] * 1e6
let range_p_ua = sink_p[31] * 1e6
let zero_n_na = sink_n[0] * 1e9
let zero_p_na = sink_p[0] * 1e9
let sign_match_pct = (sink_n[31] / sink_p[31] - 1) * 100
print lsb_n_na lsb_p_na range_n_ua range_p_ua zero_n_na zero_p_na sign_match_pct
let range_min_ua = min(range_n_ua, range_p_ua)
echo "range_min_ua = $&range_min_ua"
print dnl_n_min dnl_n_max dnl_p_min dnl_p_max

* load on the rect input nodes, each with its switch off (code 0) and on
* (code +31)
alter VS5 dc=0
alter VS4 dc=0
alter VS3 dc=0
alter VS2 dc=0
alter VS1 dc=0
alter VS0 dc=0
alter VSN ac=1
ac lin 1 1meg 1meg
let c_isn_off_ff = abs(imag(i(vsn))) / (2 * pi * 1meg) * 1e15
print c_isn_off_ff
alter VSN ac=0
alter VSP ac=1
ac lin 1 1meg 1meg
let c_isp_on_ff = abs(imag(i(vsp))) / (2 * pi * 1meg) * 1e15
print c_isp_on_ff
alter VS5 dc=$&supply
alter VS4 dc=$&supply
alter VS3 dc=$&supply
alter VS2 dc=$&supply
alter VS1 dc=$&supply
alter VS0 dc=$&supply
ac lin 1 1meg 1meg
let c_isp_off_ff = abs(imag(i(vsp))) / (2 * pi * 1meg) * 1e15
print c_isp_off_ff
alter VSP ac=0
alter VSN ac=1
ac lin 1 1meg 1meg
let c_isn_on_ff = abs(imag(i(vsn))) / (2 * pi * 1meg) * 1e15
print c_isn_on_ff

* sink drain and feed levels at full scale
op
let low_v = v(xdac.low)
let feed_v = v(xdac.feed)
let feed_headroom_v = v(vddd) - v(xdac.feed)
print low_v feed_v feed_headroom_v

* power-down: no tail bias, full scale
alter IBGM dc=0
op
let idd_dac_pd = -i(vddd)
let sink_pd_na = -(i(vsp) + i(vsn)) * 1e9
print idd_dac_pd sink_pd_na
.endc

.end
