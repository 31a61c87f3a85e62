* ---------------------------------------------------------------------------
* core_steer.spice   TEST steering of the core's Ix and Iw
* ---------------------------------------------------------------------------

.subckt core_steer VDD VSS TEST ix IXT bleed IWT b3 iw

* TEST inverter
xtsp   tb    TEST  VDD   VDD   sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum logic
xtsn   tb    TEST  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long against leakage

* Ix from ix or IXT
xsxn   ix    tb    b3    VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long against leakage, the pfet conducts
xsxp   ix    TEST  b3    VDD   sky130_fd_pr__pfet_01v8     w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ low drop at 15 uA near VDD
xstn   IXT   TEST  b3    VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long against leakage, the pfet conducts
xstp   IXT   tb    b3    VDD   sky130_fd_pr__pfet_01v8     w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ low drop at 15 uA near VDD
xdx    ix    TEST  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ dump, long against leakage

* Iw from the return or IWT
xswn   bleed tb    iw    VSS   sky130_fd_pr__nfet_01v8_lvt w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ long against leakage, wide for 12 uA
xswp   bleed TEST  iw    VDD   sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ completes the gate
xsin   IWT   TEST  iw    VSS   sky130_fd_pr__nfet_01v8_lvt w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ long against leakage, wide for 12 uA
xsip   IWT   tb    iw    VDD   sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ completes the gate
xdr    bleed TEST  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ dump, long against leakage

* wire estimates
cwix   ix    VSS   20f $ wire estimate
cwbl   bleed VSS   10f $ wire estimate
cwb3   b3    VSS   10f $ wire estimate, the run to the drawn core
cwiw   iw    VSS   10f $ wire estimate, the run to the drawn core

.ends core_steer
