* ---------------------------------------------------------------------------
* trimdac.spice   32-tap resistor string trim DAC for vc
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Two-way selector
* ---------------------------------------------------------------------------

* sel high passes in1
.subckt trimdac_mux VDD VSS in0 in1 out sel sel_b
XN0    in0   sel_b out   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ l=0.5 keeps off leakage low at ff hot
XP0    in0   sel   out   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ matched to the nfet
XN1    in1   sel   out   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ l=0.5 keeps off leakage low at ff hot
XP1    in1   sel_b out   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ matched to the nfet
CWO    out   VSS   5f   $ wire estimate
.ends trimdac_mux

* ---------------------------------------------------------------------------
* Trim DAC
* ---------------------------------------------------------------------------

.subckt trimdac VDD VSS EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 vs ibdac vc

* bit inverters
XI0P   b0    TRIM0 VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long for low leakage
XI0N   b0    TRIM0 VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long for low leakage
XI1P   b1    TRIM1 VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long for low leakage
XI1N   b1    TRIM1 VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long for low leakage
XI2P   b2    TRIM2 VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long for low leakage
XI2N   b2    TRIM2 VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long for low leakage
XI3P   b3    TRIM3 VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long for low leakage
XI3N   b3    TRIM3 VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long for low leakage
XI4P   b4    TRIM4 VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long for low leakage
XI4N   b4    TRIM4 VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long for low leakage
XIEP   en_b  EN    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long for low leakage
XIEN   en_b  EN    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ long for low leakage

* follower from vs
XEN    drain en_b  VDD   VDD  sky130_fd_pr__pfet_01v8     w=2   l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ a few mV drop at 2.5 uA
XF     drain vs    t32   t32  sky130_fd_pr__nfet_01v8_lvt w=20  l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58 $ own p-well, body on source; its temperature slope balances the core's supply slope

* string, code k at tap tk
* The units taper so that every code moves Iout at the trim point by about
* 0.11 uA at tt. The degeneration's effect is hyperbolic in its gate voltage,
* so equal units gave steps from 0.05 uA at the top to over 1 uA at the bottom.
XU31  t32   t31   VSS  sky130_fd_pr__res_high_po w=1 l=2.63   $ 1.36 kOhm
XU30  t31   t30   VSS  sky130_fd_pr__res_high_po w=1 l=18.79  $ 6.62 kOhm
XU29  t30   t29   VSS  sky130_fd_pr__res_high_po w=1 l=16.85  $ 5.98 kOhm
XU28  t29   t28   VSS  sky130_fd_pr__res_high_po w=1 l=15.17  $ 5.44 kOhm
XU27  t28   t27   VSS  sky130_fd_pr__res_high_po w=1 l=13.74  $ 4.98 kOhm
XU26  t27   t26   VSS  sky130_fd_pr__res_high_po w=1 l=12.50   $ 4.58 kOhm
XU25  t26   t25   VSS  sky130_fd_pr__res_high_po w=1 l=11.42   $ 4.23 kOhm
XU24  t25   t24   VSS  sky130_fd_pr__res_high_po w=1 l=10.48   $ 3.92 kOhm
XU23  t24   t23   VSS  sky130_fd_pr__res_high_po w=1 l=9.63   $ 3.65 kOhm
XU22  t23   t22   VSS  sky130_fd_pr__res_high_po w=1 l=8.90   $ 3.40 kOhm
XU21  t22   t21   VSS  sky130_fd_pr__res_high_po w=1 l=8.23   $ 3.19 kOhm
XU20  t21   t20   VSS  sky130_fd_pr__res_high_po w=1 l=7.64   $ 3.00 kOhm
XU19  t20   t19   VSS  sky130_fd_pr__res_high_po w=1 l=7.11   $ 2.82 kOhm
XU18  t19   t18   VSS  sky130_fd_pr__res_high_po w=1 l=6.63   $ 2.66 kOhm
XU17  t18   t17   VSS  sky130_fd_pr__res_high_po w=1 l=6.20   $ 2.52 kOhm
XU16  t17   t16   VSS  sky130_fd_pr__res_high_po w=1 l=5.80   $ 2.40 kOhm
XU15  t16   t15   VSS  sky130_fd_pr__res_high_po w=1 l=5.44   $ 2.28 kOhm
XU14  t15   t14   VSS  sky130_fd_pr__res_high_po w=1 l=5.12   $ 2.17 kOhm
XU13  t14   t13   VSS  sky130_fd_pr__res_high_po w=1 l=4.81   $ 2.08 kOhm
XU12  t13   t12   VSS  sky130_fd_pr__res_high_po w=1 l=4.52   $ 1.98 kOhm
XU11  t12   t11   VSS  sky130_fd_pr__res_high_po w=1 l=4.28   $ 1.90 kOhm
XU10  t11   t10   VSS  sky130_fd_pr__res_high_po w=1 l=4.04   $ 1.82 kOhm
XU9   t10   t9    VSS  sky130_fd_pr__res_high_po w=1 l=3.81   $ 1.76 kOhm
XU8   t9    t8    VSS  sky130_fd_pr__res_high_po w=1 l=3.62   $ 1.69 kOhm
XU7   t8    t7    VSS  sky130_fd_pr__res_high_po w=1 l=3.42   $ 1.62 kOhm
XU6   t7    t6    VSS  sky130_fd_pr__res_high_po w=1 l=3.25   $ 1.57 kOhm
XU5   t6    t5    VSS  sky130_fd_pr__res_high_po w=1 l=3.06   $ 1.51 kOhm
XU4   t5    t4    VSS  sky130_fd_pr__res_high_po w=1 l=2.93   $ 1.46 kOhm
XU3   t4    t3    VSS  sky130_fd_pr__res_high_po w=1 l=2.78   $ 1.42 kOhm
XU2   t3    t2    VSS  sky130_fd_pr__res_high_po w=1 l=2.63   $ 1.36 kOhm
XU1   t2    t1    VSS  sky130_fd_pr__res_high_po w=1 l=2.51   $ 1.32 kOhm
XU0   t1    ibdac VSS  sky130_fd_pr__res_high_po w=1 l=2.39   $ 1.28 kOhm

