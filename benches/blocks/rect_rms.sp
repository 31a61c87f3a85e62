rect_rms block bench
* ---------------------------------------------------------------------------
* rect_rms.sp   gm and rect together, 500 kHz sine against DC
* ---------------------------------------------------------------------------

.param vix=1.35
* the core input node sits at 1.37 V at ss cold

.include spice/gm.spice
.include spice/rect.spice

VDD    vdd   0     {vdd}

* bias currents, one set for each chain
IBGM1  ibgm1 0     5u
IBRN1  ibrn1 0     5u
IBRP1  vdd   ibrp1 5u
IBGM2  ibgm2 0     5u
IBRN2  ibrn2 0     5u
IBRP2  vdd   ibrp2 5u
IBGM3  ibgm3 0     5u
IBRN3  ibrn3 0     5u
IBRP3  vdd   ibrp3 5u

* 250 mV peak differential at 0.5 V common mode, through 1 kOhm per side
VCM    cm    0     0.5
VSIN   vs    0     dc 0 sin(0 0.25 500k 0 0 0)
EINP   sp    cm    vs    0     0.5
EINN   sn    cm    vs    0     -0.5
RINP   sp    inp   1k
RINN   sn    inn   1k

* the same chain driven by +176.8 and -176.8 mV DC
VDP    dp    0     0.17678
EDPP   dpp   cm    dp    0     0.5
EDPN   dpn   cm    dp    0     -0.5
RDPP   dpp   dinp  1k
RDPN   dpn   dinn  1k
VDN    dn    0     -0.17678
EDNP   dnp   cm    dn    0     0.5
EDNN   dnn   cm    dn    0     -0.5
RDNP   dnp   ninp  1k
RDNN   dnn   ninn  1k

VIX    ix    0     {vix}
VIXP   ixp   0     {vix}
VIXN   ixn   0     {vix}

* sine, +DC and -DC chains
XG1    vdd 0 inp  inn  ibgm1 isp1 isn1 gm
XR1    vdd 0 isp1 isn1 ibrn1 ibrp1 ix  rect
XG2    vdd 0 dinp dinn ibgm2 isp2 isn2 gm
XR2    vdd 0 isp2 isn2 ibrn2 ibrp2 ixp rect
XG3    vdd 0 ninp ninn ibgm3 isp3 isn3 gm
XR3    vdd 0 isp3 isn3 ibrn3 ibrp3 ixn rect

.control
set num_threads=1
option noinit
save i(vix) i(vixp) i(vixn)
tran 0.2n 12u 2u 0.2n

* the converter reads rms(ix), so the sine's rms is held against each DC reading
meas tran ix_rms rms i(vix) from=8u to=12u
meas tran ix_mean avg i(vix) from=8u to=12u
meas tran ix_dcp avg i(vixp) from=8u to=12u
meas tran ix_dcn avg i(vixn) from=8u to=12u
let err_p_pct = (ix_rms / ix_dcp - 1) * 100
let err_n_pct = (ix_rms / ix_dcn - 1) * 100
let err_pct = max(abs(err_p_pct), abs(err_n_pct))
let gm_uav = (ix_dcp + ix_dcn) / 2 / 0.17678 * 1e6
print err_p_pct err_n_pct err_pct gm_uav
.endc

.end
