* ---------------------------------------------------------------------------
* core_bias.spice   Cascode and loop bias voltages of the core
* ---------------------------------------------------------------------------

.subckt core_bias VDD VSS ibcn ibcp pc nc vs

* reference diodes
xpb    ibcn  ibcn  VDD   VDD   sky130_fd_pr__pfet_01v8     w=5     l=2    ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 5 uA diode for the pfet sources
xnb    ibcp  ibcp  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 5 uA diode for the nfet sources

* pfet cascode bias
xpcn   pc    ibcp  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 5 uA copy
xpcd   pc    pc    VDD   VDD   sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ narrow, about 0.2 V on the pfet mains

* nfet cascode bias
xncp   nc    ibcn  VDD   VDD   sky130_fd_pr__pfet_01v8     w=5     l=2    ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 5 uA copy
xncd   nc    nc    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ narrow, about 0.25 V on the nfet mains

* loop cascode and trim reference
xvsp   vs    ibcn  VDD   VDD   sky130_fd_pr__pfet_01v8     w=2.5   l=2    ad=0.725  as=0.725  pd=5.58   ps=5.58   $ 2.5 uA copy
xvst   vs    vs    vsb   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ narrow, VGS rising with temperature
xvsb   vsb   vsb   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ wide, VGS falling with temperature

* wire estimates
cwpc   pc    VSS   5f  $ wire estimate
cwnc   nc    VSS   5f  $ wire estimate
cwvs   vs    VSS   10f $ wire estimate

.ends core_bias