* selector level 0, TRIM0
XM0_0  VDD VSS ibdac t1    m0_0  TRIM0 b0 trimdac_mux
XM0_1  VDD VSS t2    t3    m0_1  TRIM0 b0 trimdac_mux
XM0_2  VDD VSS t4    t5    m0_2  TRIM0 b0 trimdac_mux
XM0_3  VDD VSS t6    t7    m0_3  TRIM0 b0 trimdac_mux
XM0_4  VDD VSS t8    t9    m0_4  TRIM0 b0 trimdac_mux
XM0_5  VDD VSS t10   t11   m0_5  TRIM0 b0 trimdac_mux
XM0_6  VDD VSS t12   t13   m0_6  TRIM0 b0 trimdac_mux
XM0_7  VDD VSS t14   t15   m0_7  TRIM0 b0 trimdac_mux
XM0_8  VDD VSS t16   t17   m0_8  TRIM0 b0 trimdac_mux
XM0_9  VDD VSS t18   t19   m0_9  TRIM0 b0 trimdac_mux
XM0_10 VDD VSS t20   t21   m0_10 TRIM0 b0 trimdac_mux
XM0_11 VDD VSS t22   t23   m0_11 TRIM0 b0 trimdac_mux
XM0_12 VDD VSS t24   t25   m0_12 TRIM0 b0 trimdac_mux
XM0_13 VDD VSS t26   t27   m0_13 TRIM0 b0 trimdac_mux
XM0_14 VDD VSS t28   t29   m0_14 TRIM0 b0 trimdac_mux
XM0_15 VDD VSS t30   t31   m0_15 TRIM0 b0 trimdac_mux

* selector level 1, TRIM1
XM1_0  VDD VSS m0_0  m0_1  m1_0  TRIM1 b1 trimdac_mux
XM1_1  VDD VSS m0_2  m0_3  m1_1  TRIM1 b1 trimdac_mux
XM1_2  VDD VSS m0_4  m0_5  m1_2  TRIM1 b1 trimdac_mux
XM1_3  VDD VSS m0_6  m0_7  m1_3  TRIM1 b1 trimdac_mux
XM1_4  VDD VSS m0_8  m0_9  m1_4  TRIM1 b1 trimdac_mux
XM1_5  VDD VSS m0_10 m0_11 m1_5  TRIM1 b1 trimdac_mux
XM1_6  VDD VSS m0_12 m0_13 m1_6  TRIM1 b1 trimdac_mux
XM1_7  VDD VSS m0_14 m0_15 m1_7  TRIM1 b1 trimdac_mux

* selector level 2, TRIM2
XM2_0  VDD VSS m1_0  m1_1  m2_0  TRIM2 b2 trimdac_mux
XM2_1  VDD VSS m1_2  m1_3  m2_1  TRIM2 b2 trimdac_mux
XM2_2  VDD VSS m1_4  m1_5  m2_2  TRIM2 b2 trimdac_mux
XM2_3  VDD VSS m1_6  m1_7  m2_3  TRIM2 b2 trimdac_mux

* selector level 3, TRIM3
XM3_0  VDD VSS m2_0  m2_1  m3_0  TRIM3 b3 trimdac_mux
XM3_1  VDD VSS m2_2  m2_3  m3_1  TRIM3 b3 trimdac_mux

* selector level 4, TRIM4
XM4_0  VDD VSS m3_0  m3_1  vc    TRIM4 b4 trimdac_mux

* vc filter
XCF    vc    VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, vc on the top plate

* wire loads
CWVS   vs    VSS   20f  $ wire estimate
CWVC   vc    VSS   20f  $ wire estimate
CWST   t32   VSS   20f  $ wire estimate
CWDA   ibdac VSS   20f  $ wire estimate

.ends trimdac
