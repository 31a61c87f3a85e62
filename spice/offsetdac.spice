* ---------------------------------------------------------------------------
* offsetdac.spice   Signed current DAC that nulls the offset at ix
* ---------------------------------------------------------------------------
.subckt offsetdac VDD VSS ibgm OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 isp isn

* feed, about 0.95 uA
* The feed copies the gm tail diode, so the step follows the tail current that
* sets most of the offset, and it turns off with the bias.
XFD    feed   ibgm   VDD    VDD  sky130_fd_pr__pfet_01v8     w=2.5   l=3    ad=0.725  as=0.725  pd=5.58   ps=5.58   $ an eighth of the tail diode's W/L, 0.95 uA from the narrow-width shift
XFC    feed   feed   fd     VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ cascode gate, one unit at 48 times the unit current
XFN    fd     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=72    l=6    nf=48 ad=20.88 as=20.88 pd=171.8 ps=171.8 $ 48 unit fingers

* binary sinks, about 20 nA a unit
* Each bit is made of repeated units, because narrow devices do not scale with
* width and each unit draws its own mismatch; ngspice's fingered form (nf) of
* these narrow units left the model's valid range at -20 C.
XU0    u0     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ one unit, weak inversion
XU1a   u1     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 1
XU1b   u1     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 1
XU2a   u2     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 2
XU2b   u2     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 2
XU2c   u2     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 2
XU2d   u2     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 2
XU3a   u3     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 3
XU3b   u3     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 3
XU3c   u3     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 3
XU3d   u3     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 3
XU3e   u3     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 3
XU3f   u3     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 3
XU3g   u3     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 3
XU3h   u3     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 3
XU4a   u4     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 4
XU4b   u4     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 4
XU4c   u4     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 4
XU4d   u4     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 4
XU4e   u4     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 4
XU4f   u4     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 4
XU4g   u4     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 4
XU4h   u4     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 4
XU4i   u4     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 4
XU4j   u4     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 4
XU4k   u4     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 4
XU4l   u4     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 4
XU4m   u4     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 4
XU4n   u4     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 4
XU4o   u4     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 4
XU4p   u4     fd     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=6    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ unit of bit 4

* bit switches and cascode
* The cascode hides the sinks' drains, so the rect input nodes see only the
* small sum node whatever the code.
XS0    low    OFS0   u0     VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XS1    low    OFS1   u1     VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XS2    low    OFS2   u2     VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XS3    low    OFS3   u3     VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum
XS4    low    OFS4   u4     VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum, 0.3 uA drops a few mV
XC     sum    feed   low    VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5   l=1    ad=0.435  as=0.435  pd=3.58   ps=3.58   $ short, so the sinks keep over 0.4 V

* sign
* OFS5 high sinks the current from isn, which raises ix for a positive input,
* and low from isp. The switches are minimum size because their drains load
* the rect input nodes.
XIP    sign_b OFS5   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ inverter
XIN    sign_b OFS5   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ inverter
XSP    isp    sign_b sum    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum drain on isp
XSN    isn    OFS5   sum    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum drain on isn

* wire estimates
CWF    feed   VSS    10f         $ wire estimate
CWD    fd     VSS    10f         $ wire estimate
CWL    low    VSS    5f          $ wire estimate
CWS    sum    VSS    5f          $ wire estimate
CWB    sign_b VSS    3f          $ wire estimate
CWP    isp    VSS    10f         $ wire estimate
CWN    isn    VSS    10f         $ wire estimate

.ends offsetdac
