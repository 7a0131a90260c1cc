# Reference core layout

# Grid and rectangles
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vias with square landing pads
array set via_metals {
    via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}
}

proc via {type x y {pad 0.3}} {
    global via_metals
    set half [expr {$pad / 2.0}]
    foreach metal $via_metals($type) {
        rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack vias from metal1 up to a given metal, padded to the least metal area
proc stack {x y top} {
    foreach type {via1 via2 via3 via4} level {2 3 4 5} {
        if {$level > $top} break
        via $type $x $y
        rect metal$level [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

# Stack from metal4 to the top metal, where capacitor plates are reached; the
# metal5 island must stay clear of the capacitors' bottom plates
proc topstack {x y} {
    rect metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect metal6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Ground a bottom plate: a metal5 tab below its edge, then vias down to metal1
proc plate_ground {x edge y} {
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] $edge
    stack $x $y 5
}

# Place a kit device by its fixed box: x is the box's centre, or its left or right
# edge where the anchor says so; y is its bottom, or its top where the anchor says top
proc device {name generator x y anchor args} {
    global terminal edit
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$generator $name {*}$args

    # Query the selection, because a name is looked up in the first cell loaded
    select cell $name
    lassign [instance list abutment] x1 y1 x2 y2
    if {"right" in $anchor} {
        move w [um [expr {$x2 - $x1}]]
    } elseif {"left" ni $anchor} {
        move w [um [expr {($x2 - $x1) / 2.0}]]
    }
    if {"top" in $anchor} {
        move s [um [expr {$y2 - $y1}]]
    }
    select clear
    select cell $name
    lassign [instance list abutment] x1 y1 x2 y2
    set terminal($name,extent) [box values]
    set child [instance list celldef]
    select clear
    load $child
    lassign [property FIXED_BBOX] fx1 fy1 fx2 fy2
    box values -1000um -1000um 1000um 1000um
    select area labels
    set texts [setlabel text]
    set places [setlabel box]
    select clear
    load $edit
    foreach text $texts place $places {
        set terminal($name,$text) [list [expr {[lindex $place 0] + $x1 - $fx1}] \
            [expr {[lindex $place 1] + $y1 - $fy1}]]
    }
    set terminal($name,box) [list $x1 $y1 $x2 $y2]
}

# Terminal position: a label, or diffusion dK and gate gK of a multi-finger device
proc at {name term} {
    global terminal
    if {[regexp {^d(\d+)$} $term -> k]} {
        lassign $terminal($name,D0) x0 y0
        set pitch [expr {[lindex $terminal($name,S1) 0] - $x0}]
        return [list [expr {$x0 + $k * $pitch}] $y0]
    }
    if {[regexp {^g(\d+)$} $term -> k]} {
        if {[info exists terminal($name,G$k)]} {
            return $terminal($name,G$k)
        }

        # Gates joined by the generator carry one label: take the finger's centre
        set x1 [lindex [at $name d$k] 0]
        set x2 [lindex [at $name d[expr {$k + 1}]] 0]
        return [list [expr {($x1 + $x2) / 2.0}] [lindex $terminal($name,G) 1]]
    }
    return $terminal($name,$term)
}

proc edge {name side} {
    global terminal
    lassign $terminal($name,box) x1 y1 x2 y2
    return [dict get [dict create left $x1 bottom $y1 right $x2 top $y2] $side]
}

# Small source and drain contacts lack metal1 area: lengthen them towards the
# side where the metal2 leaves, away from the gate contact
proc patch {term x y0 y} {
    if {![regexp {^(D|S|d\d+)$} $term]} return
    if {$y < $y0} {
        rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.25}] [expr {$x + 0.13}] [expr {$y0 + 0.1}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.1}] [expr {$x + 0.13}] [expr {$y0 + 0.25}]
    }
}

# Track on metal3 with its taps: t DEVICE TERMINAL drops metal2 from a terminal,
# r X lands a metal4 riser, m X lands a metal2 line, x X only extends the track
proc track {y items} {
    set xs {}
    foreach item [uplevel 1 [list subst $items]] {
        lassign $item kind a b
        switch $kind {
            t {
                lassign [at $a $b] x y0
                patch $b $x $y0 $y
                vwire metal2 $x $y0 $y
                via via2 $x $y
            }
            r {
                set x $a
                via via3 $x $y
            }
            m {
                set x $a
                via via2 $x $y
            }
            x {
                set x $a
            }
        }
        lappend xs $x
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    set short [expr {0.6 - ($right - $left)}]
    if {$short > 0} {
        set left [expr {$left - $short / 2.0}]
        set right [expr {$right + $short / 2.0}]
    }
    hwire metal3 $y $left $right 0.3
}

# Rightmost x of track taps
proc reach {items} {
    set xs {}
    foreach item $items {
        lassign $item kind a b
        lappend xs [expr {$kind eq "t" ? [tx $a $b] : $a}]
    }
    return [tcl::mathfunc::max {*}$xs]
}

# Metal4 riser; a short one is as wide as its landing pads, to leave no notch
proc riser {x y1 y2} {
    vwire metal4 $x $y1 $y2 [expr {abs($y2 - $y1) < 1.0 ? 0.3 : 0.2}]
}

# Supply rail on metal1 over the guard rings of a row
proc rail {y x1 x2 below} {
    if {$below} {
        rect metal1 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.08}]
    } else {
        rect metal1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.4}]
    }
}

# Draw one n-well over a row of pMOS devices, so that no notch is left between them
proc well {names} {
    global terminal
    set x1 {}; set y1 {}; set x2 {}; set y2 {}
    foreach name $names {
        lassign $terminal($name,extent) a b c d
        lappend x1 $a; lappend y1 $b; lappend x2 $c; lappend y2 $d
    }
    rect nwell [tcl::mathfunc::min {*}$x1] [tcl::mathfunc::min {*}$y1] [tcl::mathfunc::max {*}$x2] [tcl::mathfunc::max {*}$y2]
}

