* ---------------------------------------------------------------------------
* core.spice   Translinear squarer/divider with output copies
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* output amplifier and copies
* ---------------------------------------------------------------------------

.subckt core_amp VDD VSS EN vf fb vso IOUT ret pb nb pc

* tail and input pair
xtail  t     nb    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=3.2   l=2    ad=0.928  as=0.928  pd=6.98   ps=6.98   $ 8 uA, most of each top current
xinp   x1    vf    t     VSS   sky130_fd_pr__nfet_01v8_lvt w=40    l=2    ad=11.6   as=11.6   pd=80.58  ps=80.58 nf=4 $ large area for flicker noise
xinn   x2    fb    t     VSS   sky130_fd_pr__nfet_01v8_lvt w=40    l=2    ad=11.6   as=11.6   pd=80.58  ps=80.58 nf=4 $ large area for flicker noise

* folded cascode
xtop1  x1    pb    VDD   VDD   sky130_fd_pr__pfet_01v8     w=10     l=4     ad=2.9    as=2.9    pd=20.58  ps=20.58   $ 5 uA copy
xtop2  x2    pb    VDD   VDD   sky130_fd_pr__pfet_01v8     w=10     l=4     ad=2.9    as=2.9    pd=20.58  ps=20.58   $ 5 uA copy
xcas1  y1    pc    x1    VDD   sky130_fd_pr__pfet_01v8     w=20    l=0.5  ad=5.8    as=5.8    pd=40.58  ps=40.58 nf=2 $ low VSG keeps the tops saturated
xcas2  g     pc    x2    VDD   sky130_fd_pr__pfet_01v8     w=20    l=0.5  ad=5.8    as=5.8    pd=40.58  ps=40.58 nf=2 $ low VSG keeps the tops saturated
xmir1  y1    y1    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=1     l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 1 uA fold, small for a fast mirror pole
xmir2  g     y1    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=1     l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 1 uA fold, small for a fast mirror pole

* IOUT copy
xrs1   VDD   rs1   VSS   sky130_fd_pr__res_high_po         w=1.41  l=27.8       $ matched to RL
xrs2   rs1   vso   VSS   sky130_fd_pr__res_high_po         w=1.41  l=27.8       $ matched to RL
xcom   ko    g     vso   vso   sky130_fd_pr__pfet_01v8     w=400   l=0.25 ad=116    as=116    pd=800.6  ps=800.6 nf=25 $ wide, holds g above 0.1 V at 22.5 uA when cold
xcoc   IOUT  VSS   ko    VDD   sky130_fd_pr__pfet_01v8     w=400   l=0.5  ad=116    as=116    pd=800.6  ps=800.6 nf=25 $ gate at VSS, wide for compliance

* Iw return copy
xrr1   VDD   rr1   VSS   sky130_fd_pr__res_high_po         w=1.41  l=27.8       $ matched to RL
xrr2   rr1   vsr   VSS   sky130_fd_pr__res_high_po         w=1.41  l=27.8       $ matched to RL
xcrm   kr    g     vsr   vsr   sky130_fd_pr__pfet_01v8     w=400   l=0.25 ad=116    as=116    pd=800.6  ps=800.6 nf=25 $ matches the IOUT copy
xcrc   ret   VSS   kr    VDD   sky130_fd_pr__pfet_01v8     w=400   l=0.5  ad=116    as=116    pd=800.6  ps=800.6 nf=25 $ matches the IOUT copy

* compensation
xcc    g     VDD   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF, sets the crossover near 5 MHz

* power-down
xoff   g     EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ long against leakage into the 1 uA fold

.ends core_amp

* ---------------------------------------------------------------------------
* core
* ---------------------------------------------------------------------------

.subckt core VDD VSS EN ibcn ibcp pc nc vs vc b3 iw ret vl vf IOUT

* enable inverter
xenp   enb   EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ minimum logic
xenn   enb   EN    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long against leakage

* ---------------------------------------------------------------------------
* translinear loop
* ---------------------------------------------------------------------------

* M4, lower right
xm4a   c     c     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8      l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58     $ loop half unit, W/L 2
xm4b   c     c     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8      l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58    $ loop half unit, W/L 2
xm4c   c     c     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8      l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58    $ loop half unit, W/L 2
xm4d   c     c     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8      l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58    $ loop half unit, W/L 2

* M3, upper right, deep n-well
xm3a   b3    b3    c     c     sky130_fd_pr__nfet_01v8_lvt w=8      l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58    $ loop half unit, W/L 2
xm3b   b3    b3    c     c     sky130_fd_pr__nfet_01v8_lvt w=8      l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58    $ loop half unit, W/L 2
xm3c   b3    b3    c     c     sky130_fd_pr__nfet_01v8_lvt w=8      l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58    $ loop half unit, W/L 2
xm3d   b3    b3    c     c     sky130_fd_pr__nfet_01v8_lvt w=8      l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58    $ loop half unit, W/L 2

