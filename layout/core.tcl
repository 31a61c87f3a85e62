# ---------------------------------------------------------------------------
# core.tcl   Magic layout of the Issrim core
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# devices
# ---------------------------------------------------------------------------

# W is the total width, drawn as nf fingers of W/nf, which must fall on the
# 0.01 um grid. A device wider than about 30 um across its fingers is split
# into parallel parts, so that every diffusion lies within 15 um of the taps at
# its sides (LU.3). A resistor has its ends in the d and s columns, the MIM
# capacitor its top plate in d and its bottom plate in s.
#   name   type   d      g      s      b      w       l       nf   row
set devices {
    xk1a   nlvt   s1d    vc     VSS    VSS    24      0.5     4    nmos
    xkr    nlvt   srd    vc     VSS    VSS    24      0.5     4    nmos
    xk1b   nlvt   s1d    vc     VSS    VSS    24      0.5     4    nmos
    xnwa   nlvt   nw     iw     VSS    VSS    10      8       1    nmos
    xnaa   nlvt   na     iw     VSS    VSS    10      8       1    nmos
    xnpa   nlvt   np     iw     VSS    VSS    10      8       1    nmos
    xnpb   nlvt   np     iw     VSS    VSS    10      8       1    nmos
    xnab   nlvt   na     iw     VSS    VSS    10      8       1    nmos
    xnwb   nlvt   nw     iw     VSS    VSS    10      8       1    nmos
    xnwc   nlvt   iw     nc     nw     VSS    10      1       1    nmos
    xnac   nlvt   a      nc     na     VSS    10      1       1    nmos
    xnpc   nlvt   pw     nc     np     VSS    10      1       1    nmos
    xfos   nlvt   pg     ibcp   VSS    VSS    2       2       1    nmos
    xenn   nlvt   enb    EN     VSS    VSS    0.42    0.5     1    nmos
    xoa    nlvt   a      enb    VSS    VSS    0.42    1       1    nmos
    xow    nlvt   iw     enb    VSS    VSS    0.42    1       1    nmos
    xtail  nlvt   t      ibcp   VSS    VSS    3.2     2       1    nmos
    xmir1  nlvt   y1     y1     VSS    VSS    1       4       1    nmos
    xinp   nlvt   x1     vf     t      VSS    40      2       4    nmos
    xinn   nlvt   x2     vso    t      VSS    40      2       4    nmos
    xmir2  nlvt   g      y1     VSS    VSS    1       4       1    nmos
    xccm4  mim    pr     -      pg     -      30      30      1    nmos
    xccm5  mim    pr     -      pg     -      30      30      1    nmos
    xccm6  mim    pr     -      pg     -      30      30      1    nmos
    xq1a   nlvt   vl     vs     s1     s1     8       4       1    loop
    xqr    nlvt   pr     vs     sr     sr     8       4       1    loop
    xq1b   nlvt   vl     vs     s1     s1     8       4       1    loop
    xfol   nlvt   VDD    pr     pg     pg     10      0.5     1    loop
    xcc    mim    g      -      VDD    -      30      30      1    output
    xpra1  pfet   mr     pg     VDD    VDD    56.55   1.41    5    mirror
    xpoa1  pfet   mo     pg     VDD    VDD    59.95   1.41    5    mirror
    xpoa2  pfet   mo     pg     VDD    VDD    59.95   1.41    5    mirror
    xpra2  pfet   mr     pg     VDD    VDD    56.55   1.41    5    mirror
    xpwa1  pfet   mw     pw     VDD    VDD    80      4       5    mirror
    xpia1  pfet   mi     pw     VDD    VDD    80      4       5    mirror
    xpib1  pfet   mi     pw     VDD    VDD    80      4       5    mirror
    xpic1  pfet   mi     pw     VDD    VDD    80      4       5    mirror
    xpwb1  pfet   mw     pw     VDD    VDD    80      4       5    mirror
    xpwa2  pfet   mw     pw     VDD    VDD    80      4       5    mirror
    xpia2  pfet   mi     pw     VDD    VDD    80      4       5    mirror
    xpib2  pfet   mi     pw     VDD    VDD    80      4       5    mirror
    xpic2  pfet   mi     pw     VDD    VDD    80      4       5    mirror
    xpwb2  pfet   mw     pw     VDD    VDD    80      4       5    mirror
    xpwa3  pfet   mw     pw     VDD    VDD    80      4       5    iw
    xpia3  pfet   mi     pw     VDD    VDD    80      4       5    iw
    xpib3  pfet   mi     pw     VDD    VDD    80      4       5    iw
    xpic3  pfet   mi     pw     VDD    VDD    80      4       5    iw
    xpwb3  pfet   mw     pw     VDD    VDD    80      4       5    iw
    xpwa4  pfet   mw     pw     VDD    VDD    80      4       5    iw
    xpia4  pfet   mi     pw     VDD    VDD    80      4       5    iw
    xpib4  pfet   mi     pw     VDD    VDD    80      4       5    iw
    xpic4  pfet   mi     pw     VDD    VDD    80      4       5    iw
    xpwb4  pfet   mw     pw     VDD    VDD    80      4       5    iw
    xpie   pfet   mi     pw     VDD    VDD    28      4       1    mirror
    xpa    pfet   s1     pw     VDD    VDD    56      4       4    mirror
    xprc   pfet   pr     pc     mr     VDD    40      0.5     4    output
    xpoc   pfet   b3     pc     mo     VDD    42.4    0.5     4    output
    xpwc   pfet   pw     pc     mw     VDD    20      1       2    output
    xpid   pfet   b3     pc     mi     VDD    30.84   1       3    output
    xtop1  pfet   x1     ibcn   VDD    VDD    10      4       1    output
    xtop2  pfet   x2     ibcn   VDD    VDD    10      4       1    output
    xcas1  pfet   y1     pc     x1     VDD    20      0.5     2    output
    xcas2  pfet   g      pc     x2     VDD    20      0.5     2    output
    xoff   pfet   g      EN     VDD    VDD    1       0.5     1    output
    xenp   pfet   enb    EN     VDD    VDD    1       0.15    1    output
    xopr   pfet   pg     EN     VDD    VDD    0.42    1       1    output
    xopw   pfet   pw     EN     VDD    VDD    0.42    1       1    output
    xcom   pfet   ko     g      vso    vso    400     0.25    25   output
    xcoc   pfet   IOUT   VSS    ko     VDD    400     0.5     25   output
    xcrc   pfet   ret    VSS    kr     VDD    400     0.5     25   output
    xcrm   pfet   kr     g      vsr    vsr    400     0.25    25   output
    xccm1  mim    pr     -      pg     -      30      30      1    output
    xccm2  mim    pr     -      pg     -      30      30      1    output
    xccm3  mim    pr     -      pg     -      30      30      1    output
}