# Tie a terminal to a rail
proc tie {name term y} {
    lassign [at $name $term] x y0
    patch $term $x $y0 $y
    vwire metal2 $x $y0 $y
    via via1 $x $y
}

# Port label on a small piece of metal in the top cell
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# Transistor rows: nMOS gates contact at the top, pMOS gates at the bottom,
# so that each gate leaves on metal2 towards the channel between the rows.
# The gate contact and the guard ring sit further out than the generator's
# defaults, which break M1.b, M2.b, V1.b and the pSD rules below 0.3 um width.
set mos_common {guard 1 conn_gates 0 gate_to_polycont 0.4 diff_gate_space 0.3}

proc nmos {name x y w l {nf 1} {anchor bottom}} {
    global mos_common
    device $name sg13_lv_nmos $x $y $anchor w $w l $l nf $nf topc 1 botc 0 {*}$mos_common
}

proc pmos {name x y w l {nf 1} {anchor top}} {
    global mos_common pmos_row
    lappend pmos_row $name
    device $name sg13_lv_pmos $x $y $anchor w $w l $l nf $nf topc 0 botc 1 {*}$mos_common
}

# Comparator rows and channel tracks: W below the nMOS row, X between the rows,
# Y above the pMOS row. The pair's drains p and r run on W2 and W3, and the latch
# nodes xo and yo on X1 and X2, each pair between grounded tracks, with equal spans.
set comparator_ptop 9.9
array set channel {
    W {-0.9 -1.45 -2.0 -2.55 -3.1 -3.65}
    X {3.0 3.55 4.1 4.65 5.2 5.75 6.3 6.85 7.4}
    Y {10.8 11.35}
}
set slot 2.2
set vcm_entry -2.0
set comparator_bottom -4.4

proc ch {name k} {
    global channel
    return [lindex $channel($name) $k]
}

# Input pair: dummy, two fingers of inp, four of inm, two of inp, dummy, all on
# one diffusion, so that both devices share one centroid
proc comparator_pair {} {
    nmos pair 4.91 0 0.5 0.5 10

    # Join the sources, with the dummies on them
    track [ch W 0] {{t pair d0} {t pair d1} {t pair d3} {t pair d5} {t pair d7} {t pair d9} {t pair d10} {r -0.6} {r 10.1}}
    riser -0.6 [ch W 0] [ch X 0]
    riser 10.1 [ch W 0] [ch X 0]
    track [ch X 0] {{t pair g0} {r -0.6}}
    track [ch X 0] {{t pair g9} {r 10.1}}

    # Route the gates: inp leaves downwards, vcm runs out to the left between grounded tracks
    track [ch X 1] {{t pair g1} {t pair g2} {t pair g7} {t pair g8} {r 4.91}}
    riser 4.91 $::comparator_bottom [ch X 1]
    track [ch X 3] {{t pair g3} {t pair g4} {t pair g5} {t pair g6} {x $::vcm_entry}}
    track [ch X 2] {{x $::vcm_entry} {r 10.6}}
    track [ch X 4] {{x $::vcm_entry} {r 10.6}}
    riser 10.6 -0.2 [ch X 4]
    stack 10.6 -0.2 4
}

# Slot centre, counted from the first core slot
proc slot {k} {
    return [expr {12.1 + $::slot * $k}]
}

# Pair drains to the core, on tracks of equal span between grounded ones; the
# shorter drain track runs on unconnected to the end of the longer one
proc comparator_drains {p r} {
    set left [expr {[tx pair d2] - 0.15}]
    set right [expr {[reach [concat $p $r]] + 0.15}]
    track [ch W 2] [concat {{t pair d2} {t pair d8}} $p [list [list x $left] [list x $right]]]
    track [ch W 3] [concat {{t pair d4} {t pair d6}} $r [list [list x $left] [list x $right]]]
    set shield [list [list x -0.75] [list x $right] [list r 13.4] [list r 17.4]]
    track [ch W 1] $shield
    track [ch W 4] $shield
}

# Latch nodes: xo and yo on equal spans between grounded tracks. Gate columns
# couple to their neighbours, so grounded metal2 lines stand on both sides of the
# first buffers' columns, and grounded metal4 risers on the outer side of the
# latch nodes' risers, which leaves each latch node the same neighbours.
proc comparator_latch {xo yo} {
    global comparator_ptop
    set left [expr {[slot 1] - 0.15}]
    set right [expr {[tx bya_n G] + 0.15}]
    track [ch X 1] [concat $xo [list [list x $left] [list x $right]]]
    track [ch X 2] [concat $yo [list [list x $left] [list x $right]]]
    set guards [list [expr {[tx bxa_n G] - 1.1}] [expr {[tx bya_n G] + 1.1}]]
    foreach x $guards {
        vwire metal2 $x 0.3 [expr {$comparator_ptop - 0.3}]
    }
    set shield [list {x 13.55} {r 13.4} {r 17.4} [list m [lindex $guards 0]] [list m [lindex $guards 1]]]
    track [ch X 0] $shield
    track [ch X 3] $shield
    foreach x {13.4 17.4} {
        riser $x [ch W 4] [expr {$comparator_ptop + 0.4}]
        stack $x -0.2 4
    }
}

