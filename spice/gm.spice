* ---------------------------------------------------------------------------
* gm.spice   PMOS input transconductor with dividers
* ---------------------------------------------------------------------------
.subckt gm VDD VSS INP INN ibgm isp isn

* input dividers, 1:3
XDP1   INP     dp      VSS  sky130_fd_pr__res_high_po w=1    l=200   $ unit of about 65 kOhm
XDP2   dp      gate_p  VSS  sky130_fd_pr__res_high_po w=1    l=200   $ unit
XDP3   gate_p  VSS     VSS  sky130_fd_pr__res_high_po w=1    l=200   $ unit, the ratio rests on equal units
XDN1   INN     dn      VSS  sky130_fd_pr__res_high_po w=1    l=200   $ unit
XDN2   dn      gate_n  VSS  sky130_fd_pr__res_high_po w=1    l=200   $ unit
XDN3   gate_n  VSS     VSS  sky130_fd_pr__res_high_po w=1    l=200   $ unit, the ratio rests on equal units

* tail mirror
XTD     ibgm    ibgm    VDD     VDD  sky130_fd_pr__pfet_01v8 w=20    l=3    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 5 uA diode
XTP     src_p   ibgm    VDD     VDD  sky130_fd_pr__pfet_01v8 w=120   l=3    ad=34.8   as=34.8   pd=240.58 ps=240.58 $ 30 uA, wide for headroom at ss cold
XTN     src_n   ibgm    VDD     VDD  sky130_fd_pr__pfet_01v8 w=120   l=3    ad=34.8   as=34.8   pd=240.58 ps=240.58 $ 30 uA, long for matching

* input pair, wells tied to sources
XMP     isn     gate_p  src_p   src_p sky130_fd_pr__pfet_01v8 w=240   l=0.5  ad=69.6   as=69.6   pd=480.58 ps=480.58 $ weak inversion, small 1/gm for linearity
XMN     isp     gate_n  src_n   src_n sky130_fd_pr__pfet_01v8 w=240   l=0.5  ad=69.6   as=69.6   pd=480.58 ps=480.58 $ weak inversion, small 1/gm for linearity

* degeneration, split for symmetry
XRDP   src_p   deg     VSS  sky130_fd_pr__res_high_po w=2    l=37.6  $ 6.2 kOhm, half of 2/Gm less 2/gm
XRDN   src_n   deg     VSS  sky130_fd_pr__res_high_po w=2    l=37.6  $ 6.2 kOhm, half of 2/Gm less 2/gm

* wire estimates
CWGP   gate_p  VSS  10f $ wire estimate
CWGN   gate_n  VSS  10f $ wire estimate
CWSP   src_p   VSS  20f $ wire estimate
CWSN   src_n   VSS  20f $ wire estimate
CWIP   isp     VSS  30f $ wire estimate
CWIN   isn     VSS  30f $ wire estimate

.ends gm
