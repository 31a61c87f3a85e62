trimdac_dc block bench
* ---------------------------------------------------------------------------
* trimdac_dc.sp   Trim DAC range, steps, settling and power-down
* ---------------------------------------------------------------------------

.param step=4u

.include spice/bias.spice
.include spice/trimdac.spice
.include spice/core_bias.spice

* supplies, separate so that each cell's current shows
VDDB   vddb   0      {vdd}
VDDT   vddt   0      {vdd}
VREF   vref   0      {vdd}
IREF   vref   ibias  10u
VEN    en     0      {vdd}

* compensation source node, through the core's output resistance
VVS    vsrc   0      dc 1.25 ac 1
RVS    vsrc   vs     10k

* code counts up one a step in the transient, then wraps from 31 to 0 at 128 us
VT4    trim4  0      dc 0  pulse(0 {vdd} {16*step} 1n 1n {16*step-1n} {32*step})
VT3    trim3  0      dc 0  pulse(0 {vdd} {8*step}  1n 1n {8*step-1n}  {16*step})
VT2    trim2  0      dc 0  pulse(0 {vdd} {4*step}  1n 1n {4*step-1n}  {8*step})
VT1    trim1  0      dc 0  pulse(0 {vdd} {2*step}  1n 1n {2*step-1n}  {4*step})
VT0    trim0  0      dc 0  pulse(0 {vdd} {step}    1n 1n {step-1n}    {2*step})

XBIAS  vddb 0 ibias en gm rn rp cn cp ibdac bleed bias
XDAC   vddt 0 en trim4 trim3 trim2 trim1 trim0 vs ibdac vc trimdac

* the core's own bias on its outputs, for the level of vs at this corner
VDDC   vddc   0      {vdd}
XCB    vddc 0 cn cp pc nc vs_core core_bias

* other bias outputs parked at their loads' levels
VGM    gm     0      0.9
VRN    rn     0      0.9
VRP    rp     0      0.5
VBL    bleed  0      0.9

.control
set num_threads=1
op
let supply = v(vddt)
set supply = $&supply
let idd_dac_on = -i(vddt)
print idd_dac_on
let vs_level = v(vs_core)
set vs_level = $&vs_level
echo "vs_core_v = $vs_level"

* code 0 against vs
dc VVS 1.0 1.5 0.01
let drop = v(vs) - v(vc)
meas dc drop0       find drop        at=1.25
meas dc vc0_vs110   find v(vc)       at=1.1
meas dc vc0_vs140   find v(vc)       at=1.4
meas dc idac0       find i(vddt)     at=1.25
meas dc vc0_core    find v(vc)       at=$vs_level

* code 31 against vs
alter VT4 dc=$supply
alter VT3 dc=$supply
alter VT2 dc=$supply
alter VT1 dc=$supply
alter VT0 dc=$supply
dc VVS 1.0 1.5 0.01
let drop = v(vs) - v(vc)
meas dc drop31      find drop        at=1.25
meas dc vc31_vs110  find v(vc)       at=1.1
meas dc vc31_vs140  find v(vc)       at=1.4
meas dc vc31_core   find v(vc)       at=$vs_level

* vc window at the core's vs, 0.1 V to VDD - 0.2 V
let vc_min_v = min(dc1.vc0_core, vc31_core)
let vc_top_margin_v = $supply - 0.2 - max(dc1.vc0_core, vc31_core)
echo "vc_min_v = $&vc_min_v"
echo "vc_top_margin_v = $&vc_top_margin_v"

* tracking of vs at codes 31 and 0
ac dec 20 1k 100meg
meas ac f_track31   when vdb(vc)=-3.0103 fall=1
alter VT4 dc=0
alter VT3 dc=0
alter VT2 dc=0
alter VT1 dc=0
alter VT0 dc=0
ac dec 20 1k 100meg
meas ac f_track0    when vdb(vc)=-3.0103 fall=1

* staircase through every code
tran 5n 132u
let drop = vector(32)
let code = 0
while code < 32
  let sample_time = (code + 1) * 4u - 20n
  meas tran vc_code find v(vc) at=$&sample_time
  meas tran vs_code find v(vs) at=$&sample_time
  let drop[code] = vs_code - vc_code
  let code = code + 1
end
let lsb = drop[0,30] - drop[1,31]
let lsb_mean = (drop[0] - drop[31]) / 31
let dnl_max = maximum(lsb) / lsb_mean - 1
let dnl_min = minimum(lsb) / lsb_mean - 1
print drop[0] drop[16] drop[31] lsb_mean dnl_min dnl_max
print drop

* settling to half an LSB, 15 to 16 and 31 to 0
meas tran vc_16 find v(vc) at=67.9u
meas tran vc_0  find v(vc) at=131.9u
let error_16 = abs(v(vc) - vc_16)
let error_0 = abs(v(vc) - vc_0)
let half_lsb = lsb_mean / 2
meas tran t_16 when error_16=$&half_lsb cross=last from=64u  to=67.9u
meas tran t_0  when error_0=$&half_lsb  cross=last from=128u to=131.9u
let settle_16_ns = (t_16 - 64u) * 1e9
let settle_0_ns = (t_0 - 128u) * 1e9
print settle_16_ns settle_0_ns

* power-down, reference gated
alter VEN dc=0
alter IREF dc=0
op
let idd_dac_pd = -i(vddt)
let idd_bias_pd = -i(vddb)
print idd_dac_pd idd_bias_pd
.endc

.end
