* ---------------------------------------------------------------------------
* bias.spice   Reference mirrors, bleed, start kick and power-down
* ---------------------------------------------------------------------------
.subckt bias VDD VSS IBIAS EN ibgm ibrn ibrp ibcn ibcp ibdac bleed

* enable inverter
XENP   en_b  EN    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long for low leakage
XENN   en_b  EN    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long for low leakage

* power-down clamps
XPDN   IBIAS en_b  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ pulls the nmos gates low
XPDP   pbias EN    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ pulls the pmos gates high

* reference, 10 uA in four units
* Every cascode shares the unit gate and runs at 1/64 of the unit current density,
* so its units sit at the same drain voltage (about 0.2 V) as the reference units.
XRC    IBIAS IBIAS ref_s VSS  sky130_fd_pr__nfet_01v8_lvt w=128 l=1   ad=37.12 as=37.12 pd=256.6 ps=256.6 $ weak inversion, low VGS
XR0    ref_s IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ long unit for matching
XR1    ref_s IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ long unit for matching
XR2    ref_s IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ long unit for matching
XR3    ref_s IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ long unit for matching

* ibgm sink, 5 uA
XGMC   ibgm  IBIAS gm_s  VSS  sky130_fd_pr__nfet_01v8_lvt w=64  l=1   ad=18.56 as=18.56 pd=128.6 ps=128.6 $ cascode at reference density
XGM0   gm_s  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ unit
XGM1   gm_s  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ unit

* ibrn sink, 5 uA
XRNC   ibrn  IBIAS rn_s  VSS  sky130_fd_pr__nfet_01v8_lvt w=64  l=1   ad=18.56 as=18.56 pd=128.6 ps=128.6 $ cascode at reference density
XRN0   rn_s  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ unit
XRN1   rn_s  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ unit

* ibcn sink, 5 uA
XCNC   ibcn  IBIAS cn_s  VSS  sky130_fd_pr__nfet_01v8_lvt w=64  l=1   ad=18.56 as=18.56 pd=128.6 ps=128.6 $ cascode at reference density
XCN0   cn_s  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ unit
XCN1   cn_s  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ unit

* ibdac sink, 2.5 uA
* The string bottom sits near 0.2 V, below a cascode's reach, so this copy is
* made again in weak inversion, where a plain device saturates at 0.1 V.
XDAP   dac_g pbias VDD   VDD  sky130_fd_pr__pfet_01v8     w=16  l=2   ad=4.64  as=4.64  pd=32.58 ps=32.58 $ unit
XDAD   dac_g dac_g VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=16  l=4   ad=4.64  as=4.64  pd=32.58 ps=32.58 $ wide for a low saturation voltage
XDAC   ibdac dac_g VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=16  l=4   ad=4.64  as=4.64  pd=32.58 ps=32.58 $ matched to the diode
XPDD   dac_g en_b  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ power-down clamp

* pmos reference feed, 5 uA
XFDC   pbias IBIAS fd_s  VSS  sky130_fd_pr__nfet_01v8_lvt w=64  l=1   ad=18.56 as=18.56 pd=128.6 ps=128.6 $ cascode at reference density
XFD0   fd_s  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ unit
XFD1   fd_s  IBIAS VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ unit

* pmos reference diode
XP0    pbias pbias VDD   VDD  sky130_fd_pr__pfet_01v8     w=16  l=2   ad=4.64  as=4.64  pd=32.58 ps=32.58 $ wide, so VSG leaves the feed 0.4 V at ss cold
XP1    pbias pbias VDD   VDD  sky130_fd_pr__pfet_01v8     w=16  l=2   ad=4.64  as=4.64  pd=32.58 ps=32.58 $ wide, so VSG leaves the feed 0.4 V at ss cold

* ibrp source, 5 uA
XRP0   ibrp  pbias VDD   VDD  sky130_fd_pr__pfet_01v8     w=16  l=2   ad=4.64  as=4.64  pd=32.58 ps=32.58 $ unit
XRP1   ibrp  pbias VDD   VDD  sky130_fd_pr__pfet_01v8     w=16  l=2   ad=4.64  as=4.64  pd=32.58 ps=32.58 $ unit

* ibcp source, 5 uA
XCP0   ibcp  pbias VDD   VDD  sky130_fd_pr__pfet_01v8     w=16  l=2   ad=4.64  as=4.64  pd=32.58 ps=32.58 $ unit
XCP1   ibcp  pbias VDD   VDD  sky130_fd_pr__pfet_01v8     w=16  l=2   ad=4.64  as=4.64  pd=32.58 ps=32.58 $ unit

* bleed source, 30 nA
* Eight series segments act as one device of W/L = 1/16, which the kit's
* narrow-width shift turns into about 1/160 of the current of a pair of units.
XBL0   bl1   pbias VDD   VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ stack segment
XBL1   bl2   pbias bl1   VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ stack segment
XBL2   bl3   pbias bl2   VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ stack segment
XBL3   bl4   pbias bl3   VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ stack segment
XBL4   bl5   pbias bl4   VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ stack segment
XBL5   bl6   pbias bl5   VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ stack segment
XBL6   bl7   pbias bl6   VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ stack segment
XBL7   bleed pbias bl7   VDD  sky130_fd_pr__pfet_01v8     w=2   l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58  $ stack segment

* start kick, about 1.6 uA for 4 to 6 us after EN
* At EN the Iw mirror starts from VSS and the core runs at its clip until the
* return builds up. The kick holds Iw up while the output amplifier wakes, so
* the return follows vf at once when the clip comes. The switch sits above the
* source, so the device on the Iw return keeps its drain still at the pulse's end.
XKW    ks    kq    VDD   VDD  sky130_fd_pr__pfet_01v8     w=2   l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ kick switch
XKS    bleed pbias ks    VDD  sky130_fd_pr__pfet_01v8     w=12  l=2   ad=3.48  as=3.48  pd=24.58 ps=24.58 $ three quarters of a unit
XTC    tm    pbias VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ timer current
XTD    tm    en_b  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ timer reset while EN is low
XCT    tm    VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.9 pF, sets the width
XTP    kt    tm    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ trip device
XTU    kt    pbias VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ trip load
XTK    kt    en_b  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ pulse held off while EN is low
XKIP   kq    kt    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ switch driver
XKIN   kq    kt    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ switch driver

* wire loads
CWIB   IBIAS VSS   20f  $ wire estimate
CWPB   pbias VDD   20f  $ wire estimate
CWGM   ibgm  VSS   30f  $ wire estimate
CWRN   ibrn  VSS   30f  $ wire estimate
CWRP   ibrp  VSS   30f  $ wire estimate
CWCN   ibcn  VSS   30f  $ wire estimate
CWCP   ibcp  VSS   30f  $ wire estimate
CWDA   ibdac VSS   30f  $ wire estimate
CWDG   dac_g VSS   10f  $ wire estimate
CWBL   bleed VSS   30f  $ wire estimate
CWKT   kt    VSS   5f   $ wire estimate
CWKQ   kq    VSS   5f   $ wire estimate
CWTM   tm    VSS   5f   $ wire estimate

.ends bias