# Buffers and NAND SR latch, eight slots from slot k
proc comparator_output {k} {
    global comparator_ptop
    set names {{bxa_n bxa_p 0.15} {bya_n bya_p 0.15} {bxs_n bxs_p 0.15} {bys_n bys_p 0.15}
        {nq_in pq_in 0.3} {nq_fb pq_fb 0.3} {nqb_fb pqb_fb 0.3} {nqb_in pqb_in 0.3}}
    foreach pair $names {
        lassign $pair n p w
        nmos $n [slot $k] 0 $w 0.13
        pmos $p [slot $k] $comparator_ptop 0.3 0.13
        set column($n) [slot $k]
        incr k
    }

    # Tie the sources
    foreach name {bxa_n bya_n bxs_n bys_n nq_fb nqb_fb} { tie $name S -0.2 }
    foreach name {bxa_p bya_p bxs_p bys_p pq_in pqb_in} { tie $name S [expr {$comparator_ptop + 0.16}] }
    foreach name {pq_fb pqb_fb} { tie $name D [expr {$comparator_ptop + 0.16}] }

    # Raise each inverter output on metal4 at the left edge of its slot
    foreach {n p next_n next_p track} {
        bxa_n bxa_p bxs_n bxs_p 4
        bya_n bya_p bys_n bys_p 5
        bxs_n bxs_p nq_in pq_in 6
        bys_n bys_p nqb_in pqb_in 7
    } {
        set rise [expr {$column($n) - 1.1}]
        track [ch W 0] {{t $n D} {r $rise}}
        track [ch Y 0] {{t $p D} {r $rise}}
        track [ch X $track] {{r $rise} {t $next_n G} {t $next_p G}}
        riser $rise [ch W 0] [ch Y 0]
    }

    # Cross-couple the NAND latch; q and qb leave at the bottom edge
    set rise_q [expr {$column(nq_in) - 1.1}]
    track [ch W 0] {{t nq_in D} {r $rise_q}}
    track [ch Y 0] {{t pq_in D} {t pq_fb S} {r $rise_q}}
    track [ch X 0] {{r $rise_q} {t nqb_fb G} {t pqb_fb G}}
    riser $rise_q $::comparator_bottom [ch Y 0]
    set rise_qb [expr {$column(nqb_in) - 1.1}]
    track [ch W 0] {{t nqb_in D} {r $rise_qb}}
    track [ch Y 0] {{t pqb_in D} {t pqb_fb S} {r $rise_qb}}
    track [ch X 1] {{r $rise_qb} {t nq_fb G} {t pq_fb G}}
    riser $rise_qb $::comparator_bottom [ch Y 0]
    track [ch W 1] {{t nq_in S} {t nq_fb D}}
    track [ch W 1] {{t nqb_fb D} {t nqb_in S}}
    return [list $rise_q $rise_qb [expr {$column(nqb_in) + 1.1}]]
}

# Low-kickback core: clocked switches between the pair and the latch, mirrored
# about the middle of the core, with the latch nodes on the inner side of the
# reset devices
proc comparator_core_lowkick {} {
    global comparator_ptop
    set top [expr {$comparator_ptop + 0.16}]
    foreach {n p wp k} {M3 M9 0.3 0 M5 M7 0.5 1 M6 M8 0.5 2 M4 M10 0.3 3} {
        nmos $n [slot $k] 0 1 0.13
        pmos $p [slot $k] $comparator_ptop $wp 0.13
    }
    foreach name {M10 M8} { tie $name S $top }
    foreach name {M7 M9} { tie $name D $top }

    # Ground the pair's sources
    via via2 -0.3 [ch W 0]
    vwire metal2 -0.3 [ch W 0] -0.2
    via via1 -0.3 -0.2

    # Route the pair's drains through the switches
    comparator_drains {{t M3 D}} {{t M4 S}}
    track [ch W 5] {{t M3 S} {t M5 D}}
    track [ch W 5] {{t M6 S} {t M4 D}}

    # Route the latch nodes
    set xo [tx M5 S]
    set yo [tx M6 D]
    track [ch W 0] {{t M5 S} {r $xo}}
    track [ch Y 0] {{t M9 S} {t M7 S} {r $xo}}
    riser $xo [ch W 0] [ch Y 0]
    track [ch W 0] {{t M6 D} {r $yo}}
    track [ch Y 0] {{t M8 D} {t M10 D} {r $yo}}
    riser $yo [ch W 0] [ch Y 0]
    comparator_latch [list [list r $xo] {t M6 G} {t M8 G} {t bxa_n G} {t bxa_p G}] \
        [list {t M5 G} {t M7 G} [list r $yo] {t bya_n G} {t bya_p G}]

    # Route the clock
    track [ch X 8] {{r 11.1} {t M3 G} {t M9 G} {t M4 G} {t M10 G}}
    riser 11.1 $::comparator_bottom [ch X 8]
}

# Plain StrongArm core: clocked tail, precharge of the pair drains
proc comparator_core_plain {} {
    global comparator_ptop
    set top [expr {$comparator_ptop + 0.16}]
    foreach {n p wp k} {M3 M10 0.3 0 M6 M8 0.5 1 M7 M9 0.5 2} {
        nmos $n [slot $k] 0 1 0.13
        pmos $p [slot $k] $comparator_ptop $wp 0.13
    }
    foreach {p k} {M11 3 M4 4 M5 5} {
        pmos $p [slot $k] $comparator_ptop 0.3 0.13
    }
    tie M3 S -0.2
    foreach name {M11 M9 M4} { tie $name S $top }
    foreach name {M8 M10 M5} { tie $name D $top }

    # Route the tail, and the pair's drains to the latch and their precharge
    track [ch W 0] {{t pair d10} {t M3 D}}
    set p_rise [expr {[slot 4] - 1.1}]
    set r_rise [expr {[slot 5] - 1.1}]
    comparator_drains [list {t M6 D} [list r $p_rise]] [list {t M7 S} [list r $r_rise]]
    track [ch Y 0] {{r $p_rise} {t M4 D}}
    riser $p_rise [ch W 2] [ch Y 0]
    track [ch Y 0] {{r $r_rise} {t M5 S}}
    riser $r_rise [ch W 3] [ch Y 0]

    # Route the latch nodes
    set xo [tx M6 S]
    set yo [tx M7 D]
    track [ch W 0] {{t M6 S} {r $xo}}
    track [ch Y 0] {{t M10 S} {t M8 S} {r $xo}}
    riser $xo [ch W 0] [ch Y 0]
    track [ch W 0] {{t M7 D} {r $yo}}
    track [ch Y 0] {{t M9 D} {t M11 D} {r $yo}}
    riser $yo [ch W 0] [ch Y 0]
    comparator_latch [list [list r $xo] {t M7 G} {t M9 G} {t bxa_n G} {t bxa_p G}] \
        [list {t M6 G} {t M8 G} [list r $yo] {t bya_n G} {t bya_p G}]

    # Route the clock
    track [ch X 8] {{r 11.1} {t M3 G} {t M10 G} {t M11 G} {t M4 G} {t M5 G}}
    riser 11.1 $::comparator_bottom [ch X 8]
}

