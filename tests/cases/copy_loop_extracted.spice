* copy loop break: the loop's devices as Magic extracts them, drain and source
* swapped, with wire and coupling capacitance on pr
.subckt core VDD VSS EN pr pg
X23 VSS ibcp pg VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X240 pg pr VDD pg sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X16 sr vs pr sr sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X94 pr cm VSS sky130_fd_pr__res_high_po_1p41 l=24.8
C0 pr VSS 0.1f
C1 mr pr 0.2f
.ends
