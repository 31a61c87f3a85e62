* ---------------------------------------------------------------------------
* lpf.spice   RC averaging filter from vl to vf
* ---------------------------------------------------------------------------
.subckt lpf VDD vl vf
.param segment_l = 329.4

* The resistor bodies go to VDD over an n-well, because the cell has no VSS
* and the filter is referred to VDD. Nothing but poly and MIM may touch vf,
* since any junction leakage through 4.4 MOhm shifts the output.

* series resistor, 20 x 220 kOhm
XR0   vl   r1   VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ narrow, so 13,000 squares stay compact
XR1   r1   r2   VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR2   r2   r3   VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR3   r3   r4   VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR4   r4   r5   VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR5   r5   r6   VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR6   r6   r7   VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR7   r7   r8   VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR8   r8   r9   VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR9   r9   r10  VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR10  r10  r11  VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR11  r11  r12  VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR12  r12  r13  VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR13  r13  r14  VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR14  r14  r15  VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR15  r15  r16  VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR16  r16  r17  VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR17  r17  r18  VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR18  r18  r19  VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment
XR19  r19  vf   VDD  sky130_fd_pr__res_high_po w=0.5 l={segment_l} $ equal segment

* filter capacitor, 32 x 1.27 pF
XC0   vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit plate, vf on the top plate
XC1   vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC2   vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC3   vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC4   vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC5   vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC6   vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC7   vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC8   vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC9   vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC10  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC11  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC12  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC13  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC14  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC15  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC16  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC17  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC18  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC19  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC20  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC21  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC22  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC23  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC24  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC25  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC26  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC27  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC28  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC29  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC30  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XC31  vf   VDD  sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit

* wire loads
CWVL   vl   VDD  20f  $ wire estimate
CWVF   vf   VDD  20f  $ wire estimate

.ends lpf
