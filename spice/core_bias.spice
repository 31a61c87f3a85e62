* ---------------------------------------------------------------------------
* core_bias.spice   Cascode and loop bias voltages of the core
* ---------------------------------------------------------------------------

.subckt core_bias VDD VSS ibcn ibcp pc nc vs

* reference diodes
xpb    ibcn  ibcn  VDD   VDD   sky130_fd_pr__pfet_01v8     w=10     l=4     ad=2.9    as=2.9    pd=20.58  ps=20.58   $ 5 uA diode for the pfet sources
xnb    ibcp  ibcp  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 5 uA diode for the nfet sources

* pfet cascode bias
xpcn   pc    ibcp  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 5 uA copy
xpcd   pc    pc    VDD   VDD   sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ narrow, about 0.2 V on the pfet mains

* nfet cascode bias
xncp   nc    ibcn  VDD   VDD   sky130_fd_pr__pfet_01v8     w=10     l=4     ad=2.9    as=2.9    pd=20.58  ps=20.58   $ 5 uA copy
xncd   nc    nc    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.5   l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ narrow, about 0.25 V on the nfet mains

* loop cascode and trim reference
* The stack sits within 0.2 V of VDD at 1.62 V and -20 C, where a copy of the
* strongly inverted ibcn diode left saturation and moved vs with the supply.
xvsn   vsn   ibcp  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=1      l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 2.5 uA copy
xvsc   vsg   nc    vsn   VSS   sky130_fd_pr__nfet_01v8_lvt w=2      l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58    $ cascode, holds the copy against the supply
xvsd   vsg   vsg   VDD   VDD   sky130_fd_pr__pfet_01v8     w=80     l=4     ad=23.2   as=23.2   pd=160.58 ps=160.58   $ weak inversion, low saturation voltage
xvsp   vs    vsg   VDD   VDD   sky130_fd_pr__pfet_01v8     w=80     l=4     ad=23.2   as=23.2   pd=160.58 ps=160.58   $ stays saturated 0.2 V below VDD at ss cold
xvst   vs    vs    vsb   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42   l=1.5   ad=0.1218 as=0.1218 pd=1.42   ps=1.42       $ narrow, VGS rising with temperature
xvsb   vsb   vsb   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8      l=1     ad=2.32   as=2.32   pd=16.58  ps=16.58    $ wide, VGS falling with temperature

* wire estimates
cwpc   pc    VSS   5f  $ wire estimate
cwnc   nc    VSS   5f  $ wire estimate
cwvs   vs    VSS   10f $ wire estimate
cwvg   vsg   VDD   5f  $ wire estimate

.ends core_bias
