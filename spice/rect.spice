* ---------------------------------------------------------------------------
* rect.spice   Class-B current-mode full-wave rectifier
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* rect_in   bias, input mirror and node capacitor
* ---------------------------------------------------------------------------
.subckt rect_in VDD VSS isp isn ibrn ibrp vcn vb

* bias diodes
XBN    ibrn   ibrn   VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 5 uA sunk by the bias cell
XBP    ibrp   ibrp   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA sourced by the bias cell

* cascode bias, 3 uA
XCP    vcn    ibrn   VDD    VDD  sky130_fd_pr__pfet_01v8     w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ half the diode
XCD    vcn    vcn    cb     VSS  sky130_fd_pr__nfet_01v8_lvt w=1.7   l=0.5  ad=0.493  as=0.493  pd=3.98   ps=3.98   $ cascode current density
XRB    cb     VSS    VSS         sky130_fd_pr__res_high_po   w=1     l=300  $ lifts vcn by the mirror source drop

* steering gate bias, 0.15 uA
XVP    vb     ibrn   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=5.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ narrow and long, a thirtieth of the diode
XVD    vb     vb     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ weak inversion, tracks the gate stacks

* input mirror
* The degeneration lifts isp and isn to about 0.75 V, which leaves the series
* class-B stacks below them room at 15 uA.
XM1    m1d    isp    m1s    VSS  sky130_fd_pr__nfet_01v8_lvt w=40    l=2    ad=11.6   as=11.6   pd=80.58  ps=80.58  $ isp diode, about 30 uA, large for matching
XM2    m2d    isp    m2s    VSS  sky130_fd_pr__nfet_01v8_lvt w=40    l=2    ad=11.6   as=11.6   pd=80.58  ps=80.58  $ matched to XM1
XRM1   m1s    VSS    VSS         sky130_fd_pr__res_high_po   w=4     l=74   $ 6 kOhm, matching and headroom
XRM2   m2s    VSS    VSS         sky130_fd_pr__res_high_po   w=4     l=74   $ 6 kOhm, matching and headroom
XMC1   isp    vcn    m1d    VSS  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.5  ad=5.8    as=5.8    pd=40.58  ps=40.58  $ cascode
XMC2   isn    vcn    m2d    VSS  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.5  ad=5.8    as=5.8    pd=40.58  ps=40.58  $ cascode

* node capacitor with its lead zero
XRZ    isn    nz     VSS         sky130_fd_pr__res_high_po   w=1     l=13.2 $ zero near 20 MHz
XCZ    nz     VSS                sky130_fd_pr__cap_mim_m3_1  w=30    l=25   $ 1.5 pF, dominant pole, the least with 45 degrees at ff hot

* wire estimates
CWP    isp    VSS    20f         $ wire estimate
CWN    isn    VSS    20f         $ wire estimate

.ends rect_in

* ---------------------------------------------------------------------------
* rect_amp   amplifier with split current outputs
* ---------------------------------------------------------------------------
.subckt rect_amp VDD VSS inp inm ibrp vcn vb jn jneg

* degenerated pair, 5 uA a side
XTA    ta     ibrp   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ copy of the diode
XTB    tb     ibrp   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ copy of the diode
XRT    ta     tb     VSS         sky130_fd_pr__res_high_po   w=1     l=4    $ trims the loop gain
XA1    q1     inp    ta     VSS  sky130_fd_pr__nfet_01v8_lvt w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ weak inversion
XA2    q2     inm    tb     VSS  sky130_fd_pr__nfet_01v8_lvt w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ weak inversion
XQ1    q1     q1     VDD    VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ load diode, small for speed
XQ2    q2     q2     VDD    VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ load diode, small for speed

* split outputs
* Each sink takes 5 % more than a half tail, so at rest both steering devices
* are off and only the keep-alive currents reach the gate stacks.
XON    xn     q1     VDD    VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ copy of the load
XOG    xg     q2     VDD    VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ copy of the load
XSN    xn     ibrp   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=4.2   l=2    ad=1.218  as=1.218  pd=8.98   ps=8.98   $ half tail and 5 %
XSG    xg     ibrp   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=4.2   l=2    ad=1.218  as=1.218  pd=8.98   ps=8.98   $ half tail and 5 %
XLN    VDD    vcn    xn     VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ clamp, stops the idle node collapsing
XLG    VDD    vcn    xg     VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ clamp, stops the idle node collapsing
XGN    jn     vb     xn     VDD  sky130_fd_pr__pfet_01v8     w=8     l=0.25 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ steers the positive part, short for speed
XGG    jneg   vb     xg     VDD  sky130_fd_pr__pfet_01v8     w=8     l=0.25 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ steers the positive part, short for speed

