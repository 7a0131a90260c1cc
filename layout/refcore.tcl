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
        return $terminal($name,G$k)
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
    RW {-0.9 -1.45 -2.0 -2.55}
    RX {4.2 4.75 5.3 5.85 6.4 6.95 7.5}
    RY {13.6 14.15 14.7}
    T {16.35 16.9 17.45}
}
set port_level -4.4
set cap_base 18.0
set drop_level 16.8
set vcm_drop_level 15.0

# Capacitors split the tier above the rows here: the buffer's to the left, the follower's to the right
set cap_split 57.0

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
    nmos M2a 0 0 1.5 2 1 {bottom left}
    nmos M1 [expr {[edge M2a right] + 0.6}] 0 1 2 1 {bottom left}
    nmos M2b [expr {[edge M1 right] + 0.6}] 0 1.5 2 1 {bottom left}

    # Place the input pair (dummy, fbref, vrefin, vrefin, fbref, dummy, two fingers
    # each), its mirror above it in the same order, and the pass device
    nmos buffer_input [expr {[edge M2b right] + 0.6}] 0 2 2 10 {bottom left}
    pmos buffer_load [tx buffer_input d5] $refgen_ptop 0.75 1 10
    pmos M8 [expr {[edge buffer_load right] + 0.6}] $refgen_ptop 3 1 1 {top left}

    # Tie the sources
    foreach name {M2a M1 M2b} { tie $name S -0.2 }
    foreach k {0 1 3 5 7 9 10} { tie buffer_load d$k $top }
    tie M8 S $top

    # Route the tail, with the dummy gates on it
    set left [expr {[tx buffer_input g0] - 0.6}]
    set right [expr {[tx buffer_input g9] + 0.6}]
    track [ch RW 1] {{t M2a D} {t M2b D} {t buffer_input d0} {t buffer_input d1} {t buffer_input d3} {t buffer_input d5}
        {t buffer_input d7} {t buffer_input d9} {t buffer_input d10} {r $left} {r $right}}
    track [ch RX 0] {{t buffer_input g0} {r $left}}
    track [ch RX 0] {{t buffer_input g9} {r $right}}
    riser $left [ch RW 1] [ch RX 0]
    riser $right [ch RW 1] [ch RX 0]

    # Route ib: it leaves at the bottom edge and runs on to the follower
    set ib [tx M1 D]
    track [ch RW 0] {{t M1 D} {r $ib}}
    track [ch RX 3] {{r $ib} {t M2a G} {t M1 G} {t M2b G}}
    riser $ib $port_level [ch T 1]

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
    return [dict create ib $ib vrefin $vrefin vref $vref right [edge buffer_input right] load [edge buffer_load left]]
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
    M3 {w 3 l 2}
    M9 {w 8 l 2}
    M11 {w 3 l 1}
    M13 {w 1 l 1}
    M14 {w 0.3 l 2}
    C6 {w 12 l 12}
    R21 {w 0.5 l 105.6 b 7}
    C7 {w 55 l 55}
}

proc size {name key} {
    global follower
    return [dict get $follower($name) $key]
}

