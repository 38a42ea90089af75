snap internal

# GEOMETRY HELPERS
proc q {v} {expr {round($v * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um \
        [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}

# A via of the kit's minimum size at (x, y); the wires it joins give the extra enclosure.
proc via {kind x y} {
    set h [dict get {1 0.13 2 0.14 3 0.16 4 0.59} $kind]
    box values [q [expr {$x - $h}]]um [q [expr {$y - $h}]]um [q [expr {$x + $h}]]um [q [expr {$y + $h}]]um
    if {$kind == 1} {paint via1} else {sky130::via${kind}_draw}
}

proc place {cell x y} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell child 0 0
}

# DEVICE CELLS
# Each size is drawn once by its generator, and its contacts are read back from the saved cell.
proc shapes {name} {
    set file [open $name.mag]
    set unit 0.01
    set layer ""
    set found [dict create]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set unit [expr {0.01 * $a / $b}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lindex $line 0] eq "rect" && $layer ne "checkpaint"} {
            dict lappend found $layer [lmap v [lrange $line 1 4] {expr {$v * $unit}}]
            dict lappend found all [lmap v [lrange $line 1 4] {expr {$v * $unit}}]
        }
    }
    close $file
    return $found
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

proc device {kind w l nf} {
    set name [string map {. p} "${kind}_${w}_${l}_$nf"]
    if {[info exists ::cells($name)]} {return $name}
    set generator [dict get {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 r res_high_po_0p35 c cap_mim_m3_1} $kind]
    set options [dict create w $w l $l]
    if {$kind in {n nl p}} {set options [dict merge $options [list nf $nf botc 0 viagl 100 full_metal 0]]}
    if {$kind eq "r"} {set options [dict merge $options [list nx $nf snake [expr {$nf > 1}] viagl 100 full_metal 0]]}
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${generator}_draw [dict merge [sky130::sky130_fd_pr__${generator}_defaults] $options]
    save $name

    # the snake's end contacts come without first metal
    if {$kind eq "r" && $nf > 1} {
        foreach r [dict get [shapes $name] xpolycontact] {
            lassign $r x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2}]
            box values [q [expr {$x - 0.085}]]um [q [expr {$y1 + 0.1}]]um [q [expr {$x + 0.085}]]um [q [expr {$y2 - 0.1}]]um
            sky130::mcon_draw vert
        }
        save $name
    }
    set ::cells($name) [shapes $name]
    load integrator1
    return $name
}

# Terminals of a placed device at (x, y), each {net x y direction}: up to the channel above the row, down to the one below.
proc terminals {kind cell nf x y nets} {
    set s $::cells($cell)
    if {$kind eq "c"} {
        # both plates leave on fourth metal below the bottom plate
        set base [expr {$y + [lindex [bounds [dict get $s metal3]] 1] - 1.6}]
        set found {}
        foreach layer {mimcapcontact via3} net $nets {
            lassign [lindex [dict get $s $layer] 0] x1 y1 x2 y2
            set at [expr {$x + ($x1 + $x2) / 2}]
            rect m4 [expr {$at - 0.24}] [expr {$y + $y1 + 0.2}] [expr {$at + 0.24}] [expr {$base - 0.2}]
            stack $at $base 3
            lappend found [list $net $at $base down]
        }
        return $found
    }
    set columns {}
    set gates {}
    set ringx 1e9
    foreach r [dict get $s viali] {
        lassign $r x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2}]
        if {$y2 - $y1 - ($x2 - $x1) > 0.01} {
            if {$cx < $ringx - 0.01} {set ringx $cx; set ringy $y1}
            if {abs($cx - $ringx) < 0.01} {set ringy [expr {min($ringy, $y1)}]}
            lappend columns [list $cx $y1 $y2]
        } else {
            lappend gates [list $cx $y1 $y2]
        }
    }
    set found [list [list [lindex $nets 0] [expr {$x + $ringx}] [expr {$y + $ringy}] down]]
    set columns [lsort -real -index 0 [lmap c $columns {if {abs([lindex $c 0] - $ringx) < 0.01} continue; set c}]]
    if {$kind eq "r" && $nf > 1} {
        foreach c $columns net [lrange $nets 1 2] {
            lappend found [list $net [expr {$x + [lindex $c 0]}] [expr {$y + [lindex $c 1]}] down]
        }
    } elseif {$kind eq "r"} {
        lassign [lsort -real -index 1 $columns] low high
        lappend found [list [lindex $nets 1] [expr {$x + [lindex $high 0]}] [expr {$y + [lindex $high 2]}] up]
        lappend found [list [lindex $nets 2] [expr {$x + [lindex $low 0]}] [expr {$y + [lindex $low 1]}] down]
    } else {
        foreach c $columns net [lrange $nets 2 end] {
            lappend found [list $net [expr {$x + [lindex $c 0]}] [expr {$y + [lindex $c 1]}] down]
        }
        set gates [lsort -real -index 0 $gates]
        lassign [lindex $gates 0] gx1 gy1 gy2
        lassign [lindex $gates end] gx2
        rect m1 [expr {$x + $gx1 - 0.1}] [expr {$y + $gy1 - 0.03}] [expr {$x + $gx2 + 0.1}] [expr {$y + $gy2 + 0.03}]
        set middle [lindex $gates [expr {[llength $gates] / 2}] 0]
        lappend found [list [lindex $nets 1] [expr {$x + $middle}] [expr {$y + $gy2}] up]
    }
    return $found
}