# Either comparator: the same pair, output buffers and SR latch around its own core
proc comparator {kind} {
    global comparator_ptop pmos_row
    set pmos_row {}
    comparator_pair
    set first [dict get {lowkick 4 plain 6} $kind]
    lassign [comparator_output $first] rise_q rise_qb right
    comparator_core_$kind
    rail 0 -0.45 $right 1
    rail $comparator_ptop -2.5 $right 0
    well $pmos_row
    return [dict create inp 4.91 clk 11.1 q $rise_q qb $rise_qb right $right]
}

# Reference generator rows and channel tracks: RW below the nMOS row, RX between
# the rows, RY above the pMOS row, T between the rows and the capacitors
set refgen_ptop 12.7
array set channel {
    RW {-0.9 -1.45 -2.0 -2.55 -3.1}
    RX {4.2 4.75 5.3 5.85 6.4 6.95 7.5}
    RY {13.6 14.15 14.7}
    T {16.35 16.9 17.45}
}
set port_level -4.4
set cap_base 18.0
set drop_level 16.8
set vcm_drop_level 15.0

# Capacitors split the tier above the rows here: the buffer's to the left, the follower's to the right
set cap_split 60.0

# Terminal x of a device
proc tx {name term} {
    return [lindex [at $name $term] 0]
}

# Decoupling array of equal capacitors, nx by ny, with its plates joined by whole
# sheets. The generator clamps a cap_cmim side at 30 um unless wmax and lmax are raised.
proc capacitor_array {prefix x y anchor w l nx ny} {
    set pitch_x [expr {$w + 1.2}]
    set pitch_y [expr {$l + 1.2}]
    set width [expr {$nx * $pitch_x}]
    if {"right" in $anchor} {
        set x [expr {$x - $width}]
    }
    set k 0
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            incr k
            device $prefix$k cap_cmim [expr {$x + $i * $pitch_x}] [expr {$y + $j * $pitch_y}] {bottom left} \
                w $w l $l wmax $w lmax $l
        }
    }
    set x2 [expr {$x + $width}]
    set y2 [expr {$y + $ny * $pitch_y}]
    rect metal5 $x $y $x2 $y2
    rect metal6 [expr {$x + 0.8}] [expr {$y + 0.8}] [expr {$x2 - 0.8}] [expr {$y2 - 0.8}]
    return [list $x $y $x2 $y2]
}

# Top plate reached from a drop point below the array
proc top_plate {x y sheet_bottom} {
    topstack $x $y
    rect metal6 [expr {$x - 0.85}] $y [expr {$x + 0.85}] [expr {$sheet_bottom + 1.5}]
}

# Resistor array heads: top or bottom head of stripe k counted from the left
proc head {array k end} {
    return [at $array [dict get {top R1_ bottom R2_} $end]$k]
}

proc jumper {array k1 k2 end} {
    lassign [head $array $k1 $end] x1 y
    lassign [head $array $k2 $end] x2
    hwire metal2 $y $x1 $x2 0.3
}

# Head to the guard ring, for ground and for dummies
proc to_ring {array k end} {
    lassign [head $array $k $end] x y
    set ring [edge $array [dict get {top top bottom bottom} $end]]
    vwire metal2 $x $y $ring
    via via1 $x $ring
}

# Ring to the ground rail below
proc ring_ground {array x} {
    set ring [edge $array bottom]
    rect metal1 [expr {$x - 0.3}] -0.16 [expr {$x + 0.3}] [expr {$ring + 0.08}]
}

# Buffer: tail mirror, input pair, pMOS mirror and pass device
proc refgen_buffer {} {
    global refgen_ptop port_level drop_level
    set top [expr {$refgen_ptop + 0.16}]

    # Place the tail mirror: M1 between the halves of M2, sharing one centroid
    nmos M2a 0 0 3 2 1 {bottom left}
    nmos M1 [expr {[edge M2a right] + 0.6}] 0 1 2 1 {bottom left}
    nmos M2b [expr {[edge M1 right] + 0.6}] 0 3 2 1 {bottom left}

    # Place the follower's tail and sink beside M2b, so that they mirror M1 closely
    follower_bias [expr {[edge M2b right] + 0.6}]

    # Place the input pair (dummy, fbref, vrefin, vrefin, fbref, dummy, two fingers
    # each), its mirror above it in the same order, and the pass device
    nmos buffer_input [expr {[edge follower_bias right] + 0.6}] 0 2 2 10 {bottom left}
    pmos buffer_load [tx buffer_input d5] $refgen_ptop 3 2 10
    pmos M8 [expr {[edge buffer_load right] + 0.6}] $refgen_ptop 3 1 1 {top left}

    # Tie the sources
    foreach name {M2a M1 M2b} { tie $name S -0.2 }
    foreach k {0 1 3 5 7 9 10} { tie buffer_load d$k $top }
    tie M8 S $top

    # Route the tail, and ground the dummy gates, which would load tailr
    track [ch RW 1] {{t M2a D} {t M2b D} {t buffer_input d0} {t buffer_input d1} {t buffer_input d3} {t buffer_input d5}
        {t buffer_input d7} {t buffer_input d9} {t buffer_input d10}}
    dummy_gates buffer_input {0 9}

    # Route ib to every gate of the mirror; it leaves at the bottom edge
    set ib [tx M1 D]
    track [ch RW 0] {{t M1 D} {r $ib}}
    track [ch RX 3] [concat {{r $ib} {t M2a G} {t M1 G} {t M2b G}} [gate_taps follower_bias ib]]
    riser $ib $port_level [ch RX 3]

    # Route the pair's drains to the mirror
    set dr1 [tx buffer_input d2]
    track [ch RW 2] {{t buffer_input d2} {t buffer_input d8} {r $dr1}}
    track [ch RX 4] {{r $dr1} {t buffer_load g1} {t buffer_load g2} {t buffer_load g3} {t buffer_load g4}
        {t buffer_load g5} {t buffer_load g6} {t buffer_load g7} {t buffer_load g8}}
    track [ch RY 0] {{r $dr1} {t buffer_load d2} {t buffer_load d8}}
    riser $dr1 [ch RW 2] [ch RY 0]
    set gp [tx buffer_input d4]
    track [ch RW 3] {{t buffer_input d4} {t buffer_input d6} {r $gp}}
    track [ch RX 5] {{r $gp} {t M8 G}}
    track [ch RY 1] {{r $gp} {t buffer_load d4} {t buffer_load d6}}
    riser $gp [ch RW 3] [ch RY 1]

    # Tie the load's dummies to the supply
    foreach j {0 9} {
        set x [tx buffer_load g$j]
        track [ch RX 6] {{t buffer_load g$j} {r $x}}
        riser $x [ch RX 6] $top
        stack $x $top 4
    }

    # Route the inputs: vrefin leaves at the bottom edge, vref rises to its capacitors
    set vrefin [tx buffer_input d5]
    track [ch RX 2] {{t buffer_input g3} {t buffer_input g4} {t buffer_input g5} {t buffer_input g6} {r $vrefin}}
    riser $vrefin $port_level [ch RX 2]
    set vref [expr {[edge buffer_input right] + 0.5}]
    track [ch RX 1] {{t buffer_input g1} {t buffer_input g2} {t buffer_input g7} {t buffer_input g8} {r $vref}}
    track [ch RY 2] {{t M8 D} {r $vref}}
    riser $vref [ch RX 1] $drop_level
    set right [expr {max([edge buffer_input right], [edge M8 right])}]
    return [dict create ib $ib vrefin $vrefin vref $vref right $right load [edge buffer_load left]]
}