# vcm follower: tail M3, input pair M9 and M10, pMOS mirror M11 and M12, output
# M13 and M14, compensation C6, sink bias R21 to R24, and the vcm capacitors C7
# to C10. M10 and M12 take the sizes of M9 and M11.
proc refgen_follower {left} {
    global refgen_ptop port_level drop_level vcm_drop_level cap_base cap_split
    set top [expr {$refgen_ptop + 0.16}]

    # Place the tail, the pair (dummy, tapf, fbcm, fbcm, tapf, dummy, two fingers
    # each) and the output nMOS
    nmos M3 $left 0 [expr {[size M3 w] / 2.0}] [size M3 l] 2 {bottom left}
    nmos follower_input [expr {[edge M3 right] + 0.6}] 0 [expr {[size M9 w] / 4.0}] [size M9 l] 10 {bottom left}
    nmos M14 [expr {[edge follower_input right] + 0.6}] 0 [size M14 w] [size M14 l] 1 {bottom left}

    # Place the mirror above the pair in the same order, and the output pMOS above M14
    pmos follower_load [tx follower_input d5] $refgen_ptop [expr {[size M11 w] / 4.0}] [size M11 l] 10
    pmos M13 [tx M14 G] $refgen_ptop [size M13 w] [size M13 l]

    # Tie the sources
    foreach term {d0 d2} { tie M3 $term -0.2 }
    tie M14 S -0.2
    foreach k {0 1 3 5 7 9 10} { tie follower_load d$k $top }
    tie M13 S $top

    # Route the tail, with the dummy gates on it
    set tail_left [expr {[tx follower_input g0] - 0.6}]
    set tail_right [expr {[tx follower_input g9] + 0.6}]
    track [ch RW 1] {{t M3 d1} {t follower_input d0} {t follower_input d1} {t follower_input d3} {t follower_input d5}
        {t follower_input d7} {t follower_input d9} {t follower_input d10} {r $tail_left} {r $tail_right}}
    track [ch RX 0] {{t follower_input g0} {r $tail_left}}
    track [ch RX 0] {{t follower_input g9} {r $tail_right}}
    riser $tail_left [ch RW 1] [ch RX 0]
    riser $tail_right [ch RW 1] [ch RX 0]

    # Route the pair's drains: ga to the mirror output and M13, dc2 to the mirror diode
    set ga [tx follower_input d2]
    track [ch RW 2] {{t follower_input d2} {t follower_input d8} {r $ga}}
    track [ch RY 0] {{r $ga} {t follower_load d2} {t follower_load d8}}
    riser $ga [ch RW 2] [ch RY 0]
    set dc2 [tx follower_input d4]
    track [ch RW 3] {{t follower_input d4} {t follower_input d6} {r $dc2}}
    track [ch RX 4] {{r $dc2} {t follower_load g1} {t follower_load g2} {t follower_load g3} {t follower_load g4}
        {t follower_load g5} {t follower_load g6} {t follower_load g7} {t follower_load g8}}
    track [ch RY 1] {{r $dc2} {t follower_load d4} {t follower_load d6}}
    riser $dc2 [ch RW 3] [ch RY 1]

    # Tie the load's dummies to the supply
    foreach j {0 9} {
        set x [tx follower_load g$j]
        track [ch RX 6] {{t follower_load g$j} {r $x}}
        riser $x [ch RX 6] $top
        stack $x $top 4
    }

    # Route the inputs: tapf rises to the filter track, vcm is fed back from the output
    set tapf [expr {[tx follower_input g0] + 0.7}]
    track [ch RX 1] {{t follower_input g1} {t follower_input g2} {t follower_input g7} {t follower_input g8} {r $tapf}}
    riser $tapf [ch RX 1] [ch T 2]
    set vcm [tx M14 D]
    track [ch RW 0] {{t M14 D} {r $vcm}}
    track [ch RX 2] {{t follower_input g3} {t follower_input g4} {t follower_input g5} {t follower_input g6} {r $vcm}}
    track [ch RY 2] {{t M13 D} {r $vcm}}
    riser $vcm [ch RW 0] $vcm_drop_level

    # Place the compensation capacitor between ga and gq
    device C6 cap_cmim [expr {$cap_split + 1.0}] $cap_base {bottom left} w [size C6 w] l [size C6 l] \
        wmax [size C6 w] lmax [size C6 l]
    set ga_drop [expr {[edge C6 left] + 1.5}]
    top_plate $ga_drop $drop_level $cap_base
    riser $ga_drop [ch RX 5] $drop_level
    track [ch RX 5] {{r $ga} {r $ga_drop} {t M13 G}}
    set gq_drop [expr {[edge C6 right] - 5.2}]
    rect metal5 [expr {$gq_drop - 0.5}] [expr {$drop_level - 0.5}] [expr {$gq_drop + 0.5}] $cap_base
    via via4 $gq_drop $drop_level
    riser $gq_drop [ch T 0] $drop_level
    set gq [tx M14 G]
    track [ch RX 3] {{t M14 G} {r $gq}}
    riser $gq [ch RX 3] [ch T 0]

    # Place the vcm capacitors C7 to C10, reached from the output riser on the top metal
    lassign [capacitor_array vcm_cap [expr {[edge C6 right] + 2.0}] $cap_base {bottom left} [size C7 w] [size C7 l] 2 2] x1 y1 x2 y2
    topstack $vcm $vcm_drop_level
    rect metal6 [expr {$vcm - 0.85}] [expr {$vcm_drop_level - 0.85}] [expr {$x1 + 2.6}] [expr {$vcm_drop_level + 0.85}]
    rect metal6 [expr {$x1 + 0.9}] [expr {$vcm_drop_level - 0.85}] [expr {$x1 + 2.6}] [expr {$y1 + 1.5}]

    # Draw the sink bias R21 to R24 from ib to gq: each resistor of b bends is b + 1
    # stripes joined by metal, all of one array with a grounded dummy at each end
    set bends [size R21 b]
    set stripes [expr {4 * ($bends + 1) + 2}]
    device sink rhigh [expr {$x2 + 2.0}] $cap_base {bottom left} w [size R21 w] l [size R21 l] nx $stripes bar 0
    set last [expr {$stripes - 2}]
    for {set k 1} {$k < $last} {incr k} {
        jumper sink $k [expr {$k + 1}] [expr {$k % 2 ? "top" : "bottom"}]
    }
    foreach k [list 0 [expr {$stripes - 1}]] {
        to_ring sink $k top
        to_ring sink $k bottom
    }
    ring_ground sink [expr {([edge sink left] + [edge sink right]) / 2.0}]

    # Ground the vcm capacitors' bottom plate at the sink array's ring
    set x [expr {$x2 + 1.0}]
    set y [expr {$y1 + 2.0}]
    rect metal5 [expr {$x2 - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    stack $x $y 5
    rect metal1 $x [expr {$y - 0.15}] [expr {[edge sink left] + 0.08}] [expr {$y + 0.15}]

    # Run ib and gq under the capacitors
    lassign [head sink 1 bottom] x y
    vwire metal2 $x $y [ch T 1]
    via via2 $x [ch T 1]
    set ib_end $x
    lassign [head sink $last bottom] x y
    vwire metal2 $x $y [ch T 0]
    via via2 $x [ch T 0]
    track [ch T 0] {{r $gq_drop} {r $gq} {x $x}}
    return [dict create tapf $tapf ib_end $ib_end vcm $vcm gq $gq right [edge M14 right] \
        sink_right [edge sink right]]
}

# Whole reference generator, with fbref and fbcm tied to vref and vcm
proc refgen {} {
    global pmos_row refgen_ptop
    set pmos_row {}
    set buffer [refgen_buffer]
    set follower [refgen_follower [expr {[dict get $buffer right] + 2.0}]]
    set passives [refgen_buffer_passives $buffer]

    # Run the tracks shared by both sections
    set ib [dict get $buffer ib]
    track [ch RX 3] {{r $ib} {t M3 g0} {t M3 g1}}
    track [ch T 1] {{r $ib} {x [dict get $follower ib_end]}}
    lassign [dict get $passives tapf] filter divider
    track [ch T 2] {{x $filter} {x $divider} {r [dict get $follower tapf]}}

    # Draw the rails and the n-well
    rail 0 [dict get $passives left] [dict get $follower sink_right] 1
    rail $refgen_ptop [expr {[dict get $buffer load] - 0.6}] [expr {[edge M13 right] + 0.6}] 0
    well $pmos_row
    return [dict create ib $ib vrefin [dict get $buffer vrefin] vref [dict get $buffer vref] \
        vcm [dict get $follower vcm] gq [dict get $follower gq] right [dict get $follower right]]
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
    set plate [expr {[dict get $generator gq] + 0.45}]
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