# From the metal above down to first metal at one point
proc stack {x y from} {
    if {$from >= 3} {
        via 3 $x $y
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    if {$from >= 2} {via 2 $x $y}
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    via 1 $x $y
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# ROWS AND CHANNELS
# Devices sit in rows. Source, drain, bulk and capacitor terminals drop in first metal to a channel of
# second-metal tracks below the row, gates rise to one above it. Nets that leave a channel run on
# third-metal spines between the array and the rows.
set pitch 0.7
set channels {}

# Tracks and spines keep the order below, left to right, so that quiet nets stand between the summing
# nodes, the common-mode feedback and the switched nets.
set order {
    hp vss sp vcm sm vdd tp ib tm nbias hm ncasc v1p pcasc v1m vrefp bp vrefn bm
    nres cmfb pres cmfbg rtopp rbotp rtopm rbotm fold1 gatep tail gatem fold2
    vinp vinm v2p v2m rst rstb p1 p1b p1e p1eb p2 p2b p2e p2eb y1p y1m ypb ymb dp dpb dm dmb dz dzb
}

proc byspine {a b} {
    set i [lsearch $::order $a]
    set j [lsearch $::order $b]
    if {$i < 0} {set i 1000}
    if {$j < 0} {set j 1000}
    expr {$i - $j}
}

proc channel {found direction edge} {
    set nets {}
    foreach t $found {
        if {[lindex $t 3] eq $direction && [lindex $t 0] ni $nets} {lappend nets [lindex $t 0]}
    }
    set nets [lsort -command byspine $nets]
    set tracks [dict create]
    set sign [expr {$direction eq "down" ? -1 : 1}]
    set i 0
    foreach net $nets {
        dict set tracks $net [expr {$edge + $sign * (0.6 + $i * $::pitch)}]
        incr i
    }
    foreach t $found {
        lassign $t net x y dir
        if {$dir ne $direction} continue
        set ty [dict get $tracks $net]
        set end [expr {$direction eq "down" ? $ty - 0.18 : $ty + 0.18}]
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $end
        via 1 $x $ty
        dict lappend ::points $net [list $x $ty]
    }
    dict for {net ty} $tracks {lappend ::channels [list $net $ty]}
    return [expr {$edge + $sign * (0.6 + [llength $nets] * $::pitch)}]
}

# A row: {kind w l fingers nets} a device; nets are {bulk gate column...}, {bulk top bottom} or {top bottom}.
proc row {y devices} {
    set x $::rowx
    set placed {}
    set below {}
    foreach d $devices {
        lassign $d kind w l nf nets
        set cell [device $kind $w $l $nf]
        lassign [bounds [dict get $::cells($cell) all]] x1 y1 x2 y2
        if {$kind eq "c"} {set y1 [expr {$y1 - 2.2}]}
        lappend placed [list $kind $cell $nf [expr {$x - $x1}] $y1 $y2 $nets]
        set x [expr {$x - $x1 + $x2 + ($kind eq "c" ? 1.5 : 0.6)}]
        switch $kind {
            c {set down $nets}
            r {set down [expr {$nf > 1 ? $nets : [lreplace $nets 1 1]}]}
            default {set down [lreplace $nets 1 1]}
        }
        foreach net $down {if {$net ni $below} {lappend below $net}}
    }
    set ::rowend [expr {max($::rowend, $x)}]

    set low [expr {$y + 1.2 + [llength $below] * $::pitch}]
    set top $low
    set found {}
    foreach d $placed {
        lassign $d kind cell nf cx y1 y2 nets
        place $cell $cx [expr {$low - $y1}]
        lappend found {*}[terminals $kind $cell $nf $cx [expr {$low - $y1}] $nets]
        set top [expr {max($top, $low - $y1 + $y2)}]
        if {$kind eq "p"} {
            lassign [bounds [dict get $::cells($cell) nwell]] w1 v1 w2 v2
            lappend wells [list [expr {$cx + $w1}] [expr {$low - $y1 + $v1}] [expr {$cx + $w2}] [expr {$low - $y1 + $v2}]]
        }
    }
    # one well for the row, since wells of neighbours closer than 1.27 um must merge
    if {[info exists wells]} {rect nwell {*}[bounds $wells]}
    channel $found down [expr {$low - 0.3}]
    return [channel $found up [expr {$top + 0.3}]]
}

# CAPACITOR ARRAY
# Columns of 2 x 2 um units in a ring of dummies. Each capacitor owns whole columns, at offsets from
# the middle column that sum to zero, so every centroid falls on the middle of the array. Ci1 takes
# +-2 +-4 +-7 (A) and +-1 +-5 +-8 (B), Cs1 takes -6 -3 9 (C) and -9 3 6 (D). The middle column holds
# Ch of both sides next to the ring, among dummies.
set plan {- D B A C B A C A B h B A D A B D A B C -}
set groups {A {sp v1p} B {sm v1m} C {tp bp} D {tm bm}}
set rows 28
set south {tm vss tp vss sm vss sp vss hp}
set north {tm vss v1p vss v1m vss bp bm hm}

proc bus {net y x1 x2} {
    rect m4 $x1 [expr {$y - 0.8}] $x2 [expr {$y + 0.8}]
    dict lappend ::buses $net $y
}

proc jumper {x y1 y2} {
    via 4 $x $y1
    rect m5 [expr {$x - 0.8}] [expr {min($y1, $y2) - 0.8}] [expr {$x + 0.8}] [expr {max($y1, $y2) + 0.8}]
    via 4 $x $y2
}

proc caparray {x0 y0} {
    global plan groups rows south north
    set unit [device c 2 2 1]
    set s $::cells($unit)
    lassign [lindex [dict get $s mimcapcontact] 0] x1 y1 x2 y2
    set xt [expr {($x1 + $x2) / 2}]
    lassign [lindex [dict get $s via3] 0] x1 y1 x2 y2
    set xb [expr {($x1 + $x2) / 2}]
    lassign [bounds [dict get $s all]] x1 y1 x2 y2
    set dx [expr {$x2 - $x1 + 1.2}]
    set dy [expr {$y2 - $y1 + 1.2}]
    set ::spinex [expr {$x0 + [llength $plan] * $dx + 1.0}]
    set ::spineend [expr {$::spinex + $::spinewidth}]

    # buses below and above
    set y [expr {$y0 + 0.8}]
    foreach net $south {bus $net $y $x0 $::spineend; set at(s$net) $y; set y [expr {$y + 2.0}]}
    set first [expr {$y + 0.6 - $y1}]
    set last [expr {$first + ($rows - 1) * $dy}]
    set y [expr {$last + $y2 + 1.8}]
    foreach net $north {bus $net $y $x0 $::spineend; set at(n$net) $y; set y [expr {$y + 2.0}]}

    set c 0
    foreach kind $plan {
        set x [expr {$x0 + $c * $dx - $x1}]
        for {set r 0} {$r < $rows} {incr r} {
            set y [expr {$first + $r * $dy}]
            place $unit $x $y
            if {$kind eq "-" || $r == 0 || $r == $rows - 1 || ($kind eq "h" && $r > 1 && $r < $rows - 2)} {
                # dummy, plates tied
                rect m4 [expr {$x + $xt}] [expr {$y - 0.3}] [expr {$x + $xb}] [expr {$y + 0.3}]
            }
        }
        set low [expr {$first + $dy}]
        set high [expr {$last - $dy}]
        if {$kind eq "h"} {
            # Ch of both sides; the plate that does not take a jumper runs through a ring dummy to the nearest bus
            jumper [expr {$x + $xt}] [expr {$low - 1.5}] $at(stp)
            rect m4 [expr {$x + $xt - 0.805}] [expr {$low - 1.5}] [expr {$x + $xt + 0.805}] $low
            rect m4 [expr {$x + $xb - 0.24}] $low [expr {$x + $xb + 0.24}] $at(shp)
            rect m4 [expr {$x + $xt - 0.3}] $high [expr {$x + $xt + 0.3}] $at(ntm)
            rect m4 [expr {$x + $xb - 0.24}] $high [expr {$x + $xb + 0.24}] [expr {$high + 1.5}]
            jumper [expr {$x + $xb}] [expr {$high + 1.5}] $at(nhm)
        } elseif {$kind ne "-"} {
            lassign [dict get $groups $kind] top bottom
            rect m4 [expr {$x + $xt - 0.3}] $low [expr {$x + $xt + 0.3}] $high
            rect m4 [expr {$x + $xt - 0.805}] [expr {$low - 1.5}] [expr {$x + $xt + 0.805}] $low
            rect m4 [expr {$x + $xb - 0.24}] $low [expr {$x + $xb + 0.24}] [expr {$high + 1.5}]
            jumper [expr {$x + $xt}] [expr {$low - 1.5}] $at(s$top)
            jumper [expr {$x + $xb}] [expr {$high + 1.5}] $at(n$bottom)
        }
        incr c
    }

    # Dummies join in third metal along the ring and down the middle column, and go to ground
    # through the ring's lower corners and a fifth-metal strap across the left half.
    set middle [lsearch $plan h]
    set right [expr {[llength $plan] - 1}]
    for {set c 0} {$c < [llength $plan]} {incr c} {
        set x [expr {$x0 + $c * $dx - $x1}]
        for {set r 0} {$r < $rows - 1} {incr r} {
            set y [expr {$first + $r * $dy}]
            if {$c == 0 || $c == $right || ($c == $middle && $r > 1 && $r < $rows - 3)} {
                rect m3 [expr {$x - 1.0}] [expr {$y + $y2}] [expr {$x + 1.0}] [expr {$y + $dy + $y1}]
            }
        }
        if {$c < $right && $c != $middle - 1 && $c != $middle} {
            foreach y [list $first $last] {
                rect m3 [expr {$x + $x2}] [expr {$y - 0.5}] [expr {$x + $dx + $x1}] [expr {$y + 0.5}]
            }
        }
    }
    foreach c [list 0 $right] {
        set x [expr {$x0 + $c * $dx - $x1 + $xt}]
        rect m4 [expr {$x - 0.805}] [expr {$first - 1.5}] [expr {$x + 0.805}] $first
        jumper $x [expr {$first - 1.5}] $at(svss)
    }
    set y [expr {$first + ($rows / 2) * $dy}]
    foreach c [list 0 $middle] {
        set x [expr {$x0 + $c * $dx - $x1 + $xt}]
        rect m4 [expr {$x - 0.805}] $y [expr {$x + 0.805}] [expr {$y + 1.8}]
        via 4 $x [expr {$y + 1.8}]
    }
    rect m5 [expr {$x0 - $x1 + $xt - 0.8}] [expr {$y + 1.0}] [expr {$x + 0.8}] [expr {$y + 2.6}]
}

# SPINES
# Every net that leaves its channel, every bus and every port gets a spine, labelled at the top for a port.
proc finish {ports} {
    set nets {}
    foreach entry $::channels {lappend count([lindex $entry 0]) 1}
    foreach net [lsort [array names count]] {
        if {[llength $count($net)] > 1 || [dict exists $::buses $net] || $net in $ports} {lappend nets $net}
    }
    foreach net [concat [dict keys $::buses] $ports] {if {$net ni $nets} {lappend nets $net}}
    set nets [lsort -command byspine $nets]
    set k 0
    foreach net $nets {set spine($net) [expr {$::spinex + 0.6 + $k * 0.9}]; incr k}
    if {0.6 + $k * 0.9 > $::spinewidth} {error "[llength $nets] spines need [expr {0.6 + $k * 0.9}] um"}

    foreach entry $::channels {
        lassign $entry net y
        set xs {}
        foreach p [dict get $::points $net] {
            if {abs([lindex $p 1] - $y) < 0.001} {lappend xs [lindex $p 0]}
        }
        if {[info exists spine($net)]} {
            lappend xs $spine($net)
            via 2 $spine($net) $y
            lappend ys($net) $y
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }
    dict for {net list} $::buses {
        foreach y $list {via 3 $spine($net) $y; lappend ys($net) $y}
    }
    foreach net $nets {
        set x $spine($net)
        lappend ys($net) $::top [expr {$::top - 2.0}]
        set y1 [tcl::mathfunc::min {*}$ys($net)]
        rect m3 [expr {$x - 0.21}] [expr {$y1 - 0.3}] [expr {$x + 0.21}] $::top
        if {$net in $ports} {
            box values [q [expr {$x - 0.21}]]um [q [expr {$::top - 1.0}]]um [q [expr {$x + 0.21}]]um [q $::top]um
            label $net c metal3
        }
    }
}

# DRAWING
set ports {vinp vinm v1p v1m v2p v2m y1p y1m vrefp vrefn vcm p1 p1b p2 p2b p1e p1eb p2e p2eb ib rst vdd vss}
set spinewidth 51.5
set buses [dict create]
set points [dict create]
set rowend 0
load integrator1
caparray 0 0
set rowx [expr {$spineend + 1.0}]
set y 0

# OTA1 INPUT QUAD, SINKS AND BIAS
# xin1 and xin2 are drawn as two halves each, crossed over the two rows, each half two fingers about its drain.
set y [row $y {
    {n 15 5 2 {vss gatep tail fold1 tail}}
    {n 15 5 2 {vss gatem tail fold2 tail}}
    {n 8 8 1 {vss nbias tail vss}}
    {n 2 8 1 {vss nbias nbias vss}}
    {n 1 8 1 {vss nbias pcasc vss}}
    {r 0.35 2.1 1 {vss gatep sm}}
    {r 0.35 2.1 1 {vss gatem sp}}
}]
set y [row $y {
    {n 15 5 2 {vss gatem tail fold2 tail}}
    {n 15 5 2 {vss gatep tail fold1 tail}}
    {n 2 1 1 {vss ncasc ncasc nres}}
    {n 12 1 1 {vss ncasc v1m sink1}}
    {n 12 1 1 {vss ncasc v1p sink2}}
    {n 9 16 1 {vss cmfbg sink1 vss}}
    {n 9 16 1 {vss cmfbg sink2 vss}}
}]

# OTA1 SOURCES AND CASCODES
# The sources take four fingers in a row of their own and the PMOS cascodes two. No finger is narrower than 7 um,
# so the extracted fingers fall in the model bin of the schematic's single device.
set y [row $y {
    {p 8 4 1 {vdd ib ib vdd}}
    {p 8 4 1 {vdd ib nbias vdd}}
    {p 4 4 1 {vdd ib ncasc vdd}}
    {p 4 1 1 {vdd pcasc pcasc pres}}
    {p 12 1 2 {vdd pcasc fold1 v1m fold1}}
    {p 12 1 2 {vdd pcasc fold2 v1p fold2}}
}]
set y [row $y {
    {p 23 8 4 {vdd ib vdd fold1 vdd fold1 vdd}}
    {p 23 8 4 {vdd ib vdd fold2 vdd fold2 vdd}}
}]

# OTA1 BIAS RESISTORS AND COMMON-MODE CAPACITORS
set y [row $y {
    {r 0.35 12.5 32 {vss nres vss}}
    {r 0.35 12.5 32 {vss vdd pres}}
    {r 0.35 2.1 1 {vss cmfb cmfbg}}
}]
set y [row $y {
    {c 5 5 1 {v1p cmfb}}
    {c 5 5 1 {v1m cmfb}}
    {c 5 5 1 {rtopp rbotp}}
    {c 5 5 1 {rtopm rbotm}}
}]

# SWITCHES, N SIDE
set y [row $y {
    {nl 1 0.35 1 {vss p1 rtopp vcm}}
    {n 1 0.15 1 {vss p1 rbotp nbias}}
    {nl 1 0.35 1 {vss p1 rtopm vcm}}
    {n 1 0.15 1 {vss p1 rbotm nbias}}
    {n 1 0.15 1 {vss p2 rtopp v1p}}
    {n 1 0.15 1 {vss p2 rbotp cmfb}}
    {n 1 0.15 1 {vss p2 rtopm v1m}}
    {n 1 0.15 1 {vss p2 rbotm cmfb}}
    {n 1 0.15 1 {vss p1 vinp bp}}
    {n 1 0.15 1 {vss p1 vinm bm}}
    {nl 1 0.35 1 {vss p1e tp vcm}}
    {nl 1 0.35 1 {vss p1e tm vcm}}
    {n 1 0.15 1 {vss p1 v2m hp}}
    {n 1 0.15 1 {vss p1 v2p hm}}
    {nl 1 0.35 1 {vss p2e tp sp}}
    {nl 1 0.35 1 {vss p2e tm sm}}
    {n 1 0.15 1 {vss p2 hp hm}}
    {n 1 0.15 1 {vss dp bm vrefn}}
    {n 1 0.15 1 {vss dm bp vrefn}}
    {n 1 0.15 1 {vss dz bp bm}}
    {n 0.42 0.15 1 {vss rst rstb vss}}
    {n 1 0.15 1 {vss rst sp v1p}}
    {n 1 0.15 1 {vss rst sm v1m}}
}]

# SWITCHES, P SIDE
set y [row $y {
    {p 1 0.15 1 {vdd p2b rtopp v1p}}
    {p 1 0.15 1 {vdd p2b rbotp cmfb}}
    {p 1 0.15 1 {vdd p2b rtopm v1m}}
    {p 1 0.15 1 {vdd p2b rbotm cmfb}}
    {p 1 0.15 1 {vdd p1b vinp bp}}
    {p 1 0.15 1 {vdd p1b vinm bm}}
    {p 1 0.15 1 {vdd p1b v2m hp}}
    {p 1 0.15 1 {vdd p1b v2p hm}}
    {p 1 0.15 1 {vdd p2b hp hm}}
    {p 1 0.15 1 {vdd dpb bp vrefp}}
    {p 1 0.15 1 {vdd dmb bm vrefp}}
    {p 1 0.15 1 {vdd dzb bp bm}}
    {p 0.84 0.15 1 {vdd rst rstb vdd}}
    {p 1 0.15 1 {vdd rstb sp v1p}}
    {p 1 0.15 1 {vdd rstb sm v1m}}
}]

# DAC DECODER
set y [row $y {
    {p 0.42 0.15 1 {vdd y1p ypb vdd}}
    {p 0.42 0.15 1 {vdd y1m ymb vdd}}
    {p 0.42 0.15 1 {vdd p2 dpb vdd}}
    {p 0.42 0.15 1 {vdd y1p dpb vdd}}
    {p 0.42 0.15 1 {vdd ymb dpb vdd}}
    {p 0.84 0.15 1 {vdd dpb dp vdd}}
    {p 0.42 0.15 1 {vdd p2 dmb vdd}}
    {p 0.42 0.15 1 {vdd y1m dmb vdd}}
    {p 0.42 0.15 1 {vdd ypb dmb vdd}}
    {p 0.84 0.15 1 {vdd dmb dm vdd}}
    {p 1.26 0.15 1 {vdd p2b zpc vdd}}
    {p 1.26 0.15 1 {vdd y1p zpd zpc}}
    {p 1.26 0.15 1 {vdd ymb zpd zpc}}
    {p 1.26 0.15 1 {vdd y1m dz zpd}}
    {p 1.26 0.15 1 {vdd ypb dz zpd}}
    {p 0.84 0.15 1 {vdd dz dzb vdd}}
}]
set y [row $y {
    {n 0.42 0.15 1 {vss y1p ypb vss}}
    {n 0.42 0.15 1 {vss y1m ymb vss}}
    {n 0.42 0.15 1 {vss p2 dpb zna}}
    {n 0.42 0.15 1 {vss y1p zna znc}}
    {n 0.42 0.15 1 {vss ymb znc vss}}
    {n 0.42 0.15 1 {vss dpb dp vss}}
    {n 0.42 0.15 1 {vss p2 dmb znb}}
    {n 0.42 0.15 1 {vss y1m znb znd}}
    {n 0.42 0.15 1 {vss ypb znd vss}}
    {n 0.42 0.15 1 {vss dmb dm vss}}
    {n 0.42 0.15 1 {vss p2b dz vss}}
    {n 0.42 0.15 1 {vss y1p dz zne}}
    {n 0.42 0.15 1 {vss ymb zne vss}}
    {n 0.42 0.15 1 {vss y1m dz znf}}
    {n 0.42 0.15 1 {vss ypb znf vss}}
    {n 0.42 0.15 1 {vss dz dzb vss}}
}]

set top [expr {$y + 1.0}]
finish $ports
if {$rowend > 250 || $top > 250} {error "the core is [q $rowend] x [q $top] um, over 250 x 250"}
save integrator1
gds write integrator1.gds
quit -noprompt
