# gs_caps: the sampling and feedback capacitor arrays, one row a side between rows of dummies
source layout/lib.tcl

# unit side in um, the gap between plates and the unit pitch
set unit 10.78
set gap 1.2

# one row a side, a dummy at each end; every group is centred on the row, and gain 8's lone
# feedback unit sits half a pitch off it
set row_units {d c b a c f1 f2 c a b c d}

# top and bottom plate nets of each unit kind on the p side
set plates {
    a  {topp  botp}
    b  {topbp botbp}
    c  {topcp botcp}
    f1 {topp  outp}
    f2 {topfp outp}
    d  {vss   vss}
}

# channels: summing nets above each row on metal3, driven nets below it on metal2, in order
# outwards from the row, each summing track with its distance from the one before. Group c's
# track is outermost and set apart, because at gains 1 and 2 it idles at vcmi and its coupling
# loads the summing node. Each summing track spans only its own units.
set top_tracks {topfp 1.6 topp 1.6 topbp 1.6 topcp 3.0 vss 1.6}
set bottom_tracks {botp outp botbp botcp}
set bottom_pitch 1.0
set track_width 0.4

proc side_net {net side} {
    if {$net eq "vss"} {
        return vss
    }
    return [string range $net 0 end-1]$side
}

# the generator draws the top plate's metal4 west of centre and the bottom plate's via3 strip on
# the east side; a unit flipped east to west puts its strip next to its neighbour's, so between
# units strips face strips and top plates face top plates
proc unit_cell {} {
    global unit
    magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit l $unit
}

# getcell takes one orientation word
proc orientation {flip dir} {
    if {$flip < 0 && $dir < 0} {
        return 180
    } elseif {$flip < 0} {
        return h
    } elseif {$dir < 0} {
        return v
    }
    return {}
}

# plate geometry of the generated unit, relative to its origin, unflipped
set plate_half_y [expr {$unit / 2.0 + 0.2}]
set top_half_y [expr {$unit / 2.0 - 0.195}]
set top_x -0.73

# one row of units centred on y0; dir is +1 when the summing channel lies above the row
proc draw_row {y0 dir side} {
    global row_units plates unit gap plate_half_y top_half_y top_x
    global top_tracks bottom_tracks bottom_pitch track_width row_extent tracks
    set cell [unit_cell]
    set pitch [expr {$unit + 1.86 + $gap}]
    set n [llength $row_units]
    set x_first [expr {-($n - 1) * $pitch / 2.0}]
    set row_extent [list [expr {$x_first - $pitch / 2.0}] [expr {-$x_first + $pitch / 2.0}]]

    # channel track positions
    set y_shield [expr {$y0 + $dir * ($plate_half_y + 1.2 + 0.3)}]
    set y_top {}
    set y $y_shield
    foreach {net space} $top_tracks {
        set y [expr {$y + $dir * $space}]
        dict set y_top $net $y
    }
    set y_outer [dict get $y_top vss]
    dict unset y_top vss
    set y_bottom {}
    set k 0
    foreach net $bottom_tracks {
        dict set y_bottom $net [expr {$y0 - $dir * ($plate_half_y + 1.0 + $k * $bottom_pitch)}]
        incr k
    }
    set y_vss [expr {$y0 - $dir * ($plate_half_y + 1.0 + $k * $bottom_pitch)}]

    set spans {}
    set i 0
    foreach kind $row_units {
        set x [expr {$x_first + $i * $pitch}]
        set flip [expr {$i % 2 ? -1 : 1}]
        set orientation [orientation $flip $dir]
        place $cell $x $y0 $orientation
        lassign [dict get $plates $kind] top bottom

        # top plate up to its track, or to the shield for a dummy
        set xt [expr {$x + $flip * $top_x}]
        set y_from [expr {$y0 + $dir * ($top_half_y - 0.5)}]
        set y_to [expr {$top eq "vss" ? $y_shield : [dict get $y_top $top]}]
        rect m4 [expr {$xt - 0.25}] [expr {min($y_from, $y_to)}] [expr {$xt + 0.25}] [expr {max($y_from, $y_to)}]
        cut3 $xt $y_to
        dict lappend spans $top $xt

        # bottom plate down to its track on metal3, with a via2 to the metal2 track
        set y_from [expr {$y0 - $dir * ($plate_half_y - 0.5)}]
        set y_to [expr {$bottom eq "vss" ? $y_vss : [dict get $y_bottom $bottom]}]
        rect m3 [expr {$x - 0.25}] [expr {min($y_from, $y_to) - 0.2}] [expr {$x + 0.25}] [expr {max($y_from, $y_to) + 0.2}]
        cut2 $x $y_to
        incr i
    }

    # tracks run past both ends of the row, where the vss straps and the ports are
    lassign $row_extent x0 x1
    set x0 [expr {$x0 - 3}]
    set x1 [expr {$x1 + 3}]
    set h [expr {$track_width / 2.0}]
    rect m3 $x0 [expr {$y_shield - 0.3}] $x1 [expr {$y_shield + 0.3}]
    rect m3 $x0 [expr {$y_outer - 0.3}] $x1 [expr {$y_outer + 0.3}]
    dict for {net y} $y_top {
        set xs [lsort -real [dict get $spans $net]]
        set xa [expr {[lindex $xs 0] - 1}]
        rect m3 $xa [expr {$y - $h}] [expr {[lindex $xs end] + 1}] [expr {$y + $h}]
        dict set tracks [side_net $net $side] [list m3 $y $xa]
    }
    dict for {net y} $y_bottom {
        rect m2 $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
        dict set tracks [side_net $net $side] [list m2 $y [expr {$x0 + 0.4}]]
    }
    rect m2 $x0 [expr {$y_vss - 0.3}] $x1 [expr {$y_vss + 0.3}]
    return [list $y_shield $y_outer $y_vss]
}

