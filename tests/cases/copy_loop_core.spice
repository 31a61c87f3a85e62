* copy loop break: a cut-down core with its follower and a network on pr, and
* a cell beside it that also has a gate on a net named pr

.subckt core_amp VDD VSS pr g
xpa    g     pr    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1     l=1
.ends core_amp

.subckt core VDD VSS pr pg ibcp pc vs sr cz
* replica cascode and follower
xqr    pr    vs    sr    sr    sky130_fd_pr__nfet_01v8_lvt w=8     l=4
xfol   VDD   pr    pg    pg    sky130_fd_pr__nfet_01v8_lvt w=10    l=0.5
xfos   pg    ibcp  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8     l=2
xrz    pr    cz    VSS   sky130_fd_pr__res_high_po         w=1.41  l=24.8  $ network on pr
xcz    cz    pr    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xprc   pr    pc    mr    VDD   sky130_fd_pr__pfet_01v8     w=40    l=0.5
.ends core
