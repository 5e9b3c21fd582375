# ============================================================================
# pi6.tcl   draws the pi6 interpolator from the kit's device generators
# ============================================================================

# ----------------------------------------------------------------------------
# Rules and pitches (um)
# ----------------------------------------------------------------------------
set track_pitch  0.70
set spine_pitch  0.70
set track_gap    1.00
set rail_width   0.50
set strap_vss    {0.0 1.5}
set strap_vdd    {2.0 3.5}
set row_start    5.0
set spine_first  5.0

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
proc on_grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# internal units of 5 nm
proc grid {v} {
    return [expr {round($v * 200.0)}]
}

# In a dry pass nothing is painted and only the row's top is noted.
set dry 0
set ymax 0

proc note_top {y} {
    if {$y > $::ymax} {set ::ymax $y}
}

proc rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} {set t $x1; set x1 $x2; set x2 $t}
    if {$y2 < $y1} {set t $y1; set y1 $y2; set y2 $t}
    note_top $y2
    if {$::dry} return
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# via1 centred on (x, y), met1 widened along x for the end enclosure
proc via1 {x y} {
    rect m1   [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect m2   [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3   [expr {$x - 0.20}] [expr {$y - 0.17}] [expr {$x + 0.20}] [expr {$y + 0.17}]
}

proc via3 {x y} {
    rect m3   [expr {$x - 0.20}] [expr {$y - 0.17}] [expr {$x + 0.20}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4   [expr {$x - 0.17}] [expr {$y - 0.20}] [expr {$x + 0.17}] [expr {$y + 0.20}]
}

# generator call with the device origin placed on (x, y); the generator
# puts the cell's lower-left corner on the box
proc device {name generator xlo ylo x y args} {
    note_top [expr {$y - $ylo}]
    if {$::dry} return
    set left [grid [expr {$x + $xlo}]]
    set bottom [grid [expr {$y + $ylo}]]
    box values $left $bottom $left $bottom
    magic::gencell sky130::$generator $name {*}$args
}

# ----------------------------------------------------------------------------
# Element extents and terminals
# ----------------------------------------------------------------------------
# Row elements, left to right:
#   m   NAME MODEL W L LEFT GATE RIGHT   one-finger transistor
#   d   NAME MODEL W L                   dummy, all terminals on the rail
#   r   NAME MODEL L UPPER LOWER ?SIDE?  upright resistor
#   h   NAME MODEL L LEFT RIGHT          resistor lying along the row
#   c   NAME W L TOP BOTTOM OFFSET       capacitor over the row, its centre
#                                        OFFSET from the current x
#   gap WIDTH

# Generator offsets for one finger with the gate contact toward the channel:
# diffusion centre below the origin, then the gate pad above the diffusion.
proc mos_offsets {model} {
    if {[string match pfet* $model]} {
        return {0.18 0.205 0.435}
    }
    return {0.155 0.16 0.39}
}

proc resistor_width {model} {
    if {[string match *1p41 $model]} {return 1.41}
    return 0.35
}

proc element_extent {element} {
    set kind [lindex $element 0]
    switch $kind {
        m - d {
            set l [lindex $element 4]
            return [list [expr {$l / 2.0 + 0.9}] [expr {$l / 2.0 + 0.9}]]
        }
        r {
            set w [resistor_width [lindex $element 2]]
            set extent [list [expr {$w / 2.0 + 0.7}] [expr {$w / 2.0 + 1.4}]]
            if {[lindex $element 6] eq "-1"} {set extent [lreverse $extent]}
            return $extent
        }
        h {
            set l [lindex $element 3]
            return [list [expr {$l / 2.0 + 2.7}] [expr {$l / 2.0 + 2.7}]]
        }
        gap {
            return [list 0 [lindex $element 1]]
        }
    }
    error "unknown element kind $kind"
}

# ----------------------------------------------------------------------------
# Row drawing
# ----------------------------------------------------------------------------
# Each call records the stubs it needs as {net x ystart layer} in
# ::stubs(row).
proc add_stub {row net x y {layer m2}} {
    lappend ::stubs($row) [list $net $x $y $layer]
}

proc draw_mos {row rail y0 xc element} {
    lassign $element kind name model w l left gate right
    lassign [mos_offsets $model] off g1 g2
    set yc [expr {$y0 + $w / 2.0 + $off}]
    if {[string match pfet* $model]} {
        set xlo [expr {-($l / 2.0 + 0.47)}]
        set ylo [expr {-($w / 2.0 + 0.49)}]
    } else {
        set xlo [expr {-($l / 2.0 + 0.29)}]
        set ylo [expr {-($w / 2.0 + 0.285)}]
    }
    device $name sky130_fd_pr__$model $xlo $ylo $xc $yc w $w l $l nf 1 guard 0 topc 1 botc 0
    set top [expr {$y0 + $w}]
    set inner [expr {$l / 2.0 + 0.03}]
    set outer [expr {$l / 2.0 + 0.26}]

    if {$kind eq "d"} {
        rect m1 [expr {$xc - $outer}] [expr {$top - 0.2}] [expr {$xc + $outer}] [expr {$top + $g2}]
        foreach side {-1 1} {
            rect m1 [expr {$xc + $side * $inner}] [expr {$y0 - 0.8}] [expr {$xc + $side * $outer}] $top
        }
        return
    }

    foreach side {-1 1} net [list $left $right] {
        if {$net eq $rail} {
            rect m1 [expr {$xc + $side * $inner}] [expr {$y0 - 0.8}] [expr {$xc + $side * $outer}] $top
            continue
        }
        set xs [expr {$xc + $side * ($l / 2.0 + 0.55)}]
        rect m1 [expr {$xc + $side * $inner}] [expr {$top - 0.26}] [expr {$xs - $side * 0.16}] $top
        via1 $xs [expr {$top - 0.13}]
        add_stub $row $net $xs [expr {$top - 0.29}]
    }

    set yg [expr {$top + $g1 + 0.13}]
    rect m1 [expr {$xc - 0.16}] [expr {$yg - 0.13}] [expr {$xc + 0.16}] [expr {$yg + 0.13}]
    via1 $xc $yg
    add_stub $row $gate $xc [expr {$yg - 0.16}]
}

# The lower end comes up beside the body, on the right or, mirrored, on
# the left.
proc draw_resistor {row y0 xc element} {
    lassign $element kind name model l upper lower side
    if {$side eq ""} {set side 1}
    set w [resistor_width $model]
    set half [expr {$l / 2.0 + 2.08}]
    set yc [expr {$y0 + 0.3 + $half}]
    device $name $model [expr {-$w / 2.0}] [expr {-$half}] $xc $yc w $w l $l guard 0
    set ytop [expr {$yc + $l / 2.0 + 2.05 - 0.27}]
    via1 $xc $ytop
    add_stub $row $upper $xc [expr {$ytop - 0.16}]
    set xs [expr {$xc + $side * ($w / 2.0 + 0.5)}]
    set ybot [expr {$yc - $l / 2.0 - 2.05 + 0.27}]
    rect m1 [expr {$xc - $side * 0.1}] [expr {$ybot - 0.13}] [expr {$xs - $side * 0.16}] [expr {$ybot + 0.13}]
    via1 $xs $ybot
    add_stub $row $lower $xs [expr {$ybot - 0.16}]
}

# The long reference resistor lies along the row. It is drawn upright and
# turned a quarter, which must keep its lower-left corner in place.
proc draw_lying_resistor {row y0 xc element} {
    lassign $element kind name model l left right
    set w [resistor_width $model]
    set half [expr {$l / 2.0 + 2.08}]
    set yc [expr {$y0 + 0.6}]
    note_top [expr {$yc + $w / 2.0}]
    if {$::dry} {
        foreach side {-1 1} net [list $left $right] {
            add_stub $row $net [expr {$xc + $side * ($l / 2.0 + 1.75)}] [expr {$yc - 0.16}]
        }
        return
    }
    set corner_x [grid [expr {$xc - $half}]]
    set corner_y [grid [expr {$yc - $w / 2.0}]]
    box values $corner_x $corner_y $corner_x $corner_y
    magic::gencell sky130::$model $name w $w l $l guard 0
    select cell $name
    clockwise 90
    set bbox [select bbox]
    select clear
    if {[lindex $bbox 0] != $corner_x || [lindex $bbox 1] != $corner_y} {
        error "$name moved to $bbox when turned"
    }
    foreach side {-1 1} net [list $left $right] {
        set xs [expr {$xc + $side * ($l / 2.0 + 1.75)}]
        via1 $xs $yc
        add_stub $row $net $xs [expr {$yc - 0.16}]
    }
}

# A capacitor lies over other elements of its row, since nothing else in a
# row uses met3 or met4. Both plates rise on met4 into the channel, and the
# met3 tracks there keep 1.2 um from the bottom plate and 1.34 um from the
# MIM layer.
proc draw_capacitor {row y0 xc element} {
    lassign $element kind name w l upper lower
    set ph [expr {$l / 2.0 + 0.2}]
    set yc [expr {$y0 + 0.4 + $ph}]
    device $name sky130_fd_pr__cap_mim_m3_1 [expr {-($w / 2.0 + 0.93)}] [expr {-$ph}] $xc $yc w $w l $l
    note_top [expr {$yc + $ph + 0.8}]
    set ystart [expr {$yc + $l / 2.0 - 0.6}]
    add_stub $row $upper [expr {$xc - $w / 2.0}] $ystart m4
    add_stub $row $lower [expr {$xc + $w / 2.0 + 0.67}] $ystart m4
}

# Draws one row on base y0: elements, tap strip and rail. Returns the x of
# the row's right end.
proc draw_row {row kind y0 elements} {
    set rail [expr {$kind eq "p" ? "VDD" : "VSS"}]
    set x $::row_start
    set ::ymax $y0
    set ::stubs($row) {}
    set wmax 0
    foreach element $elements {
        if {[lindex $element 0] eq "c"} {
            set xc [expr {$x + [lindex $element 6]}]
            draw_capacitor $row $y0 $xc $element
            set pw [expr {[lindex $element 2] / 2.0 + 0.93}]
            lappend ::cap_windows [list [expr {$xc - $pw - 1.5}] [expr {$xc + $pw + 1.5}] $row]
            continue
        }
        lassign [element_extent $element] left right
        set xc [expr {$x + $left}]
        set x [expr {$xc + $right}]
        switch [lindex $element 0] {
            m - d {
                draw_mos $row $rail $y0 $xc $element
                set wmax [expr {max($wmax, [lindex $element 3])}]
            }
            r {draw_resistor $row $y0 $xc $element}
            h {draw_lying_resistor $row $y0 $xc $element}
        }
    }
    set top $::ymax
    set xend $x

    # rail and taps
    set strap [expr {$kind eq "p" ? $::strap_vdd : $::strap_vss}]
    rect m1 [lindex $strap 0] [expr {$y0 - 0.7 - $::rail_width}] $xend [expr {$y0 - 0.7}]
    if {$kind eq "p"} {
        rect nsd  $::row_start [expr {$y0 - 1.15}] [expr {$xend - 0.3}] [expr {$y0 - 0.75}]
        rect nsc  [expr {$::row_start + 0.12}] [expr {$y0 - 1.035}] [expr {$xend - 0.42}] [expr {$y0 - 0.865}]
        rect nwell [expr {$::row_start - 0.4}] [expr {$y0 - 1.5}] [expr {$xend + 0.1}] [expr {$y0 + $wmax + 0.6}]
    } else {
        rect psd  $::row_start [expr {$y0 - 1.15}] [expr {$xend - 0.3}] [expr {$y0 - 0.75}]
        rect psc  [expr {$::row_start + 0.12}] [expr {$y0 - 1.035}] [expr {$xend - 0.42}] [expr {$y0 - 0.865}]
    }
    rect li   $::row_start [expr {$y0 - 1.12}] [expr {$xend - 0.3}] [expr {$y0 - 0.78}]
    rect mcon [expr {$::row_start + 0.12}] [expr {$y0 - 1.035}] [expr {$xend - 0.42}] [expr {$y0 - 0.865}]
    set xs [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]
    set half [expr {([lindex $strap 1] - [lindex $strap 0]) / 2.0 - 0.2}]
    set yr [expr {$y0 - 0.95}]
    rect m1   [expr {$xs - $half - 0.05}] [expr {$yr - 0.25}] [expr {$xs + $half + 0.05}] [expr {$yr + 0.25}]
    rect via1 [expr {$xs - $half}] [expr {$yr - 0.13}] [expr {$xs + $half}] [expr {$yr + 0.13}]
    rect m2   [expr {$xs - $half - 0.05}] [expr {$yr - 0.25}] [expr {$xs + $half + 0.05}] [expr {$yr + 0.25}]
    rect via2 [expr {$xs - $half}] [expr {$yr - 0.16}] [expr {$xs + $half}] [expr {$yr + 0.16}]
    rect m3   [expr {$xs - $half - 0.05}] [expr {$yr - 0.25}] [expr {$xs + $half + 0.05}] [expr {$yr + 0.25}]
    rect via3 [expr {$xs - $half}] [expr {$yr - 0.16}] [expr {$xs + $half}] [expr {$yr + 0.16}]
    set ::ymax $top
    return $xend
}

# ----------------------------------------------------------------------------
# Channel tracks and spines
# ----------------------------------------------------------------------------
# Each terminal climbs on a met2 stub into the channel above its row, where
# every net has a met3 track, and a net that reaches several channels joins
# them on its own met4 spine. VSS and VDD straps run up the left side.
proc strap_x {net} {
    set strap [expr {$net eq "VDD" ? $::strap_vdd : $::strap_vss}]
    return [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]
}

# Nets that reach several channels get a spine slot free over their whole
# span, as near as possible to the median of their stubs. The lone spines
# (the bias) are placed first and keep two empty slots on each side over
# the whole height; then long spans go before short ones.
proc place_spines {rows xmax} {
    array set span {}
    array set xs {}
    foreach row $rows {
        set index [lsearch $rows $row]
        foreach stub $::stubs($row) {
            lassign $stub net x
            if {$net eq "VDD" || $net eq "VSS"} continue
            lappend xs($net) $x
            if {![info exists span($net)]} {
                set span($net) [list $index $index]
            } else {
                lassign $span($net) lo hi
                set span($net) [list [expr {min($lo, $index)}] [expr {max($hi, $index)}]]
            }
        }
    }
    set order {}
    foreach net [array names span] {
        lassign $span($net) lo hi
        if {$hi > $lo} {lappend order [list $net [expr {$hi - $lo}]]}
    }
    set order [lsort -index 0 $order]
    set order [lsort -integer -decreasing -index 1 $order]
    foreach net [lreverse $::lone_spines] {
        set at [lsearch -index 0 $order $net]
        if {$at >= 0} {set order [linsert [lreplace $order $at $at] 0 [lindex $order $at]]}
    }

    # A capacitor's met4 holds its slots, with 1.5 um to spare, over its own
    # row and channel.
    array set used {}
    set slots {}
    for {set x $::spine_first} {$x < $xmax - 0.5} {set x [expr {$x + $::spine_pitch}]} {
        set x [on_grid $x]
        lappend slots $x
        foreach window $::cap_windows {
            lassign $window lo hi row
            if {$x + 0.5 > $lo && $x - 0.5 < $hi} {
                set used($x,[lsearch $rows $row]) 1
                set used($x,[expr {[lsearch $rows $row] - 1}]) 1
            }
        }
    }
    foreach item $order {
        set net [lindex $item 0]
        lassign $span($net) lo hi
        set sorted [lsort -real $xs($net)]
        set want [lindex $sorted [expr {[llength $sorted] / 2}]]
        set best ""
        foreach x $slots {
            set free 1
            for {set i $lo} {$i <= $hi} {incr i} {
                if {[info exists used($x,$i)]} {set free 0; break}
            }
            if {$free && ($best eq "" || abs($x - $want) < abs($best - $want))} {set best $x}
        }
        if {$best eq ""} {error "no spine slot left for $net"}
        for {set i $lo} {$i <= $hi} {incr i} {set used($best,$i) 1}
        if {$net in $::lone_spines} {
            foreach k {-2 -1 1 2} {
                set x [on_grid [expr {$best + $k * $::spine_pitch}]]
                for {set i 0} {$i < [llength $rows]} {incr i} {set used($x,$i) 1}
            }
        }
        set ::spine($net) [list $best $lo $hi]
    }
}

# Intervals of every net in one channel: its stubs, its spine and, for a
# supply, its strap.
proc channel_intervals {row} {
    array set lo {}
    array set hi {}
    foreach stub $::stubs($row) {
        lassign $stub net x
        if {![info exists lo($net)] || $x < $lo($net)} {set lo($net) $x}
        if {![info exists hi($net)] || $x > $hi($net)} {set hi($net) $x}
    }
    foreach net [array names lo] {
        if {$net eq "VDD" || $net eq "VSS"} {
            set lo($net) [strap_x $net]
        } elseif {[info exists ::spine($net)]} {
            set x [lindex $::spine($net) 0]
            set lo($net) [expr {min($lo($net), $x)}]
            set hi($net) [expr {max($hi($net), $x)}]
        }
    }
    # a short piece is lengthened to the met3 minimum area
    set result {}
    foreach net [array names lo] {
        set extra [expr {max(0.25, (0.8 - ($hi($net) - $lo($net))) / 2.0)}]
        lappend result [list $net [expr {$lo($net) - $extra}] [expr {$hi($net) + $extra}]]
    }
    return $result
}

# Fixed tracks come first, from the bottom of the channel, each a list of
# {net lo hi} pieces; the other nets share tracks where their intervals
# leave a gap.
proc assign_tracks {row} {
    set fixed {}
    if {[info exists ::fixed_tracks($row)]} {set fixed $::fixed_tracks($row)}
    set taken {}
    foreach track $fixed {
        foreach piece $track {lappend taken [lindex $piece 0]}
    }
    set loose {}
    foreach interval [channel_intervals $row] {
        if {[lindex $interval 0] ni $taken} {lappend loose $interval}
    }
    set loose [lsort -index 0 $loose]
    set loose [lsort -real -index 1 $loose]
    set tracks $fixed
    set ends {}
    foreach interval $loose {
        lassign $interval net lo hi
        set placed 0
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + $::track_gap < $lo} {
                lset ends $t $hi
                set k [expr {$t + [llength $fixed]}]
                lset tracks $k [concat [lindex $tracks $k] [list $interval]]
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend ends $hi
            lappend tracks [list $interval]
        }
    }
    return $tracks
}

# Draws one channel above its row; returns the list of track centres.
proc draw_channel {row base tracks} {
    set centres {}
    set t 0
    foreach track $tracks {
        set y [expr {$base + 0.3 + $t * $::track_pitch}]
        lappend centres $y
        foreach piece $track {
            lassign $piece net lo hi
            rect m3 $lo [expr {$y - 0.17}] $hi [expr {$y + 0.17}]
            if {$net eq "VDD" || $net eq "VSS"} {
                via3 [strap_x $net] $y
            }
            lappend ::pieces($net) [list $lo $hi $y]
            if {[info exists ::spine($net)]} {
                lappend ::spine_rungs($net) $y
            }
        }
        incr t
    }
    foreach stub $::stubs($row) {
        lassign $stub net x ystart layer
        set y ""
        set t 0
        foreach track $tracks {
            foreach piece $track {
                lassign $piece name lo hi
                if {$name eq $net && $x > $lo && $x < $hi} {
                    set y [lindex $centres $t]
                    break
                }
            }
            if {$y ne ""} break
            incr t
        }
        if {$y eq ""} {error "stub of $net at x=$x in row $row has no track"}
        if {$layer eq "m4"} {
            rect m4 [expr {$x - 0.17}] $ystart [expr {$x + 0.17}] [expr {$y + 0.2}]
            via3 $x $y
        } else {
            rect m2 [expr {$x - 0.13}] $ystart [expr {$x + 0.13}] [expr {$y + 0.21}]
            via2 $x $y
        }
    }
    return $centres
}

# ----------------------------------------------------------------------------
# Logic gates as row elements
# ----------------------------------------------------------------------------
# Each gate gives its NMOS part and its PMOS part, in the schematic's
# device names, with {left gate right} terminal nets.
proc nfet {name w left gate right} {
    return [list m $name nfet_01v8 $w 0.15 $left $gate $right]
}

proc pfet {name w left gate right} {
    return [list m $name pfet_01v8 $w 0.15 $left $gate $right]
}

proc flop {name d ck qn} {
    set n [list \
        [nfet ${name}_XMN1 0.42 VSS $d ${name}_first] \
        [nfet ${name}_XMN2 2 ${name}_second ${name}_first ${name}_lower] \
        [nfet ${name}_XMN3 2 ${name}_lower $ck VSS] \
        [nfet ${name}_XMN5 2.1 VSS ${name}_second ${name}_bottom] \
        [nfet ${name}_XMN4 2.1 ${name}_bottom $ck $qn]]
    set p [list \
        [pfet ${name}_XMP1 1 VDD $d ${name}_upper] \
        [pfet ${name}_XMP2 1 ${name}_upper $ck ${name}_first] \
        [pfet ${name}_XMP3 0.84 VDD $ck ${name}_second] \
        [pfet ${name}_XMP4 3.15 VDD ${name}_second $qn]]
    return [list $n $p]
}

proc inv {name a y} {
    return [list [list [nfet ${name}_XMN 1 VSS $a $y]] [list [pfet ${name}_XMP 2 VDD $a $y]]]
}

proc drive {name a y} {
    return [list [list [nfet ${name}_XMN 3 VSS $a $y]] [list [pfet ${name}_XMP 6 VDD $a $y]]]
}

proc buffer {name a y} {
    return [list [list [nfet ${name}_XMN 2 VSS $a $y]] [list [pfet ${name}_XMP 4 VDD $a $y]]]
}

proc nor2 {name a b y} {
    set n [list [nfet ${name}_XMNA 1 $y $a VSS] [nfet ${name}_XMNB 1 VSS $b $y]]
    set p [list [pfet ${name}_XMPA 6 VDD $a ${name}_inner] [pfet ${name}_XMPB 6 ${name}_inner $b $y]]
    return [list $n $p]
}

proc nand2 {name a b y} {
    set n [list [nfet ${name}_XMNA 0.65 $y $a ${name}_inner] [nfet ${name}_XMNB 0.65 ${name}_inner $b VSS]]
    set p [list [pfet ${name}_XMPA 0.84 VDD $a $y] [pfet ${name}_XMPB 0.84 $y $b VDD]]
    return [list $n $p]
}

proc xor2 {name a an s sn y} {
    set n [list [nfet ${name}_XMNA 2 $a $sn $y] [nfet ${name}_XMNB 2 $y $s $an]]
    set p [list [pfet ${name}_XMPA 2 $a $s $y] [pfet ${name}_XMPB 2 $y $sn $an]]
    return [list $n $p]
}

proc latch {name d gn q} {
    set n [list [nfet ${name}_XMN1 0.84 VSS $d ${name}_first] [nfet ${name}_XMN2 1.05 $q ${name}_first VSS]]
    set p [list \
        [pfet ${name}_XMP1 1 VDD $d ${name}_upper] \
        [pfet ${name}_XMP2 1 ${name}_upper $gn ${name}_first] \
        [pfet ${name}_XMP3 2.5 VDD ${name}_first ${name}_middle] \
        [pfet ${name}_XMP4 2.5 ${name}_middle $gn $q]]
    return [list $n $p]
}

# Collects gates into an NMOS row and a PMOS row in the same order.
proc gate_rows {gates} {
    set n {}
    set p {}
    foreach gate $gates {
        set n [concat $n [lindex $gate 0]]
        set p [concat $p [lindex $gate 1]]
    }
    return [list $n $p]
}

# ----------------------------------------------------------------------------
# Unit tail array
# ----------------------------------------------------------------------------
# Common centroid, centre out and diagonally paired: the four units of code
# row k sit at columns 3-k and 4+k of both array rows, units 4k and 4k+3 in
# the lower row and 4k+1 and 4k+2 in the upper one, crossed. Every group of
# four and every pair 2m, 2m+1 then has its centroid at the array's centre,
# so a linear gradient in either direction cancels at each fold step.
proc unit_place {j} {
    set k [expr {$j / 4}]
    switch [expr {$j % 4}] {
        0 {return [list 0 [expr {3 - $k}]]}
        1 {return [list 1 [expr {4 + $k}]]}
        2 {return [list 1 [expr {3 - $k}]]}
        3 {return [list 0 [expr {4 + $k}]]}
    }
}

proc unit_elements {j} {
    set k [expr {$j / 4}]
    set tail tail$j
    set t [list m XMT$j nfet_01v8 2 0.5 $tail bias VSS]
    if {$j == 15} {
        set e [list m XMQ15 nfet_01v8 1 0.15 axis_q odd $tail]
        set f [list m XMI15 nfet_01v8 1 0.15 $tail odd_n axis_i]
        return [list $e $t $f]
    }
    set column [expr {$j % 4}]
    set e_drain [expr {$column == 3 ? "axis_i" : "column$column"}]
    set f_drain [expr {$k == 0 ? "axis_q" : ($k == 3 ? "axis_i" : "row12")}]
    set e [list m XME$j nfet_01v8 1 0.15 $e_drain row_on$k $tail]
    set f [list m XMF$j nfet_01v8 1 0.15 $tail row_off$k $f_drain]
    return [list $e $t $f]
}

proc array_row {r} {
    set slots {}
    for {set j 0} {$j < 16} {incr j} {
        lassign [unit_place $j] row column
        if {$row == $r} {lappend slots [list $column $j]}
    }
    set elements [list [list d XMDUMMY${r}L nfet_01v8 2 0.5]]
    foreach slot [lsort -integer -index 0 $slots] {
        set elements [concat $elements [unit_elements [lindex $slot 1]]]
    }
    lappend elements [list d XMDUMMY${r}R nfet_01v8 2 0.5]
    return $elements
}

# ----------------------------------------------------------------------------
# Matched tracks of the phase row
# ----------------------------------------------------------------------------
# Clocks and shaped phases run on fixed tracks between VSS shields, I on
# the left and its Q mirror on the right of the same track. Each is padded
# to the length of the longest of its four: clocks at their inner ends,
# phases at their outer ends.
proc stub_span {row net} {
    set xs {}
    foreach stub $::stubs($row) {
        if {[lindex $stub 0] eq $net} {lappend xs [lindex $stub 1]}
    }
    if {$xs eq {}} {error "no stub of $net in row $row"}
    set xs [lsort -real $xs]
    return [list [lindex $xs 0] [lindex $xs end]]
}

proc matched_tracks {row xmax} {
    set left 0.3
    set right [expr {$xmax - 0.3}]
    set shield [list [list VSS [expr {[strap_x VSS] - 0.25}] $right]]

    set clocks {}
    foreach {inet qnet} {CKI CKQ CKIB CKQB} {
        set xi [lindex [stub_span $row $inet] 1]
        set xq [lindex [stub_span $row $qnet] 0]
        lappend clocks [list $inet $xi $qnet $xq]
    }
    set length 0
    foreach clock $clocks {
        lassign $clock inet xi qnet xq
        set length [expr {max($length, $xi - $left + 0.25, $right - $xq + 0.25)}]
    }
    set tracks [list $shield]
    foreach clock $clocks {
        lassign $clock inet xi qnet xq
        lappend tracks [list [list $inet $left [expr {$left + $length}]] \
                             [list $qnet [expr {$right - $length}] $right]]
        lappend tracks $shield
    }

    set phases {}
    set length 0
    foreach {inet qnet} {ip qp in qn} {
        lassign [stub_span $row $inet] ilo ihi
        lassign [stub_span $row $qnet] qlo qhi
        lappend phases [list $inet $ihi $qnet $qlo]
        set length [expr {max($length, $ihi - $ilo + 0.5, $qhi - $qlo + 0.5)}]
    }
    foreach phase $phases {
        lassign $phase inet ihi qnet qlo
        set ihi [expr {$ihi + 0.25}]
        set qlo [expr {$qlo - 0.25}]
        lappend tracks [list [list $inet [expr {$ihi - $length}] $ihi] \
                             [list $qnet $qlo [expr {$qlo + $length}]]]
        lappend tracks $shield
    }
    return $tracks
}

# The sample clock runs on the channel's lowest track, and the track above
# it stays empty, so no logic net runs beside it.
proc spaced_track {row net} {
    foreach interval [channel_intervals $row] {
        if {[lindex $interval 0] eq $net} {return [list [list $interval] {}]}
    }
    error "no $net in row $row"
}

# The bias line runs on the channel's lowest track under a VSS shield: the
# row and column select lines beside it kicked it at every row change, and
# the unit currents took nanoseconds to recover.
proc shielded_track {row net xmax} {
    set shield [list [list VSS [expr {[strap_x VSS] - 0.25}] [expr {$xmax - 0.3}]]]
    foreach interval [channel_intervals $row] {
        if {[lindex $interval 0] eq $net} {return [list [list $interval] $shield]}
    }
    error "no $net in row $row"
}

proc row {name kind elements} {
    lappend ::rows $name
    set ::row_kind($name) $kind
    set ::row_elements($name) $elements
}

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Any error stops the run before the GDS is written and exits non-zero.
set rows {}
if {[catch {
    # ------------------------------------------------------------------------
    # Rows, bottom to top
    # ------------------------------------------------------------------------
    # second drivers and decode
    lassign [gate_rows [list \
        [drive XDGRAY1 gray1_n gray1] \
        [drive XDGRAY0 gray0_n gray0] \
        [xor2 XODD gray1 gray1_n gray0 gray0_n odd] \
        [inv XODDN odd odd_n] \
        [drive XDFOLD3 fold3_n fold3] \
        [drive XUB2 fold2_n fold2] \
        [nor2 XRON0 fold3 fold2 row_on0] \
        [drive XROFF0 row_on0 row_off0] \
        [nor2 XRON1 fold3 fold2_n row_on1] \
        [drive XROFF1 row_on1 row_off1] \
        [nor2 XRON2 fold3_n fold2 row_on2] \
        [drive XROFF2 row_on2 row_off2] \
        [nor2 XRON3 fold3_n fold2_n row_on3] \
        [drive XROFF3 row_on3 row_off3] \
        [drive XUB1 fold1_n fold1] \
        [drive XUB0 fold0_n fold0] \
        [nor2 XCOL0 fold1 fold0 column_i0] \
        [inv XCOL0Q column_i0 column_q0] \
        [nand2 XCOL2 fold1 fold0 column_i2] \
        [inv XCOL2Q column_i2 column_q2]]] decode_n decode_p
    row decode_n n $decode_n
    row decode_p p $decode_p

    row array0 n [concat [array_row 0] [list \
        {gap 1.0} \
        {m XMC0Q nfet_01v8 1 0.15 axis_q  column_q0 column0} \
        {m XMC0I nfet_01v8 1 0.15 column0 column_i0 axis_i} \
        {m XMC1Q nfet_01v8 1 0.15 axis_q  fold1     column1} \
        {m XMC1I nfet_01v8 1 0.15 column1 fold1_n   axis_i} \
        {m XMBLQ nfet_01v8 0.5 1  axis_q  bias      VSS}]]
    row array1 n [concat [array_row 1] [list \
        {gap 1.0} \
        {m XMC2Q  nfet_01v8 1 0.15 axis_q  column_q2 column2} \
        {m XMC2I  nfet_01v8 1 0.15 column2 column_i2 axis_i} \
        {m XMR12Q nfet_01v8 5 0.15 axis_q  fold3     row12} \
        {m XMR12I nfet_01v8 5 0.15 row12   fold3_n   axis_i} \
        {m XMBLI  nfet_01v8 0.5 1  axis_i  bias      VSS}]]

    # I half on the left, Q half its mirror image on the right, loads between.
    # The shaping capacitors lie over the shaping devices and their resistors.
    row phase n {
        {m XMHIP nfet_01v8 2   0.15 in      CKI  shape_i}
        {m XMHIT nfet_01v8 5.2 0.5  shape_i bias VSS}
        {m XMHIN nfet_01v8 2   0.15 shape_i CKIB ip}
        {r XRHIN sky130_fd_pr__res_high_po_0p35 4.63 VDD in}
        {r XRHIP sky130_fd_pr__res_high_po_0p35 4.63 VDD ip}
        {c XCHIN 2 2 in VDD -8.87}
        {c XCHIP 2 2 ip VDD -3.61}
        {m XMSIP  nfet_01v8     10 0.15 axis_i    gray0_n source_ip}
        {m XMPIPB nfet_01v8_lvt 5  0.3  OUTP      in      source_ip}
        {m XMPIPA nfet_01v8_lvt 5  0.3  source_ip ip      OUTN}
        {m XMPINB nfet_01v8_lvt 5  0.3  OUTP      ip      source_in}
        {m XMPINA nfet_01v8_lvt 5  0.3  source_in in      OUTN}
        {m XMSIN  nfet_01v8     10 0.15 source_in gray0   axis_i}
        {r XRLP sky130_fd_pr__res_high_po_1p41 2.85 VDD OUTP}
        {r XRLN sky130_fd_pr__res_high_po_1p41 2.85 VDD OUTN -1}
        {m XMSQN  nfet_01v8     10 0.15 axis_q    gray1   source_qn}
        {m XMPQNA nfet_01v8_lvt 5  0.3  OUTN      qn      source_qn}
        {m XMPQNB nfet_01v8_lvt 5  0.3  source_qn qp      OUTP}
        {m XMPQPA nfet_01v8_lvt 5  0.3  OUTN      qp      source_qp}
        {m XMPQPB nfet_01v8_lvt 5  0.3  source_qp qn      OUTP}
        {m XMSQP  nfet_01v8     10 0.15 source_qp gray1_n axis_q}
        {r XRHQP sky130_fd_pr__res_high_po_0p35 4.63 VDD qp -1}
        {r XRHQN sky130_fd_pr__res_high_po_0p35 4.63 VDD qn -1}
        {m XMHQN nfet_01v8 2   0.15 qp      CKQB shape_q}
        {m XMHQT nfet_01v8 5.2 0.5  VSS     bias shape_q}
        {m XMHQP nfet_01v8 2   0.15 shape_q CKQ  qn}
        {c XCHQP 2 2 qp VDD -7.49}
        {c XCHQN 2 2 qn VDD -2.23}
    }

    # The comparator and clock inverters sit under their PMOS halves, which
    # keeps amplified and clock_n short: coupled along the channel, they
    # held the clock inverter at its trip point. The coupling capacitor lies
    # over the self-bias resistor, between the comparator and the first
    # inverter, so the high-impedance coupled net stays short.
    row compare n {
        {m XMOP  nfet_01v8 2   0.15 mirror     OUTN        sense_tail}
        {m XMON  nfet_01v8 2   0.15 sense_tail OUTP        amplified}
        {m XMOT  nfet_01v8 6   0.5  VSS        bias        sense_tail}
        {h XRSELF sky130_fd_pr__res_xhigh_po_0p35 20 coupled amplified_n}
        {c XCCOUPLE 6 6 amplified coupled -12.7}
        {m XMNAI nfet_01v8_lvt 1.5 0.15 VSS        coupled     amplified_n}
        {m XMNSK nfet_01v8_lvt 4.4 0.15 VSS        amplified_n clock_n}
        {m XMNCK nfet_01v8 6   0.15 VSS        clock_n   clock}
        {m XMREF nfet_01v8 2   0.5  VSS        bias      bias}
        {h XRREF sky130_fd_pr__res_high_po_0p35 30.15 bias VDD}
        {c XCBIAS 8 8 bias VSS -17.75}
    }
    row compare_p p {
        {m XMOM  pfet_01v8 3    0.15 VDD mirror    mirror}
        {m XMOA  pfet_01v8 3    0.15 VDD mirror      amplified}
        {gap 25.4}
        {m XMPAI pfet_01v8_lvt 3    0.35 VDD coupled     amplified_n}
        {m XMPSK pfet_01v8_lvt 6.6  0.35 VDD amplified_n clock_n}
        {m XMPCK pfet_01v8 12   0.15 VDD clock_n   clock}
    }

    set gates {}
    foreach i {5 4 3 2 1 0} {
        lappend gates [flop XA$i C$i clock newer_n$i] [inv XAI$i newer_n$i newer$i]
    }
    lassign [gate_rows $gates] newer_n newer_p
    row newer_n n $newer_n
    row newer_p p $newer_p

    set gates {}
    foreach i {5 4 3 2 1 0} {
        lappend gates [flop XB$i newer$i clock older_n$i] [buffer XBI$i older_n$i older$i]
    }
    lassign [gate_rows $gates] older_n older_p
    row older_n n $older_n
    row older_p p $older_p

    # load gate first, under the clock_n spine
    set match_n [list [nfet XMLOADC 4 load_n clock_n load_inner] [nfet XMLOADM 4 load_inner match VSS]]
    foreach i {5 4 3 2 1 0} {
        lappend match_n \
            [nfet XMD${i}B 2 VSS older$i differ${i}a] \
            [nfet XMD${i}A 2 differ${i}a newer_n$i match] \
            [nfet XMD${i}C 2 match newer$i differ${i}c] \
            [nfet XMD${i}D 2 differ${i}c older_n$i VSS]
    }
    set match_p [list \
        [pfet XMMATCH 3 VDD VSS match] \
        [pfet XMLOADQ 0.42 VDD match load_n] \
        [pfet XMLOADP 3 load_n clock_n VDD]]
    lassign [gate_rows [list \
        [xor2 XFG0 older5 older_n5 older4 older_n4 gray0_next] \
        [xor2 XFK3 older3 older_n3 older4 older_n4 fold3_next] \
        [xor2 XFK2 older2 older_n2 older4 older_n4 fold2_next] \
        [xor2 XFK1 older1 older_n1 older4 older_n4 fold1_next] \
        [xor2 XFK0 older0 older_n0 older4 older_n4 fold0_next]]] fold_n fold_p
    row match_n n [concat $match_n $fold_n]
    row match_p p [concat $match_p $fold_p]

    # update latches, beside the load gate and the fold gates that feed them;
    # each with its first driver, so a latch output stays inside its cell and
    # the long way down to the decode is driven by an inverter
    lassign [gate_rows [list \
        [latch XU5 older5 load_n gray1_stored] \
        [drive XDGRAY1N gray1_stored gray1_n] \
        [latch XU4 gray0_next load_n gray0_stored] \
        [drive XDGRAY0N gray0_stored gray0_n] \
        [latch XU3 fold3_next load_n fold3_stored] \
        [drive XDFOLD3N fold3_stored fold3_n] \
        [latch XU2 fold2_next load_n fold2_stored] \
        [drive XUI2 fold2_stored fold2_n] \
        [latch XU1 fold1_next load_n fold1_stored] \
        [drive XUI1 fold1_stored fold1_n] \
        [latch XU0 fold0_next load_n fold0_stored] \
        [drive XUI0 fold0_stored fold0_n]]] update_n update_p
    row update_n n $update_n
    row update_p p $update_p

    # ------------------------------------------------------------------------
    # Placement: a dry pass finds every row's width, height and stubs
    # ------------------------------------------------------------------------
    set cap_windows {}
    set dry 1
    set xmax 0
    foreach row $rows {
        set xend [draw_row $row $row_kind($row) 0 $row_elements($row)]
        set height($row) $ymax
        set xmax [expr {max($xmax, $xend)}]
    }
    set dry 0
    set xmax [expr {$xmax + 1.0}]

    set lone_spines {bias}
    place_spines $rows $xmax
    set fixed_tracks(phase) [concat [matched_tracks phase $xmax] [shielded_track phase bias $xmax]]
    foreach row {array0 array1 compare} {
        set fixed_tracks($row) [shielded_track $row bias $xmax]
    }
    foreach row {newer_n newer_p older_n older_p} {
        set fixed_tracks($row) [spaced_track $row clock]
    }

    set y0 2.0
    foreach row $rows {
        set tracks($row) [assign_tracks $row]
        set base($row) $y0
        set channel($row) [expr {$y0 + $height($row) + 0.5}]
        set y0 [expr {$channel($row) + [llength $tracks($row)] * $track_pitch + 1.8}]
    }
    set ytop [expr {$y0 - 1.0}]

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------
    load pi6
    units internal
    drc off
    set cap_windows {}
    foreach row $rows {
        draw_row $row $row_kind($row) $base($row) $row_elements($row)
    }
    foreach row $rows {
        draw_channel $row $channel($row) $tracks($row)
    }

    # spines
    foreach net [lsort [array names spine]] {
        set rungs [lsort -real $spine_rungs($net)]
        set x [lindex $spine($net) 0]
        set bottom [expr {[lindex $rungs 0] - 0.2}]
        set top [expr {[lindex $rungs end] + 0.2}]
        rect m4 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] $top
        foreach y $rungs {via3 $x $y}
    }

    # supply straps
    rect m4 [lindex $strap_vss 0] 0.0 [lindex $strap_vss 1] $ytop
    rect m4 [lindex $strap_vdd 0] 0.0 [lindex $strap_vdd 1] $ytop

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    # A signal port is labelled at the outer end of its track, the right-hand
    # clocks at the right end. A track that ends on a via is lengthened so
    # the label sits on plain metal.
    set index 0
    foreach port {CKI CKIB CKQ CKQB C5 C4 C3 C2 C1 C0 OUTP OUTN VDD VSS} {
        incr index
        if {$port eq "VDD" || $port eq "VSS"} {
            set strap [expr {$port eq "VDD" ? $strap_vdd : $strap_vss}]
            set x1 [lindex $strap 0]
            set x2 [lindex $strap 1]
            box values [grid $x1] [grid [expr {$ytop - 1.0}]] [grid $x2] [grid $ytop]
            label $port c metal4
        } else {
            if {$port in {CKQ CKQB}} {
                set piece [lindex [lsort -real -index 1 $pieces($port)] end]
                set x [expr {[lindex $piece 1] - 0.2}]
            } elseif {$port in {CKI CKIB}} {
                set piece [lindex [lsort -real -index 0 $pieces($port)] 0]
                set x [expr {[lindex $piece 0] + 0.2}]
            } else {
                set piece [lindex [lsort -real -index 0 $pieces($port)] 0]
                set x [expr {[lindex $piece 0] - 0.35}]
                set y [lindex $piece 2]
                rect m3 [expr {$x - 0.25}] [expr {$y - 0.17}] [lindex $piece 0] [expr {$y + 0.17}]
            }
            set y [lindex $piece 2]
            box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
            label $port c metal3
        }
        port make $index
    }

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------
    select top cell
    gds write build/gds/pi6.gds
} message]} {
    puts stderr "pi6.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