# unit arrays in common centroid, with a dummy unit at each end
#   name   type   w       l       nf   row     members and their unit counts
set arrays {
    loop   nlvt   8       4       1    loop    {xm4 4 xm3 4 xm2 2 xm1 2 xm1r 1}
    load   rhigh  1.41    27.8    1    output  {xrr 2 xrs 2 xrl 2}
}

# terminals of the array members, one list for all units or one per unit
set members {
    xm4    {{c    c    VSS   VSS}}
    xm3    {{b3   b3   c     c}}
    xm2    {{b3   b3   a     a}}
    xm1    {{s1   a    s1d   VSS}}
    xm1r   {{sr   a    srd   VSS}}
    xrl    {{VDD  -    rl1   VSS}  {rl1  -  vl   VSS}}
    xrs    {{VDD  -    rs1   VSS}  {rs1  -  vso  VSS}}
    xrr    {{VDD  -    rr1   VSS}  {rr1  -  vsr  VSS}}
}

# rows from the bottom; nfets in a deep n-well row get their own p-wells
set rows     {nmos loop mirror iw output}
set dnw_rows {loop}

set ports {VDD VSS EN ibcn ibcp pc nc vs vc b3 iw ret vl vf IOUT}

# ---------------------------------------------------------------------------
# drawing rules, in internal units of 5 nm
# ---------------------------------------------------------------------------

