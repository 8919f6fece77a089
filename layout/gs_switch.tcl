# gs_switch: the transmission gates, drawn from the kit's device generators
source layout/lib.tcl

# finger widths: large gates (two fingers a device), small nfets, S3 nfet
set large 5
set small 0.42
set reset 1

proc twin {net} {
    regsub {p$} $net n
}

# p-side units {drain gate source w} of single-finger devices, then their
# mirror images on the n side
proc pair_units {specs} {
    set left {}
    set right {}
    foreach spec $specs {
        lassign $spec drain gate source w
        lappend left [list 1 $drain $gate $source $w]
        set right [linsert $right 0 [list 1 [twin $source] $gate [twin $drain] $w]]
    }
    concat $left $right
}

# the generator alternates the gate contacts of short multi-finger gates, and
# place_row joins the upper ones only, so the lower contact of the first finger
# is brought round the outer side of each device to the upper gate strap; the
# lower contacts of the dummies join their ties to the tap
proc join_gates {row base} {
    global large
    lassign $row name type l units sdnets gatenets bulk
    set gpc [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set yc [expr {$base + $large / 2.0 + $gpc + 0.35}]
    set ytop [expr {$yc + $large / 2.0 + $gpc}]
    set ybottom [expr {$yc - $large / 2.0 - $gpc}]
    set x [expr {-[row_width $l $units 1.0] / 2}]
    foreach unit $units {
        lassign $unit nf drain
        set d [finger $l $nf]
        set x0 [expr {$x + 0.145}]
        set x [expr {$x + $nf * $d + 1.29}]
        if {$drain eq "-"} {
            rect m1 [expr {$x0 - 0.115}] [expr {$ybottom - 0.215}] [expr {$x0 + $d + 0.115}] [expr {$yc - $large / 2.0 + 0.15}]
            continue
        }
        if {$nf == 1} continue
        set xg [expr {$x0 + $d / 2}]
        if {$x0 < 0} {
            set xj [expr {$x0 - 0.5}]
            set xs [expr {$x0 + 0.165}]
        } else {
            set xj [expr {$x0 + 2 * $d + 0.5}]
            set xs [expr {$x0 + 2 * $d - 0.165}]
        }
        rect m1 [expr {min($xj, $xg) - 0.13}] [expr {$ybottom - 0.115}] [expr {max($xj, $xg) + 0.13}] [expr {$ybottom + 0.115}]
        rect m1 [expr {$xj - 0.115}] [expr {$ybottom - 0.115}] [expr {$xj + 0.115}] [expr {$ytop + 0.115}]
        rect m1 [expr {min($xj, $xs) - 0.115}] [expr {$ytop - 0.115}] [expr {max($xj, $xs)}] [expr {$ytop + 0.115}]
    }
}

proc draw_switch {} {
    global large small reset spines out ybase boxes last_well

    new_cell gs_switch

    # summing-node rows at the bottom, the input and bottom-plate gates above
    # them and the output short at the top, so that the summing nodes stay
    # clear of the inputs and outputs
    set rows {}
    set units [list [list 1 vcmi prb topp $small] [list 1 topn prb vcmi $small]]
    lappend rows [list reset_p pfet 0.15 $units {topp topn vcmi} prb vdd 1]

    set units [pair_units [list [list topp enf topfp $small] [list topp enc topcp $small] \
        [list topp enb topbp $small] [list vcmi pr topp $reset]]]
    lappend rows [list top nfet 0.15 $units {topfp topfn topcp topcn topbp topbn vcmi topp topn} \
        {pr enb enc enf} vss 1]

    set units [pair_units [list [list vcmi enfb topfp $small] [list vcmi encb topcp $small] \
        [list vcmi enbb topbp $small]]]
    lappend rows [list top_clamp nfet 0.15 $units {vcmi topbp topbn topcp topcn topfp topfn} \
        {enbb encb enfb} vss 1]

    set units [pair_units [list [list vcmi encb botcp $small] [list vcmi enbb botbp $small]]]
    lappend rows [list bottom_clamp nfet 0.15 $units {vcmi botbp botbn botcp botcn} \
        {enbb encb} vss 1]

    # large gates, p side on the left, S2 as two mirrored halves on the axis;
    # the pfet row takes the tracks in reverse order
    set tracks {inp inn botp botn botbp botbn botcp botcn}
    foreach {type name gates} {nfet gates_n {ps enb pa enc} pfet gates_p {psb enbb pab encb}} {
        lassign $gates sample enable_b short enable_c
        set left [list [list 2 botcp $enable_c botp $large] [list 2 botbp $enable_b botp $large] \
            [list 2 inp $sample botp $large]]
        set right [lmap unit [lreverse $left] {
            lassign $unit nf drain gate source w
            list $nf [twin $drain] $gate [twin $source] $w
        }]
        set half [list 1 botn $short botp $large]
        set units [with_dummies [concat $left [list $half $half] $right] $large]
        lappend rows [list $name $type 0.15 $units $tracks $gates [expr {$type eq "pfet" ? "vdd" : "vss"}]]
        set tracks [lreverse $tracks]
    }

    # S4 as two mirrored halves
    set half [list 1 outn prb outp $large]
    lappend rows [list short_p pfet 0.15 [with_dummies [list $half $half] $large] {outp outn} prb vdd]
    set half [list 1 outn pr outp $large]
    lappend rows [list short_n nfet 0.15 [with_dummies [list $half $half] $large] {outn outp} pr vss]

    # signal spines over the rows, mirrored about the axis; nets whose rows do
    # not overlap share a column
    foreach {x nets} {1.2 {topp botp outp} 2.4 {topbp inp} 3.6 {topcp botbp} 4.8 {topfp botcp}} {
        foreach net $nets {
            dict lappend spines $net -$x
            dict lappend spines [twin $net] $x
        }
    }
    # the phase gates of the large rows meet their ports on the axis, two
    # tracks apart; the single-row mode gates take free places in columns of
    # other nets
    foreach {net x} {vcmi 0 ps 0 pa 0 psb 0 pab 0 enb -6.0 enc 6.0 enbb -7.2 encb 7.2
                     enf -7.2 enfb 1.2} {
        dict set spines $net $x
    }

    # pr and prb reach the summing nodes through S3, so their spines stand on
    # both sides to couple equally into topp and topn
    foreach {net x} {prb 8.4 pr 9.6 vss 10.8 vdd 12.0} {
        dict set spines $net [list -$x $x]
    }

    foreach row $rows {
        set base $ybase
        if {[info exists last_well] && $last_well ne [list [lindex $row 1] [lindex $row 6]]} {
            set base [expr {$base + 2.5}]
        }
        place_row {*}$row
        if {[lindex $row 7] ne "1"} {
            join_gates $row $base
        }
    }

    dict for {name box} $boxes {
        lassign [dict get $box span] x0 y0 x1 y1
        fill_block [expr {$x0 - 1}] $y0 [expr {$x1 + 1}] $y1
    }

    draw_spines {vdd vss inp inn botp botn topp topn outp outn vcmi ps psb pa pab pr prb
        botbp botbn botcp botcn topbp topbn topcp topcn topfp topfn enb enbb enc encb enf enfb}
    gds write $out/gs_switch.gds
    write_keepout gs_switch
}


run_draw draw_switch