# Divider from vref: R1 to R16 with the vcm tap between R5 and R6, then the tap
# filter R17 to R20, all stripes of one array with a grounded dummy at each end.
# Stripes are counted from the right, next to the vref capacitors.
proc refgen_divider {right} {
    global cap_base
    set stripes 22
    device divider rhigh $right $cap_base {bottom right} w 0.5 l 105.6 nx $stripes bar 0
    set last [expr {$stripes - 1}]

    # Chain R1 to R16, joined at the bottom after odd stripes and at the top after
    # even ones, and ground the top of R16
    for {set r 1} {$r < 16} {incr r} {
        jumper divider [expr {$last - $r}] [expr {$last - $r - 1}] [expr {$r % 2 ? "bottom" : "top"}]
    }
    to_ring divider [expr {$last - 16}] top

    # Chain the filter R17 to R20 from the tap
    jumper divider [expr {$last - 17}] [expr {$last - 18}] top
    jumper divider [expr {$last - 18}] [expr {$last - 19}] bottom
    jumper divider [expr {$last - 19}] [expr {$last - 20}] top
    lassign [head divider [expr {$last - 5}] bottom] x5 y
    lassign [head divider [expr {$last - 6}] bottom] x6
    set tap [expr {($x5 + $x6) / 2.0}]
    via via2 $tap $y
    set r17 [tx divider R2_[expr {$last - 17}]]
    via via2 $r17 $y
    rect metal2 [expr {$r17 - 0.18}] [expr {$y - 0.25}] [expr {$r17 + 0.18}] [expr {$y + 0.25}]
    hwire metal3 $y $tap $r17

    # Ground the dummies and the ring
    foreach k [list 0 $last] {
        to_ring divider $k top
        to_ring divider $k bottom
    }
    ring_ground divider [expr {([edge divider left] + [edge divider right]) / 2.0}]
    return [dict create vref [head divider [expr {$last - 1}] top] tapf [head divider [expr {$last - 20}] bottom]]
}

# Buffer passives: vref capacitors C1 to C4, the divider, and the tap filter capacitor C5
proc refgen_buffer_passives {buffer} {
    global cap_base cap_split drop_level
    # Place the vref capacitors above the pass device, and ground their plates left of the rows
    lassign [capacitor_array vref_cap $cap_split $cap_base {bottom right} 60 60 2 2] x1 y1 x2 y2
    top_plate [dict get $buffer vref] $drop_level $y1
    plate_ground [expr {$x1 + 36}] $y1 $drop_level
    rect metal1 [expr {$x1 + 35.7}] -0.16 [expr {$x1 + 36.3}] $drop_level

    # Draw the divider and carry vref over to it on the top metal
    set divider [refgen_divider [expr {$x1 - 2.0}]]
    lassign [dict get $divider vref] x y
    set stack [expr {$y + 2.3}]
    vwire metal2 $x $y $stack
    via via2 $x $stack
    via via3 $x $stack
    rect metal3 [expr {$x - 0.15}] [expr {$stack - 0.25}] [expr {$x + 0.15}] [expr {$stack + 0.25}]
    topstack $x $stack
    rect metal6 [expr {$x - 0.85}] [expr {$stack - 0.85}] [expr {$x1 + 3.0}] [expr {$stack + 0.85}]

    # Place the filter capacitor, its top plate on the tapf track
    device C5 cap_cmim [expr {[edge divider left] - 2.0}] $cap_base {bottom right} w 48 l 48 wmax 48 lmax 48
    set x [expr {[edge C5 right] - 2.5}]
    top_plate $x $drop_level $cap_base
    rect metal4 [expr {$x - 0.15}] $drop_level [expr {$x + 0.15}] [expr {[ch T 2] + 0.15}]
    via via3 $x [ch T 2]
    plate_ground [expr {[edge C5 left] + 5.0}] $cap_base $drop_level
    rect metal1 [expr {[edge C5 left] + 4.7}] -0.16 [expr {[edge C5 left] + 5.3}] $drop_level
    lassign [dict get $divider tapf] xf yf
    vwire metal2 $xf $yf [ch T 2]
    via via2 $xf [ch T 2]
    return [dict create tapf [list $x $xf] left [edge C5 left]]
}

