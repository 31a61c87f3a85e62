* ---------------------------------------------------------------------------
* rect.spice   Class-B current-mode full-wave rectifier
* ---------------------------------------------------------------------------

.subckt rect_in VDD VSS isp isn ibrn ibrp vcn vb

* bias diodes
XBN     ibrn    ibrn    VDD     VDD  sky130_fd_pr__pfet_01v8 w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 5 uA from the bias cell
XBP     ibrp    ibrp    VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA into the bias cell diode

* cascode bias, 2.5 uA
XCP     vcn     ibrn    VDD     VDD  sky130_fd_pr__pfet_01v8 w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ half of the diode
XCD     vcn     vcn     cb      VSS  sky130_fd_pr__nfet_01v8_lvt w=1.7   l=0.5  ad=0.493  as=0.493  pd=3.98   ps=3.98   $ cascode density at 2.5 uA
XRB     cb      VSS     VSS  sky130_fd_pr__res_high_po w=1    l=300   $ lifts vcn above the mirror source drop

* steering gate bias, 50 nA
XVP     vb      ibrn    VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=5.25 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ a hundredth of the diode
XVD     vb      vb      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ weak inversion, one threshold up

* input mirror, degenerated and cascoded
XM1     m1d     isp     m1s     VSS  sky130_fd_pr__nfet_01v8_lvt w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ isp diode, about 30 uA
XM2     m2d     isp     m2s     VSS  sky130_fd_pr__nfet_01v8_lvt w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ matched to XM1
XRM1    m1s     VSS     VSS  sky130_fd_pr__res_high_po w=2    l=37.0  $ degeneration for matching
XRM2    m2s     VSS     VSS  sky130_fd_pr__res_high_po w=2    l=37.0  $ degeneration for matching
XMC1    isp     vcn     m1d     VSS  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.5  ad=5.8    as=5.8    pd=40.58  ps=40.58  $ cascode
XMC2    isn     vcn     m2d     VSS  sky130_fd_pr__nfet_01v8_lvt w=20    l=0.5  ad=5.8    as=5.8    pd=40.58  ps=40.58  $ cascode
XRZ     isn     nz      VSS  sky130_fd_pr__res_high_po w=1    l=11.0  $ lead zero
XCN     nz      VSS     sky130_fd_pr__cap_mim_m3_1 w=30.0 l=30.0 $ node capacitor

* wire estimates
CWP     isp     VSS  20f $ wire estimate
CWN     isn     VSS  20f $ wire estimate

.ends rect_in

.subckt rect_amp VDD VSS inp inm ibrp vcn vb jn jneg

* pair
XTA     ta      ibrp    VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ half tail
XTB     tb      ibrp    VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ half tail
XRT     ta      tb      VSS  sky130_fd_pr__res_high_po w=1    l=4.0   $ sets the loop gain
XA1     q1      inp     ta      VSS  sky130_fd_pr__nfet_01v8_lvt w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ weak inversion
XA2     q2      inm     tb      VSS  sky130_fd_pr__nfet_01v8_lvt w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ weak inversion
XQ1     q1      q1      VDD     VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ load diode
XQ2     q2      q2      VDD     VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ load diode

* outputs, one half tail each
XON     xn      q1      VDD     VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ copy of the load
XOG     xg      q2      VDD     VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ copy of the load
XSN     xn      ibrp    VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=4.2   l=2    ad=1.218  as=1.218  pd=8.98   ps=8.98   $ half tail plus a margin
XSG     xg      ibrp    VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=4.2   l=2    ad=1.218  as=1.218  pd=8.98   ps=8.98   $ half tail plus a margin
XLN     VDD     vcn     xn      VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ clamp
XLG     VDD     vcn     xg      VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ clamp
XGN     jn      vb      xn      VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.25 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ passes the positive part
XGG     jneg    vb      xg      VDD  sky130_fd_pr__pfet_01v8 w=8     l=0.25 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ passes the positive part

CWXN    xn      VSS  3f $ wire estimate
CWXG    xg      VSS  3f $ wire estimate

.ends rect_amp

.subckt rect_out VDD VSS isp isn jn jneg ibrn ibrp vcn ix

XKAN    jn      ibrn    VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ keep-alive
XAN     jn      jn      rn      VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ gate diode
XRN     rn      rn      rsn     VSS  sky130_fd_pr__nfet_01v8_lvt w=25    l=1    ad=7.25   as=7.25   pd=50.58  ps=50.58  $ scaled output diode
XRRN    rsn     VSS     VSS  sky130_fd_pr__res_high_po w=2    l=216.0 $ scaled degeneration
XRKN    VSS     rn      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=25    l=1    ad=7.25   as=7.25   pd=50.58  ps=50.58  $ gate load matching the copy, so both diode nodes settle together
XMN     isn     jn      dn      VSS  sky130_fd_pr__nfet_01v8_lvt w=5.04  l=0.5  ad=1.4616 as=1.4616 pd=10.66  ps=10.66  $ class-B device
XDNA    dn      dn      dan     VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ output diode, first unit
XRDNA   dan     VSS     VSS  sky130_fd_pr__res_high_po w=2    l=18.0  $ unit degeneration
XDNB    dn      dn      dbn     VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ output diode, second unit
XRDNB   dbn     VSS     VSS  sky130_fd_pr__res_high_po w=2    l=18.0  $ unit degeneration
XCN     cn      dn      csn     VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ copy, one unit
XRCN    csn     VSS     VSS  sky130_fd_pr__res_high_po w=2    l=18.0  $ unit degeneration
XKN     sum     jn      cn      VSS  sky130_fd_pr__nfet_01v8_lvt w=2.52  l=0.5  ad=0.7308 as=0.7308 pd=5.62   ps=5.62   $ copy cascode, half the class-B device
CWJN    jn      VSS  3f $ wire estimate