* wire estimates
CWXN   xn     VSS    3f          $ wire estimate
CWXG   xg     VSS    3f          $ wire estimate

.ends rect_amp

* ---------------------------------------------------------------------------
* rect_out   class-B halves, output diodes and output mirror
* ---------------------------------------------------------------------------
.subckt rect_out VDD VSS isp isn jn jneg ibrn ibrp vcn ix

* Each half is a small class-B device in series with a large diode, and the
* output copies that diode, so the class-B device needs no matching. The
* negative half sinks from isp and reaches isn through the input mirror.

* positive half
XKAN   kn     ibrn   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ keep-alive, about 25 nA with the next
XKBN   jn     ibrn   kn     VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ keep-alive, second half of a long device
XAN    jn     jn     rn     VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ gate diode, a twelfth of the class-B device
XRN    rn     rn     rsn    VSS  sky130_fd_pr__nfet_01v8_lvt w=25    l=1    ad=7.25   as=7.25   pd=50.58  ps=50.58  $ lower gate diode
XRRN   rsn    VSS    VSS         sky130_fd_pr__res_high_po   w=2     l=216  $ degeneration of the lower gate diode
XRKN   VSS    rn     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=25    l=1    ad=7.25   as=7.25   pd=50.58  ps=50.58  $ gate load, slows the gate stack like the diode node
XMN    isn    jn     dn     VSS  sky130_fd_pr__nfet_01v8_lvt w=5.04  l=0.5  ad=1.4616 as=1.4616 pd=10.66  ps=10.66  $ class-B device, small for speed
XDNA   dn     dn     dan    VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ output diode unit, large for matching
XRDNA  dan    VSS    VSS         sky130_fd_pr__res_high_po   w=2     l=18   $ unit degeneration
XDNB   dn     dn     dbn    VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ output diode unit
XRDNB  dbn    VSS    VSS         sky130_fd_pr__res_high_po   w=2     l=18   $ unit degeneration
XCN    cn     dn     csn    VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ copy, one unit, half the current
XRCN   csn    VSS    VSS         sky130_fd_pr__res_high_po   w=2     l=18   $ unit degeneration
XKN    sum    jn     cn     VSS  sky130_fd_pr__nfet_01v8_lvt w=2.52  l=0.5  ad=0.7308 as=0.7308 pd=5.62   ps=5.62   $ copy cascode, half the class-B device
CWJN   jn     VSS    3f          $ wire estimate

* negative half
XKAG   kg     ibrn   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ keep-alive, about 25 nA with the next
XKBG   jneg   ibrn   kg     VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ keep-alive, second half of a long device
XAG    jneg   jneg   rg     VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ gate diode, a twelfth of the class-B device
XRG    rg     rg     rsg    VSS  sky130_fd_pr__nfet_01v8_lvt w=25    l=1    ad=7.25   as=7.25   pd=50.58  ps=50.58  $ lower gate diode
XRRG   rsg    VSS    VSS         sky130_fd_pr__res_high_po   w=2     l=216  $ degeneration of the lower gate diode
XRKG   VSS    rg     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=25    l=1    ad=7.25   as=7.25   pd=50.58  ps=50.58  $ gate load, slows the gate stack like the diode node
XMG    isp    jneg   dg     VSS  sky130_fd_pr__nfet_01v8_lvt w=5.04  l=0.5  ad=1.4616 as=1.4616 pd=10.66  ps=10.66  $ class-B device, small for speed
XDGA   dg     dg     dag    VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ output diode unit, large for matching
XRDGA  dag    VSS    VSS         sky130_fd_pr__res_high_po   w=2     l=18   $ unit degeneration
XDGB   dg     dg     dbg    VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ output diode unit
XRDGB  dbg    VSS    VSS         sky130_fd_pr__res_high_po   w=2     l=18   $ unit degeneration
XCG    cg     dg     csg    VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ copy, one unit, half the current
XRCG   csg    VSS    VSS         sky130_fd_pr__res_high_po   w=2     l=18   $ unit degeneration
XKG    sum    jneg   cg     VSS  sky130_fd_pr__nfet_01v8_lvt w=2.52  l=0.5  ad=0.7308 as=0.7308 pd=5.62   ps=5.62   $ copy cascode, half the class-B device
CWJG   jneg   VSS    3f          $ wire estimate