# vcm follower sizes, as in its schematic; the section below is drawn from them
array set follower {
    M3 {w 4 l 2 nf 4}
    M14 {w 3 l 2 nf 3}
    M9 {w 8 l 2}
    M11 {w 4.5 l 1 nf 15}
    M12 {w 4.2 l 1 nf 14}
    M15 {w 0.3 l 1 nf 1}
    M13 {w 8.4 l 1 nf 28}
    C7 {w 55 l 55}
}

proc size {name key} {
    global follower
    return [dict get $follower($name) $key]
}

# Finger width and length common to a group of devices
proc unit {names} {
    set widths [lsort -unique [lmap name $names {format %.3f [expr {[size $name w] / [size $name nf]}]}]]
    set lengths [lsort -unique [lmap name $names {size $name l}]]
    if {[llength $widths] > 1 || [llength $lengths] > 1} {
        error "[join $names {, }] have no common finger"
    }
    return [list [lindex $widths 0] [lindex $lengths 0]]
}

# Check a finger order against the size table
proc count_fingers {fingers names} {
    foreach name $names {
        set drawn [llength [lsearch -all -exact $fingers $name]]
        if {$drawn != [size $name nf]} {
            error "$name has $drawn fingers drawn against [size $name nf]"
        }
    }
}

# Nets of the strips and gates of fingers on one diffusion. Each finger has its
# source on one side and its drain on the other, alternately, so a drain strip is
# shared by two fingers of one net and an odd finger can only end the row. A dummy
# has every terminal on one net. With first 0 the first finger drains to the left.
proc strips {name fingers roles source first} {
    global bank
    set nets [lrepeat [expr {[llength $fingers] + 1}] {}]
    set gates {}
    set k 0
    foreach finger $fingers {
        set role [dict get $roles $finger]
        set own [expr {[dict exists $role source] ? [dict get $role source] : $source}]
        set drain [expr {$k + ($k + $first) % 2}]
        foreach strip [list $drain [expr {2 * $k + 1 - $drain}]] net [list [dict get $role drain] $own] {
            set old [lindex $nets $strip]
            if {$old ne "" && $old ne $net} {
                error "strip $strip of $name is both $old and $net"
            }
            lset nets $strip $net
        }
        lappend gates [dict get $role gate]
        incr k
    }
    set bank($name,strips) $nets
    set bank($name,gates) $gates
}

# Track taps on the strips of one net, between two x
proc strip_taps {name net {from -1e6} {to 1e6}} {
    global bank
    set taps {}
    foreach k [lsearch -all -exact $bank($name,strips) $net] {
        set x [tx $name d$k]
        if {$x > $from && $x < $to} {
            lappend taps [list t $name d$k]
        }
    }
    return $taps
}

proc gate_taps {name net} {
    global bank
    return [lmap k [lsearch -all -exact $bank($name,gates) $net] {list t $name g$k}]
}

# Dummy gates of an input pair to the ground rail, each by a riser just outside its
# finger, beside the drain taps that drop to the tail track
proc dummy_gates {name fingers} {
    foreach k $fingers {
        set x [expr {[tx $name g$k] + ($k == 0 ? -0.6 : 0.6)}]
        track [ch RX 0] [list [list t $name g$k] [list r $x]]
        riser $x -0.2 [ch RX 0]
        stack $x -0.2 4
    }
}

# Follower tail M3 and sink M14: fingers of M1's size on one diffusion, in pairs
# that alternate, with the odd finger of M14 at the end beside M2b
proc follower_bias {x} {
    set fingers {M14 M3 M3 M14 M14 M3 M3}
    count_fingers $fingers {M3 M14}
    lassign [unit {M3 M14}] w l
    nmos follower_bias $x 0 $w $l [llength $fingers] {bottom left}
    strips follower_bias $fingers {M3 {drain tailc gate ib} M14 {drain vcm gate ib}} vss 0
    foreach tap [strip_taps follower_bias vss] {
        tie follower_bias [lindex $tap 2] -0.2
    }
}

# Mirror and output pMOS: M11, M12, M15 and M13 are fingers of one size in one
# well, in two devices side by side, because the gates of each device join on one
# poly band and these two bands are dc2 and ga. M11 and M12 alternate in pairs
# along the mirror, so their centroids lie within a finger of each other, and M13
# continues the row in the same pitch. The odd finger of M11 and the diode M15 sit
# at the outer ends, each beside a dummy on its own drain net.
set mirror_pairs {M12 M11 M11 M12 M12 M11 M11 M12 M12 M11 M11 M12 M12 M11}

# The gates join on a poly band under the row, with contacts only where a strip
# or a riser meets it, and the strips carry no vias of their own, because every
# femtofarad on ga slows the recovery of vcm after a kick
set band_options {guard 1 conn_gates 0 topc 0 botc 0 viasrc 0 viadrn 0 gbc 0 full_metal 0 diff_gate_space 0.5}