set generator {
    nlvt   sky130_fd_pr__nfet_01v8_lvt
    pfet   sky130_fd_pr__pfet_01v8
    rhigh  sky130_fd_pr__res_high_po_1p41
    mim    sky130_fd_pr__cap_mim_m3_1
}

set stub_width    52
set track_width   60
set track_pitch   112
set track_margin  120
set strap_width   80
set strap_pitch   160
set channel_gap   400
set tap_gap       80
set tap_width     34
set gap_same      120
set gap_other     440
set gap_island    360
set gap_resistor  240
set island_margin 80
set nwell_margin  70
set dnw_margin    400
set dnw_keepout   600

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------

proc paint_box {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc square {layer x y half} {
    paint_box $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

proc shift {r dx dy} {
    lassign $r x0 y0 x1 y1
    list [expr {$x0+$dx}] [expr {$y0+$dy}] [expr {$x1+$dx}] [expr {$y1+$dy}]
}

proc sort_x {list} {lsort -integer -index 0 $list}

# rectangles of a generated cell by layer, read back from its saved view
proc cell_rects {def} {
    writeall force $def
    set file [open $def.mag]
    set rects [dict create]
    set layer ""
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list $x0 $y0 $x1 $y1]
        }
    }
    close $file
    return $rects
}

proc extent {rects skip} {
    set box {}
    dict for {layer list} $rects {
        if {[regexp $skip $layer]} continue
        foreach r $list {
            if {$box eq {}} {set box $r; continue}
            lassign $box x0 y0 x1 y1
            lassign $r a0 b0 a1 b1
            set box [list [expr {min($x0,$a0)}] [expr {min($y0,$b0)}] \
                          [expr {max($x1,$a1)}] [expr {max($y1,$b1)}]]
        }
    }
    return $box
}

# One kit device, with its rectangles given from the lower-left corner of
# its drawn layers (the n-well aside) and that corner's place in the cell.
proc generate {name type w l nf} {
    set gen [dict get $::generator $type]
    set p [sky130::${gen}_defaults]
    switch $type {
        nlvt - pfet {
            set wf [expr {$w / double($nf)}]
            if {abs($wf*100 - round($wf*100)) > 1e-6} {
                error "$name: finger width $wf um is off the 0.01 um grid, change nf"
            }
            # Below L = 0.26 um the kit alternates gate contacts top and bottom,
            # which would block the drain and source straps; min_allc 0 keeps
            # them all at the bottom.
            set p [dict merge $p [list w $wf l $l nf $nf guard 0 topc 0 botc 1 min_allc 0]]
        }
        rhigh {set p [dict merge $p [list w $w l $l guard 0]]}
        mim   {set p [dict merge $p [list w $w l $l]]}
    }

    # Magic refuses two equal cells on one spot, so each is made apart
    set stage [expr {-40000 * [incr ::staged]}]
    box values 0 $stage 0 $stage
    magic::gencell sky130::$gen $name {*}$p

    set def [instance list celldef $name]
    if {![dict exists $::geometry $def]} {
        dict set ::geometry $def [cell_rects $def]
    }
    set rects [dict get $::geometry $def]
    set all  [extent $rects {^checkpaint$}]
    set core [extent $rects {^(checkpaint|nwell)$}]
    lassign $core cx0 cy0 cx1 cy1
    select cell $name
    lassign [box values] bx0 by0
    set local [dict create]
    dict for {layer list} $rects {
        foreach r $list {dict lappend local $layer [shift $r [expr {-$cx0}] [expr {-$cy0}]]}
    }
    dict create rects $local \
        size   [list [expr {$cx1-$cx0}] [expr {$cy1-$cy0}]] \
        corner [list [expr {$bx0+$cx0-[lindex $all 0]}] [expr {$by0+$cy0-[lindex $all 1]}]]
}