* M2, upper left, deep n-well
* M2 is a diode on b3 so that its VDS equals that of M3 and M4. With
* its drain on VDD the supply moved Iout by 0.4 uA at Ix of 15 uA.
xm2a   b3    b3    a     a     sky130_fd_pr__nfet_01v8_lvt w=8      l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58    $ loop half unit, W/L 2
xm2b   b3    b3    a     a     sky130_fd_pr__nfet_01v8_lvt w=8      l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58    $ loop half unit, W/L 2

* M1 and its half replica
xm1a   s1    a     s1d   VSS   sky130_fd_pr__nfet_01v8_lvt w=8      l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58    $ loop half unit, W/L 2
xm1b   s1    a     s1d   VSS   sky130_fd_pr__nfet_01v8_lvt w=8      l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58    $ loop half unit, W/L 2
xm1r   sr    a     srd   VSS   sky130_fd_pr__nfet_01v8_lvt w=8      l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58    $ loop half unit, W/L 2

* replica cascodes, deep n-well
xq1a   vl    vs    s1    s1    sky130_fd_pr__nfet_01v8_lvt w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ same density as M1, equal drains
xq1b   vl    vs    s1    s1    sky130_fd_pr__nfet_01v8_lvt w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ same density as M1, equal drains
xqr    pr    vs    sr    sr    sky130_fd_pr__nfet_01v8_lvt w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ same density as M1, equal drains

* compensation
* The trimmed devices degenerate M1 and its replica alike. Their drop
* takes from VGS1 what the loop gains at high Ix, and vc follows vs
* so that the overdrive tracks the lvt threshold.
xk1a   s1d   vc    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=24     l=0.5   ad=6.96   as=6.96   pd=48.58  ps=48.58 nf=4 $ narrow, so its gate runs well above threshold where it drifts less
xk1b   s1d   vc    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=24     l=0.5   ad=6.96   as=6.96   pd=48.58  ps=48.58 nf=4 $ narrow, so its gate runs well above threshold where it drifts less
xkr    srd   vc    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=24     l=0.5   ad=6.96   as=6.96   pd=48.58  ps=48.58 nf=4 $ narrow, so its gate runs well above threshold where it drifts less

* ---------------------------------------------------------------------------
* loop currents
* ---------------------------------------------------------------------------

* Iout/2 into b3
* The copy is 1.8 percent short. That fixed share of the high-Ix
* correction does not drift with temperature, unlike the trimmed drop.
xfol   VDD   pr    pg    pg    sky130_fd_pr__nfet_01v8_lvt w=10    l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58  $ level shift, lifts pr above the replica cascode
xfos   pg    ibcp  VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=2      l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58        $ 5 uA follower bias; a weak follower lets xccm take over pr from about 2 MHz
xpra   mr    pg    VDD   VDD   sky130_fd_pr__pfet_01v8     w=113.1  l=1.41  ad=32.8   as=32.8   pd=226.8  ps=226.8 nf=10 $ mirror unit, W/L 80 for a low VSG, 1.41 um long for matching
xprc   pr    pc    mr    VDD   sky130_fd_pr__pfet_01v8     w=40    l=0.5  ad=11.6   as=11.6   pd=80.58  ps=80.58 nf=4 $ wide cascode for headroom at b3
xpoa   mo    pg    VDD   VDD   sky130_fd_pr__pfet_01v8     w=119.9  l=1.41  ad=34.77  as=34.77  pd=240.4  ps=240.4 nf=10 $ mirror unit and 6.0 percent, in ten fingers as the unit
xpoc   b3    pc    mo    VDD   sky130_fd_pr__pfet_01v8     w=42.4  l=0.5  ad=12.3   as=12.3   pd=85.38  ps=85.38 nf=4 $ xprc scaled as the copy, for equal VSD on the mirror pair

* copy loop compensation
* pr is the loop's one high-impedance node, and the cascode's source mr, on
* about as much capacitance, has its pole near the loop's crossing at every
* copy current, because both follow the copy's gm. Capacitance from pr to
* the copy gates moves with pr below the follower's corner, so it carries no
* signal charge; above that corner the follower lets go of pg and pr sees the
* capacitor in series with the copy gates, which brings the crossing well
* below mr's pole. No resistor: with one, pr saw its own node again above the
* network's zero, where the loop crossed.
xccm1  pr    pg    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ six units of the kit's largest, 10.9 pF in all
xccm2  pr    pg    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 7 pF kept 53 degrees when cold, 10 pF 60
xccm3  pr    pg    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ far above the 1.6 pF of copy gate, so pg still follows pr
xccm4  pr    pg    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xccm5  pr    pg    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit
xccm6  pr    pg    sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ unit