proc follower_pmos {name x fingers roles} {
    global refgen_ptop pmos_row band_options terminal
    lassign [unit [lsort -unique [lsearch -all -inline -regexp $fingers {^M}]]] w l
    lappend pmos_row $name
    device $name sg13_lv_pmos $x $refgen_ptop {top left} w $w l $l nf [llength $fingers] {*}$band_options
    strips $name $fingers $roles vdd 1

    # Join the gates on a poly band clear of the diffusion
    set strip [lindex [at $name d0] 1]
    set top [expr {$strip - $w / 2.0 - 0.07}]
    set band [expr {$top - 0.17}]
    set terminal($name,G) [list [tx $name d0] $band]
    set last [llength $fingers]
    rect poly [expr {[tx $name d0] - 0.2}] [expr {$top - 0.34}] [expr {[tx $name d$last] + 0.2}] $top

    # Tie the sources to the rail, and the diodes and dummies to the band, on metal1
    foreach k [lsearch -all -exact $::bank($name,strips) vdd] {
        lassign [at $name d$k] x y
        vwire metal1 $x $y [expr {$refgen_ptop + 0.16}]
    }
    foreach k [lsearch -all -exact $::bank($name,strips) [lindex $::bank($name,gates) 0]] {
        lassign [at $name d$k] x y
        rect pc [expr {$x - 0.08}] [expr {$band - 0.08}] [expr {$x + 0.08}] [expr {$band + 0.08}]
        rect metal1 [expr {$x - 0.2}] [expr {$band - 0.13}] [expr {$x + 0.2}] [expr {$band + 0.13}]
        vwire metal1 $x $band $y 0.16
    }

    # Contact the bottom of the guard ring on small islands only, which leaves
    # no long metal beside the band and keeps each tie within 6 um of a contact
    set y [edge $name bottom]
    set left [edge $name left]
    set span [expr {[edge $name right] - $left}]
    set count [expr {int(ceil($span / 10.0))}]
    for {set k 1} {$k < $count} {incr k} {
        set x [expr {$left + $k * $span / $count}]
        rect nsc [expr {$x - 0.25}] [expr {$y - 0.08}] [expr {$x + 0.25}] [expr {$y + 0.08}]
        rect metal1 [expr {$x - 0.4}] [expr {$y - 0.13}] [expr {$x + 0.4}] [expr {$y + 0.13}]
    }
}

# Via up from a strip, set above the contact to clear the band below
proc strip_via {name k} {
    lassign [at $name d$k] x y
    patch d$k $x $y [expr {$y + 1.0}]
    via via1 $x [expr {$y + 0.1}]
    return [list $x $y]
}

