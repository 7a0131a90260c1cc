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
    via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
    via4 {metal4 metal5} via5 {metal5 metal6}
}

proc via {type x y {pad 0.3}} {
    global via_metals
    set half [expr {$pad / 2.0}]
    foreach metal $via_metals($type) {
        rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    if {$type eq "via5"} {
        rect $type [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    } else {
        rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Stack vias from metal1 up to a given metal, padded to the least metal area
proc stack {x y top} {
    foreach type {via1 via2 via3 via4} level {2 3 4 5} {
        if {$level > $top} break
        via $type $x $y
        rect metal$level [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

# Kit devices, placed by the centre of the fixed box and its bottom or top edge
proc device {name generator xcentre y edge args} {
    global terminal edit
    box values [um $xcentre] [um $y] [um $xcentre] [um $y]
    magic::gencell sg13g2::$generator $name {*}$args

    # Query the selection, because a name is looked up in the first cell loaded
    select cell $name
    lassign [instance list abutment] x1 y1 x2 y2
    move w [um [expr {($x2 - $x1) / 2.0}]]
    if {$edge eq "top"} {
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
    hwire metal3 $y $left $right
}

proc riser {x y1 y2} {
    vwire metal4 $x $y1 $y2
}

# Supply rails on metal1 over the guard rings, and ties from terminals
proc rail {y x1 x2 below} {
    if {$below} {
        rect metal1 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.08}]
    } else {
        rect metal1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.4}]
    }
}

# One n-well over a row of pMOS devices, so that no notch is left between them
proc well {names} {
    global terminal
    set x1 {}; set y1 {}; set x2 {}; set y2 {}
    foreach name $names {
        lassign $terminal($name,extent) a b c d
        lappend x1 $a; lappend y1 $b; lappend x2 $c; lappend y2 $d
    }
    rect nwell [tcl::mathfunc::min {*}$x1] [tcl::mathfunc::min {*}$y1] [tcl::mathfunc::max {*}$x2] [tcl::mathfunc::max {*}$y2]
}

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
# so that each gate leaves on metal2 towards the channel between the rows
set mos_common {guard 1 conn_gates 0 gate_to_polycont 0.4 diff_gate_space 0.3}

proc nmos {name x y w l {nf 1}} {
    global mos_common
    device $name sg13_lv_nmos $x $y bottom w $w l $l nf $nf topc 1 botc 0 {*}$mos_common
}

proc pmos {name x y w l {nf 1}} {
    global mos_common pmos_row
    lappend pmos_row $name
    device $name sg13_lv_pmos $x $y top w $w l $l nf $nf topc 0 botc 1 {*}$mos_common
}

# Comparator rows and channel tracks: W below the nMOS row, X between the rows,
# Y above the pMOS row
set comparator_ptop 8.8
array set channel {
    W {-0.9 -1.45 -2.0 -2.55}
    X {3.0 3.55 4.1 4.65 5.2 5.75 6.3}
    Y {9.7 10.25}
}
set slot 2.2
set vcm_entry -2.0
set comparator_top 11.0

proc ch {name k} {
    global channel
    return [lindex $channel($name) $k]
}

# Input pair: dummy, two fingers of inp, four of inm, two of inp, dummy, all on
# one diffusion, so that both devices share one centroid
proc comparator_pair {} {
    nmos pair 4.91 0 0.5 0.5 10

    # Sources and dummies
    track [ch W 0] {{t pair d0} {t pair d1} {t pair d3} {t pair d5} {t pair d7} {t pair d9} {t pair d10} {r -0.6} {r 10.1}}
    riser -0.6 [ch W 0] [ch X 0]
    riser 10.1 [ch W 0] [ch X 0]
    track [ch X 0] {{t pair g0} {r -0.6}}
    track [ch X 0] {{t pair g9} {r 10.1}}

    # Drains
    track [ch W 1] {{t pair d2} {t pair d8}}
    track [ch W 2] {{t pair d4} {t pair d6}}

    # Gates: inp leaves upwards, vcm runs out to the left between grounded tracks
    track [ch X 1] {{t pair g1} {t pair g2} {t pair g7} {t pair g8} {r 4.91}}
    riser 4.91 [ch X 1] $::comparator_top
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

    # Sources
    foreach name {bxa_n bya_n bxs_n bys_n nq_fb nqb_fb} { tie $name S -0.2 }
    foreach name {bxa_p bya_p bxs_p bys_p pq_in pqb_in} { tie $name S [expr {$comparator_ptop + 0.16}] }
    foreach name {pq_fb pqb_fb} { tie $name D [expr {$comparator_ptop + 0.16}] }

    # Inverter outputs rise on metal4 at the left edge of their slot
    foreach {n p next_n next_p track} {
        bxa_n bxa_p bxs_n bxs_p 2
        bya_n bya_p bys_n bys_p 3
        bxs_n bxs_p nq_in pq_in 4
        bys_n bys_p nqb_in pqb_in 5
    } {
        set rise [expr {$column($n) - 1.1}]
        track [ch W 0] {{t $n D} {r $rise}}
        track [ch Y 0] {{t $p D} {r $rise}}
        track [ch X $track] {{r $rise} {t $next_n G} {t $next_p G}}
        riser $rise [ch W 0] [ch Y 0]
    }

    # Latch: q and qb rise to the top edge
    set rise_q [expr {$column(nq_in) - 1.1}]
    track [ch W 0] {{t nq_in D} {r $rise_q}}
    track [ch Y 0] {{t pq_in D} {t pq_fb S} {r $rise_q}}
    track [ch X 0] {{r $rise_q} {t nqb_fb G} {t pqb_fb G}}
    riser $rise_q [ch W 0] $::comparator_top
    set rise_qb [expr {$column(nqb_in) - 1.1}]
    track [ch W 0] {{t nqb_in D} {r $rise_qb}}
    track [ch Y 0] {{t pqb_in D} {t pqb_fb S} {r $rise_qb}}
    track [ch X 1] {{r $rise_qb} {t nq_fb G} {t pq_fb G}}
    riser $rise_qb [ch W 0] $::comparator_top
    track [ch W 1] {{t nq_in S} {t nq_fb D}}
    track [ch W 1] {{t nqb_fb D} {t nqb_in S}}
    return [list $column(bxa_n) $column(bya_n) $rise_q $rise_qb [expr {$column(nqb_in) + 1.1}]]
}

# Low-kickback core: clocked switches between the pair and the latch
proc comparator_core_lowkick {} {
    global comparator_ptop
    set top [expr {$comparator_ptop + 0.16}]
    foreach {n p wp k} {M3 M9 0.3 0 M5 M7 0.5 1 M6 M8 0.5 2 M4 M10 0.3 3} {
        nmos $n [slot $k] 0 1 0.13
        pmos $p [slot $k] $comparator_ptop $wp 0.13
    }
    foreach name {M9 M8} { tie $name S $top }
    foreach name {M7 M10} { tie $name D $top }

    # Pair sources to ground
    via via2 -0.3 [ch W 0]
    vwire metal2 -0.3 [ch W 0] -0.2
    via via1 -0.3 -0.2

    # Pair drains through the switches
    track [ch W 1] {{t pair d8} {t M3 D}}
    track [ch W 2] {{t pair d6} {t M4 S}}
    track [ch W 3] {{t M3 S} {t M5 D}}
    track [ch W 3] {{t M6 S} {t M4 D}}

    # Latch nodes
    set xo [lindex [at M5 S] 0]
    set yo [lindex [at M6 D] 0]
    track [ch W 0] {{t M5 S} {r $xo}}
    track [ch Y 0] {{t M9 D} {t M7 S} {r $xo}}
    track [ch X 0] {{r $xo} {t M6 G} {t M8 G} {t bxa_n G} {t bxa_p G}}
    riser $xo [ch W 0] [ch Y 0]
    track [ch W 0] {{t M6 D} {r $yo}}
    track [ch Y 0] {{t M8 D} {t M10 S} {r $yo}}
    track [ch X 1] {{t M5 G} {t M7 G} {r $yo} {t bya_n G} {t bya_p G}}
    riser $yo [ch W 0] [ch Y 0]

    # Clock
    track [ch X 6] {{r 11.0} {t M3 G} {t M9 G} {t M4 G} {t M10 G}}
    riser 11.0 [ch X 6] $::comparator_top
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
    foreach name {M10 M9 M4} { tie $name S $top }
    foreach name {M8 M11 M5} { tie $name D $top }

    # Tail, and the pair drains to the latch and their precharge
    track [ch W 0] {{t pair d10} {t M3 D}}
    set p_rise [expr {[slot 4] - 1.1}]
    set r_rise [expr {[slot 5] - 1.1}]
    track [ch W 1] {{t pair d8} {t M6 D} {r $p_rise}}
    track [ch Y 0] {{r $p_rise} {t M4 D}}
    riser $p_rise [ch W 1] [ch Y 0]
    track [ch W 2] {{t pair d6} {t M7 S} {r $r_rise}}
    track [ch Y 0] {{r $r_rise} {t M5 S}}
    riser $r_rise [ch W 2] [ch Y 0]

    # Latch nodes
    set xo [lindex [at M6 S] 0]
    set yo [lindex [at M7 D] 0]
    track [ch W 0] {{t M6 S} {r $xo}}
    track [ch Y 0] {{t M10 D} {t M8 S} {r $xo}}
    track [ch X 0] {{r $xo} {t M7 G} {t M9 G} {t bxa_n G} {t bxa_p G}}
    riser $xo [ch W 0] [ch Y 0]
    track [ch W 0] {{t M7 D} {r $yo}}
    track [ch Y 0] {{t M9 D} {t M11 S} {r $yo}}
    track [ch X 1] {{t M6 G} {t M8 G} {r $yo} {t bya_n G} {t bya_p G}}
    riser $yo [ch W 0] [ch Y 0]

    # Clock
    track [ch X 6] {{r 11.0} {t M3 G} {t M10 G} {t M11 G} {t M4 G} {t M5 G}}
    riser 11.0 [ch X 6] $::comparator_top
}

# Either comparator: the same pair, output buffers and SR latch around its own core.
proc comparator {kind} {
    global comparator_ptop pmos_row
    set pmos_row {}
    comparator_pair
    set first [dict get {lowkick 4 plain 6} $kind]
    lassign [comparator_output $first] - - rise_q rise_qb right
    comparator_core_$kind
    rail 0 -0.45 $right 1
    rail $comparator_ptop 10.9 $right 0
    well $pmos_row
    return [dict create inp 4.91 clk 11.0 q $rise_q qb $rise_qb right $right]
}