* Iw diode and sinks
xnwc   iw    nc    nw    VSS   sky130_fd_pr__nfet_01v8_lvt w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58  $ cascode, equal VDS on the mains
xnwa   nw    iw    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=10     l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58     $ mirror unit, small so that the start from the bleed stays fast
xnwb   nw    iw    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=10     l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58     $ mirror unit, small so that the start from the bleed stays fast
xnaa   na    iw    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=10     l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58     $ mirror unit, small so that the start from the bleed stays fast
xnab   na    iw    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=10     l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58     $ mirror unit, small so that the start from the bleed stays fast
xnac   a     nc    na    VSS   sky130_fd_pr__nfet_01v8_lvt w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58  $ cascode, equal VDS on the mains
xnpa   np    iw    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=10     l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58     $ mirror unit, small so that the start from the bleed stays fast
xnpb   np    iw    VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=10     l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58     $ mirror unit, small so that the start from the bleed stays fast
xnpc   pw    nc    np    VSS   sky130_fd_pr__nfet_01v8_lvt w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58  $ cascode, equal VDS on the mains

* Iw for M2 and Iw/2 into b3
* The extra device adds 8.8 percent of Iw/2, which raises Iout by
* about 0.044 Ix and levels the residual across the range.
xpwa   mw    pw    VDD   VDD   sky130_fd_pr__pfet_01v8     w=320    l=4     ad=92.8   as=92.8   pd=640.58 ps=640.58 nf=20 $ mirror unit, W/L 80 for a low VSG, long for matching
xpwb   mw    pw    VDD   VDD   sky130_fd_pr__pfet_01v8     w=320    l=4     ad=92.8   as=92.8   pd=640.58 ps=640.58 nf=20 $ mirror unit, W/L 80 for a low VSG, long for matching
xpwc   pw    pc    mw    VDD   sky130_fd_pr__pfet_01v8     w=20    l=1    ad=5.8    as=5.8    pd=40.58  ps=40.58 nf=2 $ cascode
xpia   mi    pw    VDD   VDD   sky130_fd_pr__pfet_01v8     w=320    l=4     ad=92.8   as=92.8   pd=640.58 ps=640.58 nf=20 $ mirror unit, W/L 80 for a low VSG, long for matching
xpib   mi    pw    VDD   VDD   sky130_fd_pr__pfet_01v8     w=320    l=4     ad=92.8   as=92.8   pd=640.58 ps=640.58 nf=20 $ mirror unit, W/L 80 for a low VSG, long for matching
xpic   mi    pw    VDD   VDD   sky130_fd_pr__pfet_01v8     w=320    l=4     ad=92.8   as=92.8   pd=640.58 ps=640.58 nf=20 $ mirror unit, W/L 80 for a low VSG, long for matching
xpie   mi    pw    VDD   VDD   sky130_fd_pr__pfet_01v8     w=28     l=4     ad=8.12   as=8.12   pd=56.58  ps=56.58   $ 8.8 percent of Iw/2
xpid   b3    pc    mi    VDD   sky130_fd_pr__pfet_01v8     w=30.84 l=1    ad=8.94   as=8.94   pd=62.26  ps=62.26 nf=3 $ xpwc scaled by 15.42/10 uA, for equal VSD on the Iw mirrors

* low-Ix correction
* Moderate inversion leaves Iout about 0.9 uA high at low Ix. A fixed
* 8.8 percent of Iw is sourced into s1, so RL carries that much less.
xpa    s1    pw    VDD   VDD   sky130_fd_pr__pfet_01v8     w=56     l=4     ad=16.24  as=16.24  pd=112.58 ps=112.58 nf=4 $ 0.88 uA at Iw of 10 uA

* ---------------------------------------------------------------------------
* load and output
* ---------------------------------------------------------------------------

* RL, two units
* Three units (20 kOhm) took M1 out of saturation at Ix = 15 uA at ss_cold
* with the resistors high, which cost 0.45 uA of core error.
xrl1   VDD   rl1   VSS   sky130_fd_pr__res_high_po         w=1.41  l=27.8       $ RL unit, a drawn width of the kit
xrl2   rl1   vl    VSS   sky130_fd_pr__res_high_po         w=1.41  l=27.8       $ RL unit, a drawn width of the kit

* amplifier and copies
xamp   VDD VSS EN vf vso vso IOUT ret ibcn ibcp pc core_amp

* ---------------------------------------------------------------------------
* power-down
* ---------------------------------------------------------------------------

xoa    a     enb   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds M1 off, long against leakage
xow    iw    enb   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the Iw mirror off
xopr   pg    EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the Iout/2 copy off
xopw   pw    EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the Iw copies off

.ends core