# Riser landing with a metal3 pad of the least area
proc landing {x y} {
    via via2 $x $y
    via via3 $x $y
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# Riser landing on a gate band, with pads that clear the strips above
proc band_landing {x y} {
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    foreach type {via1 via2 via3} {
        via $type $x $y
    }
    foreach metal {metal2 metal3} {
        rect $metal [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    }
}

# vcm follower: input pair M9 and M10, mirror M11 and M12 with the diode M15 on
# ga, output source M13, and the vcm capacitors C7 to C10. The tail M3 and the
# sink M14 stand in the bias bank beside M1.
proc refgen_follower {left} {
    global mirror_pairs vcm_drop_level drop_level cap_base cap_split bank

    # Place the mirror, then the output source
    set fingers {dc2_dummy M11}
    foreach name $mirror_pairs {
        lappend fingers $name $name
    }
    count_fingers $fingers {M11 M12}
    follower_pmos follower_mirror $left $fingers {
        M11 {drain dc2 gate dc2}
        M12 {drain ga gate dc2}
        dc2_dummy {drain dc2 source dc2 gate dc2}
    }
    set fingers [concat [lrepeat [size M13 nf] M13] M15 ga_dummy]
    count_fingers $fingers {M13 M15}
    follower_pmos follower_output [expr {[edge follower_mirror right] + 0.6}] $fingers {
        M13 {drain vcm gate ga}
        M15 {drain ga gate ga}
        ga_dummy {drain ga source ga gate ga}
    }

    # Check that both devices share one finger
    unit {M11 M12 M13 M15}

    # Place the pair (dummy, tapf, fbcm, fbcm, tapf, dummy, two fingers each) with
    # one ga drain under the first gate of M13, where ga rises to both rows
    set ga [tx follower_output g0]
    set pitch [expr {[tx follower_bias d1] - [tx follower_bias d0]}]
    nmos follower_input [expr {$ga - 3 * $pitch}] 0 [expr {[size M9 w] / 4.0}] [size M9 l] 10

    # Route the tail from the bias bank, and ground the dummy gates, which would load tailc
    track [ch RW 4] [concat [strip_taps follower_bias tailc] {{t follower_input d0} {t follower_input d1}
        {t follower_input d3} {t follower_input d5} {t follower_input d7} {t follower_input d9}
        {t follower_input d10}}]
    dummy_gates follower_input {0 9}

    # Route ga: M12's drains join on a metal2 line over the mirror, and the
    # pair's drains rise straight to it, the outer one through the gate band of M13
    set line [expr {[lindex [at follower_mirror d0] 1] + 0.61}]
    set first {}
    foreach k [lsearch -all -exact $bank(follower_mirror,strips) ga] {
        lassign [strip_via follower_mirror $k] x y
        vwire metal2 $x $y $line
        if {$first eq ""} {
            set first $x
        }
    }
    hwire metal2 $line [expr {$first - 0.15}] $ga 0.3
    band_landing $ga [lindex [at follower_output G] 1]
    foreach x [list $ga [tx follower_input d2]] {
        set y [lindex [at follower_input d2] 1]
        landing $x $y
        riser $x $y $line
        landing $x $line
    }

    # Route dc2 from the pair's drains to the mirror's gate band
    set middle [tx follower_input d5]
    set dc2 {}
    for {set k 0} {$k < [llength $bank(follower_mirror,gates)]} {incr k} {
        set x [tx follower_mirror g$k]
        if {$dc2 eq "" || abs($x - $middle) < abs($dc2 - $middle)} { set dc2 $x }
    }
    track [ch RW 3] {{t follower_input d4} {t follower_input d6} {r $dc2}}
    set band [lindex [at follower_mirror G] 1]
    riser $dc2 [ch RW 3] $band
    band_landing $dc2 $band

    # Route the inputs: tapf rises to the filter track, vcm is fed back from the output
    set tapf [expr {[tx follower_input g0] + 0.7}]
    track [ch RX 1] {{t follower_input g1} {t follower_input g2} {t follower_input g7} {t follower_input g8} {r $tapf}}
    riser $tapf [ch RX 1] [ch T 2]
    set vcm [expr {[edge follower_output right] + 1.2}]
    riser $vcm [ch RW 0] $vcm_drop_level
    track [ch RX 2] {{t follower_input g3} {t follower_input g4} {t follower_input g5} {t follower_input g6} {r $vcm}}

    # Route vcm from M13 and from the sink M14
    set taps {}
    foreach k [lsearch -all -exact $bank(follower_output,strips) vcm] {
        lassign [strip_via follower_output $k] x y
        lappend taps [list m $x]
        vwire metal2 $x $y [ch RY 1]
    }
    track [ch RY 1] [concat $taps {{r $vcm}}]
    track [ch RW 0] [concat [strip_taps follower_bias vcm] {{r $vcm}}]

    # Place the vcm capacitors C7 to C10 over the follower, reached from the output riser on the top metal
    lassign [capacitor_array vcm_cap [expr {$cap_split + 1.0}] $cap_base {bottom left} [size C7 w] [size C7 l] 2 2] x1 y1 x2 y2
    top_plate $vcm $vcm_drop_level $y1

    # Ground their bottom plate on metal2 between the pMOS row and the output
    # riser, where it passes under the metal1 supply rail
    set ground [expr {[edge follower_output right] + 0.45}]
    plate_ground $ground $y1 $drop_level
    vwire metal2 $ground -0.2 $drop_level 0.3
    via via1 $ground -0.2
    return [dict create tapf $tapf vcm $vcm right [expr {$vcm + 1.0}]]
}

# Whole reference generator, with fbref and fbcm tied to vref and vcm
proc refgen {} {
    global pmos_row refgen_ptop
    set pmos_row {}
    set buffer [refgen_buffer]
    set follower [refgen_follower [expr {[dict get $buffer right] + 2.0}]]
    set passives [refgen_buffer_passives $buffer]

    # Run the filtered tap to the follower
    lassign [dict get $passives tapf] filter divider
    track [ch T 2] {{x $filter} {x $divider} {r [dict get $follower tapf]}}

    # Draw the rails and the n-well
    set right [dict get $follower right]
    rail 0 [dict get $passives left] [expr {$right + 0.6}] 1
    rail $refgen_ptop [expr {[dict get $buffer load] - 0.6}] [expr {$right + 0.6}] 0
    well $pmos_row
    return [dict create ib [dict get $buffer ib] vrefin [dict get $buffer vrefin] vref [dict get $buffer vref] \
        vcm [dict get $follower vcm] right $right]
}

# Place a cell with its origin at x, y
proc place {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# Top cell: the generator, a comparator to its right, vcm between them on
# metal3 with grounded tracks beside it and grounded metal2 and metal4 over and under
proc core {name comparator generator ports} {
    global edit port_level refgen_ptop comparator_ptop vcm_entry channel
    set edit $name
    load $name
    place refgen generator 0 0
    set x [expr {[dict get $generator right] + 18.0}]
    place $comparator comparator $x 0

    # Link vcm
    set vcm [dict get $generator vcm]
    set from [expr {$vcm + 0.9}]
    set plate [expr {$vcm + 0.45}]
    set to [expr {$x + $vcm_entry}]
    hwire metal3 [ch X 3] $vcm [expr {$to + 0.15}]
    via via3 $vcm [ch X 3]
    foreach k {2 4} {
        hwire metal3 [ch X $k] $from [expr {$to + 0.15}]
    }
    rect metal2 $plate [expr {[ch X 2] - 0.15}] [expr {$to - 0.2}] [expr {[ch X 4] + 0.15}]
    rect metal4 $plate [expr {[ch X 2] - 0.15}] [expr {$to - 0.2}] [expr {[ch X 4] + 0.15}]
    foreach k {2 4} {
        foreach at [list [expr {$plate + 0.5}] [expr {$to - 0.7}]] {
            via via2 $at [ch X $k]
            via via3 $at [ch X $k]
        }
    }

    # Join the two pMOS rails
    set strap [expr {[dict get $generator right] + 0.1}]
    rect metal1 $strap [expr {$comparator_ptop - 0.08}] [expr {$strap + 0.5}] [expr {$refgen_ptop + 0.4}]
    rect metal1 $strap [expr {$comparator_ptop - 0.08}] [expr {$x - 2.5}] [expr {$comparator_ptop + 0.4}]

    # Join the ground rails
    rail 0 [dict get $generator right] $x 1

    # Label the ports in the schematic's order
    pin vrefin metal4 [dict get $generator vrefin] $port_level
    pin x2 metal4 [expr {$x + [dict get $ports inp]}] $port_level
    pin clk metal4 [expr {$x + [dict get $ports clk]}] $port_level
    pin ib metal4 [dict get $generator ib] $port_level
    pin q metal4 [expr {$x + [dict get $ports q]}] $port_level
    pin qb metal4 [expr {$x + [dict get $ports qb]}] $port_level
    pin vref metal4 [dict get $generator vref] [expr {[ch T 0] - 0.4}]
    pin vcm metal3 [expr {($from + $to) / 2.0}] [ch X 3]
    pin vdd metal1 [expr {$strap + 0.25}] [expr {$refgen_ptop + 0.16}]
    pin vss metal1 [expr {$strap + 0.25}] -0.16
    save $name
}

# Draw every cell afresh under build/layout
proc main {} {
    global edit
    file mkdir build/layout
    cd build/layout
    foreach old [glob -nocomplain *.mag] { file delete $old }

    puts "drawing refgen"
    set edit refgen
    load refgen
    set generator [refgen]
    save refgen

    foreach {cell kind} {comparator lowkick strongarm_plain plain} {
        puts "drawing $cell"
        set edit $cell
        load $cell
        set ports($kind) [comparator $kind]
        save $cell
    }

    puts "drawing refcore and refcore_plain"
    core refcore comparator $generator $ports(lowkick)
    core refcore_plain strongarm_plain $generator $ports(plain)
    writeall force
}

if {[catch main message]} {
    puts stderr "layout/refcore.tcl: $message"
    exit 1
}
quit -noprompt