# Half of each member's units go left in turn and their mirror image goes
# right; members with an odd count share the centre.
proc centroid_order {counts} {
    set half {}
    set centre {}
    set left [dict create]
    dict for {m n} $counts {
        dict set left $m [expr {$n / 2}]
        if {$n % 2} {lappend centre $m}
    }
    set more 1
    while {$more} {
        set more 0
        dict for {m n} $left {
            if {$n > 0} {lappend half $m; dict incr left $m -1; set more 1}
        }
    }
    concat $half $centre [lreverse $half]
}

# nets of the pins that leave a row upwards or downwards
proc row_nets {row dir} {
    set nets {}
    foreach name [dict get $::row_elements $row] {
        foreach p [dict get $::placed $name pins] {
            lassign $p net d
            if {$d eq $dir && $net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

proc body_kind {geo} {
    set type [dict get $geo type]
    if {$type eq "pfet"} {return "nwell [lindex [dict get $geo nets] 3]"}
    if {[dict get $geo island]} {return island}
    return $type
}

# ---------------------------------------------------------------------------
# element list
# ---------------------------------------------------------------------------

file delete -force build/layout/work
file mkdir build/layout/work
cd build/layout/work
units internal
snap internal
cellname create core
load core
set geometry [dict create]
set staged 0

set elements {}
foreach line [split [string trim $arrays] \n] {
    lassign $line array type w l nf row counts
    set taken [dict create]
    set index 0
    foreach m [concat dummy [centroid_order $counts] dummy] {
        if {$m eq "dummy"} {
            set unit ${array}_dummy[incr index]
            set nets [expr {$type eq "rhigh" ? {VSS - VSS VSS} : {VSS VSS VSS VSS}}]
        } else {
            dict incr taken $m
            set k [dict get $taken $m]
            set list [dict get $members $m]
            set nets [lindex $list [expr {[llength $list] > 1 ? $k - 1 : 0}]]
            set unit $m[string index abcdefghijklmnopqrstuvwxyz [expr {$k - 1}]]
        }
        lappend elements [list $unit $type {*}$nets $w $l $nf $row]
    }
}
foreach line [split [string trim $devices] \n] {
    lappend elements $line
}

# ---------------------------------------------------------------------------
# devices and their pins
# ---------------------------------------------------------------------------

# A pin is a net, the direction of its strap (up or down) and the point
# where the strap leaves the device.
set placed [dict create]
foreach e $elements {
    lassign $e name type d g s b w l nf row
    set geo [generate $name $type $w $l $nf]
    dict set geo type   $type
    dict set geo nets   [list $d $g $s $b]
    dict set geo row    $row
    dict set geo island [expr {$type eq "nlvt" && $row in $dnw_rows}]
    lassign [dict get $geo size] sx sy
    set rects [dict get $geo rects]
    set pins {}
    set taps {}
    switch $type {
        nlvt - pfet {
            # drain and source strips alternate from a drain at the left
            set strips [sort_x [dict get $rects [expr {$type eq "nlvt" ? "ndiffc" : "pdiffc"}]]]
            set k 0
            foreach r $strips {
                lassign $r x0 y0 x1 y1
                lappend pins [list [expr {$k % 2 ? $s : $d}] up [expr {($x0+$x1)/2}] $y1]
                incr k
            }

            # gate contacts joined by a bar
            set pads [sort_x [dict get $rects polycont]]
            set bar [list [expr {[lindex $pads 0 0] - 12}] [expr {[lindex $pads 0 1] - 6}] \
                          [expr {[lindex $pads end 2] + 12}] [expr {[lindex $pads 0 3] + 6}]]
            dict set geo bar $bar
            lappend pins [list $g down [expr {([lindex $bar 0]+[lindex $bar 2])/2}] [lindex $bar 1]]

            # a body tap on each side
            set y0 [lindex $strips 0 1]
            set y1 [lindex $strips 0 3]
            set left  [expr {-$tap_gap - $tap_width}]
            set right [expr {$sx + $tap_gap}]
            foreach x [list $left $right] {
                lappend taps [list $x $y0 [expr {$x + $tap_width}] $y1]
                lappend pins [list $b up [expr {$x + $tap_width/2}] $y1]
            }
            set span [list [expr {$left - 12}] [expr {$right + $tap_width + 12}]]
            dict set geo base $y0
        }
        rhigh {
            foreach r [lsort -integer -index 1 [dict get $rects viali]] dir {down up} net [list $s $d] {
                lassign $r x0 y0 x1 y1
                lappend pins [list $net $dir [expr {($x0+$x1)/2}] [expr {$dir eq "up" ? $y1 : $y0}]]
            }
            set span [list 0 $sx]
            dict set geo base 0
        }
        mim {
            # both plates leave below the capacitor through via stacks
            set plate [lindex [dict get $rects mimcapcontact] 0]
            set stacks [list [expr {[lindex $plate 0] + 160}] [expr {$sx / 2}] -300]
            dict set geo plate $plate
            dict set geo stacks $stacks
            lassign $stacks xt xb yv
            lappend pins [list $d down $xt [expr {$yv - 60}]]
            lappend pins [list $s down $xb [expr {$yv - 60}]]
            set span [list 0 $sx]
            dict set geo base 0
        }
    }
    dict set geo pins $pins
    dict set geo taps $taps
    dict set geo span $span

    set lo 0
    set hi $sy
    foreach p $pins {
        set lo [expr {min($lo, [lindex $p 3])}]
        set hi [expr {max($hi, [lindex $p 3])}]
    }
    if {[dict exists $geo bar]} {set lo [expr {min($lo, [lindex [dict get $geo bar] 1])}]}
    dict set geo vspan [list $lo $hi]
    dict set placed $name $geo
}

# ---------------------------------------------------------------------------
# placement
# ---------------------------------------------------------------------------

# along each row, left to right in table order
set row_elements [dict create]
set row_width [dict create]
foreach row $rows {
    set x [expr {$row in $dnw_rows ? $dnw_keepout : 0}]
    set previous ""
    foreach e $elements {
        set name [lindex $e 0]
        set geo [dict get $placed $name]
        if {[dict get $geo row] ne $row} continue
        set kind [body_kind $geo]
        lassign [dict get $geo span] ex0 ex1
        if {$previous ne ""} {
            if {$kind eq "island"} {
                incr x $gap_island
            } elseif {$kind eq "rhigh" && $previous eq "rhigh"} {
                incr x $gap_resistor
            } elseif {$kind eq $previous && $kind ne "mim"} {
                incr x $gap_same
            } else {
                incr x $gap_other
            }
        }
        dict set placed $name x [expr {$x - $ex0}]
        set x [expr {$x + $ex1 - $ex0}]
        set previous $kind
        dict lappend row_elements $row $name
    }
    if {$row in $dnw_rows} {incr x $dnw_keepout}
    dict set row_width $row $x
}

# up the cell: a bundle of tracks below each row and one above the top row,
# the straps from the row below first
set y 0
set tracks {}
set row_base [dict create]
set row_span [dict create]
set nrows [llength $rows]
for {set k 0} {$k <= $nrows} {incr k} {
    set row [lindex $rows $k]
    set below [expr {$k > 0 ? [row_nets [lindex $rows $k-1] up] : {}}]
    set above [expr {$k < $nrows ? [row_nets $row down] : {}}]
    set y [expr {$y + $track_margin}]
    foreach net $below {
        lappend tracks [list $net $y [lindex $rows $k-1] up]
        incr y $track_pitch
    }
    foreach net $above {
        lappend tracks [list $net $y $row down]
        incr y $track_pitch
    }
    if {$k == $nrows} break

    set lo 0
    set hi 0
    foreach name [dict get $row_elements $row] {
        set geo [dict get $placed $name]
        lassign [dict get $geo vspan] a b
        set base [dict get $geo base]
        set lo [expr {min($lo, $a - $base)}]
        set hi [expr {max($hi, $b - $base)}]
    }
    set margin [expr {$row in $dnw_rows ? $dnw_keepout : 0}]
    set y [expr {$y - $track_pitch + $track_margin + $margin - $lo}]
    dict set row_base $row $y
    dict set row_span $row [list [expr {$y + $lo}] [expr {$y + $hi}]]
    set y [expr {$y + $hi + $margin}]
}
set top [expr {$y + $track_margin}]

# ---------------------------------------------------------------------------
# devices, taps and wells
# ---------------------------------------------------------------------------

set pins {}
foreach row $rows {
    set islands {}
    foreach name [dict get $row_elements $row] {
        set geo [dict get $placed $name]
        set type [dict get $geo type]
        set ox [dict get $geo x]
        set oy [expr {[dict get $row_base $row] - [dict get $geo base]}]
        lassign [dict get $geo corner] cx cy
        select cell $name
        box values $cx $cy $cx $cy
        move to $ox $oy

        if {[dict exists $geo bar]} {
            paint_box m1 {*}[shift [dict get $geo bar] $ox $oy]
        }

        # taps
        foreach t [dict get $geo taps] {
            lassign [shift $t $ox $oy] x0 y0 x1 y1
            box values $x0 $y0 $x1 $y1
            if {$type eq "pfet"} {
                paint nsc
                box grow n 16; box grow s 16; paint li
                box grow n 8;  box grow s 8;  paint nsd
            } else {
                sky130::subconn_draw
            }
            box values $x0 $y0 $x1 $y1
            sky130::mcon_draw vert
        }

        # capacitor plates down to first metal
        if {$type eq "mim"} {
            lassign [dict get $geo stacks] xt xb yv
            set xt [expr {$xt + $ox}]
            set xb [expr {$xb + $ox}]
            set yv [expr {$yv + $oy}]
            set plate [shift [dict get $geo plate] $ox $oy]
            paint_box m4 [expr {$xt-60}] [expr {$yv-60}] [expr {$xt+60}] [expr {[lindex $plate 1]+200}]
            box values [expr {$xt-32}] [expr {$yv-32}] [expr {$xt+32}] [expr {$yv+32}]
            sky130::via3_draw
            paint_box m3 [expr {$xb-60}] [expr {$yv-60}] [expr {$xb+60}] [expr {$oy+10}]
            foreach xc [list $xt $xb] {
                foreach layer {m3 m2 m1} {square $layer $xc $yv 60}
                square via2 $xc $yv 28
                square via1 $xc $yv 26
            }
        }

        # wells
        lassign [dict get $geo span] ex0 ex1
        lassign [dict get $geo vspan] ey0 ey1
        set x0 [expr {$ox+$ex0}]
        set x1 [expr {$ox+$ex1}]
        set y0 [expr {$oy+$ey0}]
        set y1 [expr {$oy+$ey1}]
        if {$type eq "pfet"} {
            paint_box nwell [expr {$x0-$nwell_margin}] [expr {$y0-$nwell_margin}] \
                            [expr {$x1+$nwell_margin}] [expr {$y1+$nwell_margin}]
        }
        if {[dict get $geo island]} {
            lappend islands [list [expr {$x0-$island_margin}] [expr {$y0-$island_margin}] \
                                  [expr {$x1+$island_margin}] [expr {$y1+$island_margin}]]
        }

        foreach p [dict get $geo pins] {
            lassign $p net dir px py
            lappend pins [list $net $dir [expr {$px+$ox}] [expr {$py+$oy}] $row]
        }
    }

    # One deep n-well holds the row. N-well fills it between the p-well
    # islands, and its ring is tapped to VDD at the top left.
    if {$row in $dnw_rows} {
        lassign [dict get $row_span $row] ry0 ry1
        set x0 [expr {$dnw_keepout - $dnw_margin - $island_margin}]
        set x1 [expr {[dict get $row_width $row] + $dnw_margin + $island_margin}]
        set y0 [expr {$ry0 - $dnw_margin - $island_margin}]
        set y1 [expr {$ry1 + $dnw_margin + $island_margin}]
        box values $x0 $y0 $x1 $y1
        sky130::deep_nwell_draw
        paint_box nwell $x0 $y0 $x1 $y1
        foreach island $islands {paint_box pwell {*}$island}
        set xt [expr {$x0 + 120}]
        set yt [expr {$y1 + 6}]
        box values [expr {$xt-17}] [expr {$yt-17}] [expr {$xt+17}] [expr {$yt+17}]
        sky130::mcon_draw vert
        lappend pins [list VDD up $xt [expr {$yt+17}] $row]
    }
}

# ---------------------------------------------------------------------------
# tracks and straps
# ---------------------------------------------------------------------------

# Every port, and every net with more than one track, gets a strap in the
# channel at the right.
set width 0
dict for {row w} $row_width {set width [expr {max($width, $w)}]}
set channel [expr {$width + $channel_gap}]
set straps [dict create]
set count [dict create]
foreach t $tracks {dict incr count [lindex $t 0]}
foreach net [concat $ports [dict keys $count]] {
    if {[dict exists $straps $net]} continue
    if {$net in $ports || [dict get $count $net] > 1} {
        dict set straps $net [expr {$channel + [dict size $straps] * $strap_pitch}]
    }
}

set strap_ys [dict create]
set hw [expr {$track_width / 2}]
set sw [expr {$stub_width / 2}]
foreach t $tracks {
    lassign $t net ty row dir
    set xs {}
    foreach p $pins {
        lassign $p pnet pdir px py prow
        if {$pnet ne $net || $pdir ne $dir || $prow ne $row} continue
        lappend xs $px
        if {$dir eq "up"} {
            paint_box m1 [expr {$px-$sw}] [expr {$py-6}] [expr {$px+$sw}] [expr {$ty+40}]
        } else {
            paint_box m1 [expr {$px-$sw}] [expr {$ty-40}] [expr {$px+$sw}] [expr {$py+6}]
        }
        square via1 $px $ty 26
    }
    if {[dict exists $straps $net]} {
        set xc [dict get $straps $net]
        lappend xs $xc
        square via2 $xc $ty 28
        dict lappend strap_ys $net $ty
    }
    set xs [lsort -integer $xs]
    paint_box m2 [expr {[lindex $xs 0]-60}] [expr {$ty-$hw}] [expr {[lindex $xs end]+60}] [expr {$ty+$hw}]
}

# ports labelled at the top of their straps
set index 0
dict for {net xc} $straps {
    set ys [lsort -integer [dict get $strap_ys $net]]
    set y0 [expr {[lindex $ys 0] - 60}]
    set y1 [expr {[lindex $ys end] + 60}]
    if {$net in $ports} {set y1 [expr {max($y1, $top)}]}
    paint_box m3 [expr {$xc - $strap_width/2}] $y0 [expr {$xc + $strap_width/2}] $y1
}
foreach net $ports {
    set xc [dict get $straps $net]
    box values [expr {$xc - $strap_width/2}] [expr {$top - $strap_width}] \
               [expr {$xc + $strap_width/2}] $top
    label $net c m3
    port make [incr index]
}

# ---------------------------------------------------------------------------
# output
# ---------------------------------------------------------------------------

select clear
gds write ../core.gds
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "core: %d devices, %.2f x %.2f um" [llength $elements] \
    [expr {($x1-$x0)*0.005}] [expr {($y1-$y0)*0.005}]]
quit -noprompt
