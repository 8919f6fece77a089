# procedures shared by the layout scripts of the leaves; each script sources this
# file from the project root, draws one cell and writes build/layout/CELL.gds

set out build/layout
set cells {}

# routing grid
set pitch 0.6
set spine_pitch 1.2

proc um {v} {
    format %.3fum [expr {round($v * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# metal1 overlaps the via by 0.03 on every side, because Magic's check of a GDS
# that holds the fill keep-out wants it all round
proc cut1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cut2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc cut3 {x y} {
    box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

proc device {type w l nf} {
    global cells
    set key [list $type $w $l $nf]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
            w $w l $l nf $nf guard 0]
    }
    return [dict get $cells $key]
}

proc place {cell x y {orientation {}}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell {*}$orientation child 0 0
}

# finger pitch as the generator draws it
proc finger {l nf} {
    expr {($nf > 1 && $l < 0.185 ? 0.185 : $l) + 0.29}
}

proc row_width {l units gap} {
    set width [expr {-$gap}]
    foreach unit $units {
        set nf [lindex $unit 0]
        set width [expr {$width + $nf * [finger $l $nf] + 0.29 + $gap}]
    }
    return $width
}

# unit patterns
proc alternate {a b n} {
    set units {}
    for {set i 0} {$i < $n} {incr i} {
        lappend units [expr {$i % 2 ? $b : $a}]
    }
    return $units
}

proc mirrored {half} {
    concat $half [lreverse $half]
}

proc swapped {units a b} {
    lmap unit $units {
        if {$unit eq $a} {set b} elseif {$unit eq $b} {set a} else {set unit}
    }
}

proc interleave {a b n} {
    if {$n % 2} {
        return [alternate $a $b [expr {2 * $n}]]
    }
    mirrored [alternate $a $b $n]
}

# ABBA ABBA ..., n units of each; an odd n leaves the centroids a tenth of a
# unit apart, which the swapped row of a pair cancels
proc abba {a b n} {
    set units {}
    for {set i 0} {$i < 2 * $n} {incr i} {
        lappend units [expr {(($i + 1) / 2) % 2 ? $b : $a}]
    }
    return $units
}

# n units of each with the best centroid one row allows
proc centroid {a b n} {
    if {$n % 2} {
        return [abba $a $b $n]
    }
    mirrored [alternate $a $b $n]
}

proc with_dummies {units w} {
    concat [list [list 1 - - - $w]] $units [list [list 1 - - - $w]]
}

# each net of a row has a metal2 track, which meets the metal3 spines of its
# net or a strap drawn by hand
proc track {net y xs} {
    global spines joints straps
    set ends $xs
    if {[dict exists $spines $net]} {
        foreach x [dict get $spines $net] {
            lappend ends $x
            lappend joints [list $net $x $y]
        }
    }
    if {[dict exists $straps $net]} {
        lappend ends [dict get $straps $net]
    }
    set ends [lsort -real $ends]
    rect m2 [expr {[lindex $ends 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $ends end] + 0.3}] [expr {$y + 0.15}]
}

proc tap_strip {type y half} {
    set x0 [expr {-$half}]
    set x1 $half
    if {$type eq "pfet"} {
        set diff nsd
        set contact nsc
    } else {
        set diff psd
        set contact psc
    }
    rect $diff $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect li [expr {$x0 + 0.1}] [expr {$y - 0.17}] [expr {$x1 - 0.1}] [expr {$y + 0.17}]
    rect $contact [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    rect m1 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    set xs {}
    for {set x [expr {$x0 + 1}]} {$x < $x1 - 0.5} {set x [expr {$x + 5}]} {
        cut1 $x $y
        lappend xs $x
    }
    return $xs
}

# source and drain tracks below a row from ybase up, and the centre line of its devices
proc tracks_below {ybase sdnets wmax gpc} {
    global pitch
    set k [llength $sdnets]
    set y {}
    for {set j 0} {$j < $k} {incr j} {
        dict set y [lindex $sdnets $j] [expr {$ybase + 0.5 + $j * $pitch}]
    }
    list $y [expr {$ybase + 0.5 + ($k - 1) * $pitch + 0.565 + $wmax / 2.0 + $gpc}]
}

# gate tracks above a row centred on yc, and the line of its tap strip
proc gate_tracks {yc gatenets wmax gpc} {
    global pitch
    set gy {}
    set ygate [expr {$yc + $wmax / 2.0 + $gpc}]
    for {set j 0} {$j < [llength $gatenets]} {incr j} {
        dict set gy [lindex $gatenets $j] [expr {$ygate + 0.565 + $j * $pitch}]
    }
    list $gy [expr {$ygate + 0.565 + ([llength $gatenets] - 1) * $pitch + 0.7}]
}

# metal1 from a device's gate contact at yg up to its gate track at g
proc gate_stub {xc yg g} {
    rect m1 [expr {$xc - 0.13}] $yg [expr {$xc + 0.13}] [expr {$g + 0.18}]
    cut1 $xc $g
}

# a row of units {nf drain gate source w}, a dummy being {nf - - - w}, from
# ybase up to its tap strip; source and drain tracks lie over the diffusion, or
# below the row where the devices are too narrow to hold them; option
# lower_tap adds a second tap strip under the devices
proc place_row {name type l units sdnets gatenets bulk {below 0} {options {}}} {
    global ybase pitch tracks last_well boxes
    set well [list $type $bulk]
    set start $ybase
    if {[info exists last_well] && $last_well ne $well} {
        set ybase [expr {$ybase + 2.5}]
    }
    set last_well $well
    set bottom $ybase
    set gap [expr {$below ? 1.5 : 1.0}]
    if {"lower_tap" in $options} {
        set ylow [expr {$ybase + 0.5}]
        set ybase [expr {$ybase + 1.3}]
    }

    set wmax 0
    set wmin 100
    foreach unit $units {
        set wmax [expr {max($wmax, [lindex $unit 4])}]
        set wmin [expr {min($wmin, [lindex $unit 4])}]
    }
    set gpc [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set k [llength $sdnets]
    set y {}
    if {$below} {
        lassign [tracks_below $ybase $sdnets $wmax $gpc] y yc
    } else {
        # tracks close up to stay over the narrowest diffusion
        set p [expr {min($pitch, floor(($wmin - 0.26) / max(1, $k - 1) * 200) / 200)}]
        set yc [expr {$ybase + $wmax / 2.0 + $gpc + 0.35}]
        for {set j 0} {$j < $k} {incr j} {
            dict set y [lindex $sdnets $j] [expr {$yc + ($j - ($k - 1) / 2.0) * $p}]
        }
    }
    lassign [gate_tracks $yc $gatenets $wmax $gpc] gy ytap

    set xs {}
    set half [expr {[row_width $l $units $gap] / 2}]
    set x [expr {-$half}]
    foreach unit $units {
        lassign $unit nf drain gate source w
        set d [finger $l $nf]
        set xc [expr {$x + ($nf * $d + 0.29) / 2}]
        set x [expr {$x + $nf * $d + 0.29 + $gap}]
        place [device $type $w $l $nf] $xc $yc
        set x0 [expr {$xc - $nf * $d / 2}]

        # dummies tie drain, source and gate to the tap
        if {$drain eq "-"} {
            rect m1 [expr {$x0 - 0.115}] [expr {$yc - $w / 2.0 + 0.15}] [expr {$x0 + $nf * $d + 0.115}] $ytap
            continue
        }

        for {set i 0} {$i <= $nf} {incr i} {
            set net [expr {$i % 2 ? $drain : $source}]
            set xi [expr {$x0 + $i * $d}]
            set yn [dict get $y $net]
            if {$below} {
                # jog outwards clear of the gate contact, then down
                set xr [expr {$xi + ($i ? 0.45 : -0.45)}]
                rect m1 [expr {min($xi, $xr) - 0.13}] [expr {$yc - 0.13}] [expr {max($xi, $xr) + 0.13}] [expr {$yc + 0.13}]
                rect m1 [expr {$xr - 0.13}] [expr {$yn - 0.16}] [expr {$xr + 0.13}] [expr {$yc + 0.13}]
                set xi $xr
            }
            cut1 $xi $yn
            dict lappend xs $net $xi
        }

        set yg [expr {$yc + $w / 2.0 + $gpc}]

        # the unused lower gate contact of a short gate is under the metal1 minimum area
        if {$l < 0.4} {
            set yb [expr {$yc - $w / 2.0 - $gpc}]
            set hw [expr {max(0.145, $l / 2.0 - 0.02)}]
            rect m1 [expr {$xc - $hw}] [expr {$yb - 0.215}] [expr {$xc + $hw}] [expr {$yb + 0.115}]
        }
        if {$nf > 1} {
            rect m1 [expr {$x0 + 0.165}] [expr {$yg - 0.115}] [expr {$x0 + $nf * $d - 0.165}] [expr {$yg + 0.115}]
        }
        gate_stub $xc $yg [dict get $gy $gate]
        dict lappend xs $gate $xc
    }

    dict for {net yn} $y {
        track $net $yn [dict get $xs $net]
        dict set tracks $name $net $yn
    }
    dict for {net yn} $gy {
        track $net $yn [dict get $xs $net]
    }
    track $bulk $ytap [tap_strip $type $ytap [expr {$half + 0.5}]]
    dict set tracks $name tap $ytap
    if {[info exists ylow]} {
        track $bulk $ylow [tap_strip $type $ylow [expr {$half + 0.5}]]
        dict set tracks $name lower_tap $ylow
    }

    set ybase [expr {$ytap + 0.5}]
    if {$type eq "pfet"} {
        rect nwell [expr {-$half - 1.5}] $bottom [expr {$half + 1.5}] $ybase
    }
    dict set boxes $name well [list [expr {-$half - 1.5}] $bottom [expr {$half + 1.5}] $ybase]
    dict set boxes $name span [list [expr {-$half - 1.5}] $start [expr {$half + 1.5}] $ybase]
}

# a tap bar along a centre line, horizontal or vertical, squared at its ends so
# that bars meet cleanly at a corner
proc tap_bar {type xa ya xb yb} {
    set diff [expr {$type eq "pfet" ? "nsd" : "psd"}]
    set contact [expr {$type eq "pfet" ? "nsc" : "psc"}]
    foreach {layer h} [list $diff 0.25 li 0.17 $contact 0.085 mcon 0.085 m1 0.2] {
        rect $layer [expr {min($xa, $xb) - $h}] [expr {min($ya, $yb) - $h}] \
            [expr {max($xa, $xb) + $h}] [expr {max($ya, $yb) + $h}]
    }
}

# substrate ring around a well, tied to vss by metal2 tracks along its lower
# and upper sides
proc substrate_ring {box space} {
    lassign $box x0 y0 x1 y1
    set x0 [expr {$x0 - $space}]
    set y0 [expr {$y0 - $space}]
    set x1 [expr {$x1 + $space}]
    set y1 [expr {$y1 + $space}]
    tap_bar nfet $x0 $y0 $x1 $y0
    tap_bar nfet $x0 $y1 $x1 $y1
    tap_bar nfet $x0 $y0 $x0 $y1
    tap_bar nfet $x1 $y0 $x1 $y1
    foreach y [list $y0 $y1] {
        set xs {}
        for {set x [expr {$x0 + 1}]} {$x < $x1 - 0.5} {set x [expr {$x + 5}]} {
            cut1 $x $y
            lappend xs $x
        }
        track vss $y $xs
    }
    list $x0 $y0 $x1 $y1
}

proc fill_block {x0 y0 x1 y1} {
    global keepout
    lappend keepout [list $x0 $y0 $x1 $y1]
}

# the fill keep-out goes to a GDS of its own, CELL_keepout, on the cell's
# origin; Magic reads it back as obstructions on metal 1 to 5, which shield
# the wiring from the substrate in its extraction and would hide most of the
# cell's capacitance (gs_ota: 748 fF instead of 1243 fF)
proc write_keepout {name} {
    global keepout out
    load ${name}_keepout
    # the kit's startup locks fillblock, and a locked type paints nothing
    tech unlock fillblock
    foreach box $keepout {
        rect fillblock {*}$box
    }
    gds write $out/${name}_keepout.gds
}

proc strap {x args} {
    set ys [lsort -real $args]
    rect m3 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.3}] [expr {[lindex $ys end] + 0.3}]
}

# the spines of each pair of nets reach down as far as the lower of the two,
# because the n-side rows sit above the p-side rows
proc balance {args} {
    global joints spines reach
    foreach pair $args {
        set low {}
        foreach joint $joints {
            lassign $joint net x y
            if {$net in $pair} {
                lappend low $y
            }
        }
        set y [lindex [lsort -real $low] 0]
        foreach net $pair {
            foreach x [dict get $spines $net] {
                lappend reach [list $net $x $y]
            }
        }
    }
}

# spines run from their lowest joint to their highest joint or reach
proc draw_spines {ports} {
    global joints reach
    set ends {}
    foreach joint [concat $joints $reach] {
        lassign $joint net x y
        dict lappend ends [list $net $x] $y
    }
    dict for {key ys} $ends {
        lassign $key net x
        strap $x {*}$ys
    }
    foreach joint $joints {
        lassign $joint net x y
        cut2 $x $y
    }

    # ports on the first spine of each net
    set index 1
    foreach net $ports {
        foreach key [dict keys $ends] {
            lassign $key name x
            if {$name ne $net} continue
            set yl [lindex [lsort -real [dict get $ends $key]] 0]
            box values [um [expr {$x - 0.3}]] [um [expr {$yl - 0.3}]] [um [expr {$x + 0.3}]] [um [expr {$yl + 0.3}]]
            label $net c metal3
            port make $index
            break
        }
        incr index
    }
}

proc new_cell {name} {
    global joints reach spines straps tracks boxes keepout ybase last_well
    unset -nocomplain last_well
    load $name
    set keepout {}
    set joints {}
    set reach {}
    set spines {}
    set straps {}
    set tracks {}
    set boxes {}
    set ybase 0
}

proc spine_columns {xhalf left right} {
    global spines spine_pitch
    set i 0
    foreach net $left {
        dict lappend spines $net [expr {-$xhalf - 2 - $i * $spine_pitch}]
        incr i
    }
    set i 0
    foreach net $right {
        dict lappend spines $net [expr {$xhalf + 2 + $i * $spine_pitch}]
        incr i
    }
}

proc widest {rows} {
    set xhalf 0
    foreach row $rows {
        lassign $row name type l units sdnets gatenets bulk below
        set gap [expr {$below eq "1" ? 1.5 : 1.0}]
        set xhalf [expr {max($xhalf, [row_width $l $units $gap] / 2)}]
    }
    expr {ceil($xhalf) + 1}
}

# both plates go down on metal4 to metal3 spines; the generator puts the bottom
# plate's via3 on the east side, so the n side is flipped to mirror the p side
proc mim_plan {w x top bottom} {
    global spines
    set flip [expr {$x < 0 ? 1 : -1}]
    dict lappend spines $top [expr {$x - $flip * 0.73}]
    dict lappend spines $bottom [expr {$x + $flip * ($w / 2.0 + 0.67)}]
}

proc mim_place {w x y top bottom} {
    global reach
    set flip [expr {$x < 0 ? 1 : -1}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
    place $cell $x $y [expr {$flip < 0 ? "h" : ""}]
    set ylow [expr {$y - $w / 2.0 - 2}]
    set xt [expr {$x - $flip * 0.73}]
    set xb [expr {$x + $flip * ($w / 2.0 + 0.67)}]
    rect m4 [expr {$xt - 0.3}] [expr {$ylow - 0.25}] [expr {$xt + 0.3}] $y
    rect m4 [expr {$xb - 0.24}] [expr {$ylow - 0.25}] [expr {$xb + 0.24}] $y
    cut3 $xt $ylow
    cut3 $xb $ylow
    lappend reach [list $top $xt $ylow] [list $bottom $xb $ylow]
}


# runs a cell's drawing procedure; a Tcl error ends Magic with status 1, since
# Magic itself exits 0 after a failed script
proc run_draw {procedure} {
    if {[catch {$procedure} message]} {
        puts stderr "layout: $message"
        puts stderr $::errorInfo
        exit 1
    }
    exit 0
}