# a row of dummies beyond the summing channel, both plates on the outer vss track
proc draw_dummy_row {y0 dir y_track} {
    global row_units unit gap plate_half_y top_half_y top_x
    set cell [unit_cell]
    set pitch [expr {$unit + 1.86 + $gap}]
    set n [llength $row_units]
    set x_first [expr {-($n - 1) * $pitch / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x_first + $i * $pitch}]
        set flip [expr {$i % 2 ? -1 : 1}]
        set orientation [orientation $flip $dir]
        place $cell $x $y0 $orientation
        set xt [expr {$x + $flip * $top_x}]
        set y_from [expr {$y0 - $dir * ($top_half_y - 0.5)}]
        rect m4 [expr {$xt - 0.25}] [expr {min($y_from, $y_track)}] [expr {$xt + 0.25}] [expr {max($y_from, $y_track)}]
        cut3 $xt $y_track
        set y_from [expr {$y0 - $dir * ($plate_half_y - 0.5)}]
        rect m3 [expr {$x + 3 - 0.25}] [expr {min($y_from, $y_track)}] [expr {$x + 3 + 0.25}] [expr {max($y_from, $y_track)}]
    }
}

proc draw_caps {} {
    global out plate_half_y row_extent tracks
    new_cell gs_caps
    set tracks {}

    # the p row above the n row, driven channels facing each other in the middle
    set channel [expr {$plate_half_y + 1.0 + 4 * 1.0}]
    set y_p [expr {$channel + 0.6}]
    set y_n [expr {-$y_p}]
    lassign [draw_row $y_p 1 p] shield_p outer_p vss_p
    lassign [draw_row $y_n -1 n] shield_n outer_n vss_n
    set dummy_offset [expr {$plate_half_y + 1.2 + 0.3}]
    draw_dummy_row [expr {$outer_p + $dummy_offset}] 1 $outer_p
    draw_dummy_row [expr {$outer_n - $dummy_offset}] -1 $outer_n

    # vss straps on metal4 at both ends join the shields, the outer tracks and the middle track
    lassign $row_extent x0 x1
    foreach x [list [expr {$x0 - 1.5}] [expr {$x1 + 1.5}]] {
        rect m4 [expr {$x - 0.4}] [expr {$outer_n - 0.3}] [expr {$x + 0.4}] [expr {$outer_p + 0.3}]
        foreach y [list $shield_p $outer_p $shield_n $outer_n] {
            cut3 $x $y
        }
        foreach y [lsort -unique [list $vss_p $vss_n]] {
            rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
            cut2 $x $y
            cut3 $x $y
        }
    }

    # substrate tap under the middle vss tracks, since the cell has no other
    tap_bar nfet $x0 0 $x1 0
    for {set x [expr {$x0 + 2}]} {$x < $x1 - 1} {set x [expr {$x + 10}]} {
        cut1 $x 0
        rect m2 [expr {$x - 0.3}] [expr {$vss_n - 0.3}] [expr {$x + 0.3}] [expr {$vss_p + 0.3}]
    }

    # ports at the west ends of the tracks
    set index 1
    foreach net {botp botn topp topn outp outn botbp botbn botcp botcn topbp topbn topcp topcn topfp topfn} {
        lassign [dict get $tracks $net] layer y xa
        set x [expr {$xa + 0.3}]
        box values [um [expr {$x - 0.3}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.3}]] [um [expr {$y + 0.2}]]
        label $net c [expr {$layer eq "m3" ? "metal3" : "metal2"}]
        port make $index
        incr index
    }
    box values [um [expr {$x0 - 1.9}]] [um [expr {$vss_p - 0.2}]] [um [expr {$x0 - 1.1}]] [um [expr {$vss_p + 0.2}]]
    label vss c metal4
    port make $index

    gds write $out/gs_caps.gds
}

run_draw draw_caps