XKAG    jneg    ibrn    VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ keep-alive
XAG     jneg    jneg    rg      VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ gate diode
XRG     rg      rg      rsg     VSS  sky130_fd_pr__nfet_01v8_lvt w=25    l=1    ad=7.25   as=7.25   pd=50.58  ps=50.58  $ scaled output diode
XRRG    rsg     VSS     VSS  sky130_fd_pr__res_high_po w=2    l=216.0 $ scaled degeneration
XRKG    VSS     rg      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=25    l=1    ad=7.25   as=7.25   pd=50.58  ps=50.58  $ gate load matching the copy, so both diode nodes settle together
XMG     isp     jneg    dg      VSS  sky130_fd_pr__nfet_01v8_lvt w=5.04  l=0.5  ad=1.4616 as=1.4616 pd=10.66  ps=10.66  $ class-B device
XDGA    dg      dg      dag     VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ output diode, first unit
XRDGA   dag     VSS     VSS  sky130_fd_pr__res_high_po w=2    l=18.0  $ unit degeneration
XDGB    dg      dg      dbg     VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ output diode, second unit
XRDGB   dbg     VSS     VSS  sky130_fd_pr__res_high_po w=2    l=18.0  $ unit degeneration
XCG     cg      dg      csg     VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ copy, one unit
XRCG    csg     VSS     VSS  sky130_fd_pr__res_high_po w=2    l=18.0  $ unit degeneration
XKG     sum     jneg    cg      VSS  sky130_fd_pr__nfet_01v8_lvt w=2.52  l=0.5  ad=0.7308 as=0.7308 pd=5.62   ps=5.62   $ copy cascode, half the class-B device
CWJG    jneg    VSS  3f $ wire estimate

* standing current replica, subtracted twice
XKAR    jr      ibrn    VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=15   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ keep-alive
XAR     jr      jr      rr      VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ gate diode
XRR     rr      rr      rsr     VSS  sky130_fd_pr__nfet_01v8_lvt w=25    l=1    ad=7.25   as=7.25   pd=50.58  ps=50.58  $ scaled output diode
XRRR    rsr     VSS     VSS  sky130_fd_pr__res_high_po w=2    l=216.0 $ scaled degeneration
XRKR    VSS     rr      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=25    l=1    ad=7.25   as=7.25   pd=50.58  ps=50.58  $ gate load
XMRC    mr      mr      VDD     VDD  sky130_fd_pr__pfet_01v8 w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ holds the replica drain near the input nodes
XMR     mr      jr      dr      VSS  sky130_fd_pr__nfet_01v8_lvt w=5.04  l=0.5  ad=1.4616 as=1.4616 pd=10.66  ps=10.66  $ class-B replica
XDRA    dr      dr      dar     VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ output diode, first unit
XRDRA   dar     VSS     VSS  sky130_fd_pr__res_high_po w=2    l=18.0  $ unit degeneration
XDRB    dr      dr      dbr     VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ output diode, second unit
XRDRB   dbr     VSS     VSS  sky130_fd_pr__res_high_po w=2    l=18.0  $ unit degeneration
XCRA    cr      dr      car     VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ copy, first unit
XRCRA   car     VSS     VSS  sky130_fd_pr__res_high_po w=2    l=18.0  $ unit degeneration
XCRB    cr      dr      cbr     VSS  sky130_fd_pr__nfet_01v8_lvt w=50    l=1    ad=14.5   as=14.5   pd=100.58 ps=100.58 $ copy, second unit
XRCRB   cbr     VSS     VSS  sky130_fd_pr__res_high_po w=2    l=18.0  $ unit degeneration
XKR     yr      jr      cr      VSS  sky130_fd_pr__nfet_01v8_lvt w=5.04  l=0.5  ad=1.4616 as=1.4616 pd=10.66  ps=10.66  $ copy cascode
XYD     yr      yr      VDD     VDD  sky130_fd_pr__pfet_01v8 w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58  $ standing current diode
XYO     sum     yr      VDD     VDD  sky130_fd_pr__pfet_01v8 w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58  $ returns it to the sum

* sum and output
XSUM    sd      sum     VDD     VDD  sky130_fd_pr__pfet_01v8 w=60    l=1    ad=17.4   as=17.4   pd=120.58 ps=120.58 $ sum of both halves
XSC     sum     pb      sd      VDD  sky130_fd_pr__pfet_01v8 w=60    l=0.5  ad=17.4   as=17.4   pd=120.58 ps=120.58 $ holds the sum drain near the output drain
XOUT    ix      sum     VDD     VDD  sky130_fd_pr__pfet_01v8 w=60    l=1    ad=17.4   as=17.4   pd=120.58 ps=120.58 $ output
XPB     pb      pb      pr      VDD  sky130_fd_pr__pfet_01v8 w=7.5   l=0.5  ad=2.175  as=2.175  pd=15.58  ps=15.58  $ cascode density at 2.5 uA
XRPB    VDD     pr      VSS  sky130_fd_pr__res_high_po w=1    l=500   $ sets the sum diode drain voltage
XPBS    pb      ibrp    VSS     VSS  sky130_fd_pr__nfet_01v8_lvt w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 2.5 uA
CWS     sum     VSS  10f $ wire estimate
CWX     ix      VSS  10f $ wire estimate

.ends rect_out

.subckt rect VDD VSS isp isn ibrn ibrp ix
xin    VDD VSS isp isn ibrn ibrp vcn vb        rect_in
xamp   VDD VSS isn isp ibrp vcn vb jn jneg     rect_amp
xout   VDD VSS isp isn jn jneg ibrn ibrp vcn ix rect_out
.ends rect