* standing current replica
* The keep-alive current sets a standing current in both halves. A replica of
* one half at rest is copied twice and added back to the sum node.
XKAR   kr     ibrn   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ keep-alive
XKBR   jr     ibrn   kr     VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ keep-alive
XAR    jr     jr     rr     VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ gate diode
XRR    rr     rr     rsr    VSS  sky130_fd_pr__nfet_01v8_lvt w=25    l=1    ad=7.25   as=7.25   pd=50.58  ps=50.58  $ lower gate diode
XRRR   rsr    VSS    VSS         sky130_fd_pr__res_high_po   w=2     l=216  $ degeneration
XRKR   VSS    rr     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=25    l=1    ad=7.25   as=7.25   pd=50.58  ps=50.58  $ gate load
XMRC   mr     mr     VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ holds the replica drain near the input nodes
XMR    mr     jr     dr     VSS  sky130_fd_pr__nfet_01v8_lvt w=5.04  l=0.5  ad=1.4616 as=1.4616 pd=10.66  ps=10.66  $ class-B replica
XDRA   dr     dr     dar    VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ output diode unit
XRDRA  dar    VSS    VSS         sky130_fd_pr__res_high_po   w=2     l=18   $ unit degeneration
XDRB   dr     dr     dbr    VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ output diode unit
XRDRB  dbr    VSS    VSS         sky130_fd_pr__res_high_po   w=2     l=18   $ unit degeneration
XCRA   cr     dr     car    VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ copy unit
XRCRA  car    VSS    VSS         sky130_fd_pr__res_high_po   w=2     l=18   $ unit degeneration
XCRB   cr     dr     cbr    VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ copy unit, two units for both halves
XRCRB  cbr    VSS    VSS         sky130_fd_pr__res_high_po   w=2     l=18   $ unit degeneration
XKR    yr     jr     cr     VSS  sky130_fd_pr__nfet_01v8_lvt w=5.04  l=0.5  ad=1.4616 as=1.4616 pd=10.66  ps=10.66  $ copy cascode
XYD    yr     yr     VDD    VDD  sky130_fd_pr__pfet_01v8     w=12    l=1    ad=3.48   as=3.48   pd=24.58  ps=24.58  $ standing current diode
XYO    sum    yr     VDD    VDD  sky130_fd_pr__pfet_01v8     w=12    l=1    ad=3.48   as=3.48   pd=24.58  ps=24.58  $ returns it to the sum node

* sum and output, 1:2
XSUM   sd     sum    VDD    VDD  sky130_fd_pr__pfet_01v8     w=60    l=1    ad=17.4   as=17.4   pd=120.58 ps=120.58 $ sum of both halves, wide for a low VSG
XSC    sum    pb     sd     VDD  sky130_fd_pr__pfet_01v8     w=60    l=0.5  ad=17.4   as=17.4   pd=120.58 ps=120.58 $ holds the sum diode drain near the output drain
XOUT   ix     sum    VDD    VDD  sky130_fd_pr__pfet_01v8     w=120   l=1    ad=34.8   as=34.8   pd=240.58 ps=240.58 $ output, saturated 0.25 V below VDD at ss cold

* sum cascode bias, 2.5 uA
XPBS   pb     ibrp   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ half the diode
XPB    pb     pb     pr     VDD  sky130_fd_pr__pfet_01v8     w=15    l=0.5  ad=4.35   as=4.35   pd=30.58  ps=30.58  $ cascode current density
XRPB   VDD    pr     VSS         sky130_fd_pr__res_high_po   w=1     l=500  $ 0.4 V across the sum diode

* power-down hold
* With no bias the sum cascode turns off and leaves the output gate to leakage,
* which turns XOUT on at ff hot. The detector then pulls the sum node to VDD.
XOFP   off    ibrp   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=10   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak pull-up, under 0.6 uA when biased
XOFN   off    ibrp   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.8   l=2    ad=0.232  as=0.232  pd=2.18   ps=2.18   $ 1 uA, holds the detector low when biased
XONN   onb    off    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ inverts the detector
XONP   onb    ibrn   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds onb at VDD when biased
XSUP   sum    onb    VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ pulls the output gate to VDD when unbiased

* wire estimates
CWS    sum    VSS    10f         $ wire estimate
CWX    ix     VSS    10f         $ wire estimate

.ends rect_out

* ---------------------------------------------------------------------------
* rect
* ---------------------------------------------------------------------------
.subckt rect VDD VSS isp isn ibrn ibrp ix
xin    VDD VSS isp isn ibrn ibrp vcn vb         rect_in
xamp   VDD VSS isn isp ibrp vcn vb jn jneg      rect_amp
xout   VDD VSS isp isn jn jneg ibrn ibrp vcn ix rect_out
.ends rect
