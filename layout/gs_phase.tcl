# gs_phase: the switch phase generator, drawn from the kit's device generators
source layout/lib.tcl

# pins in the schematic's order; outputs leave the cell at its upper edge,
# which faces gs_switch and gs_cmfb, inputs at its western edge
set ports {vdd vss phi1 phi2 pd cfrst ps psb pa pab pr prb c1 c1b c2 c2b
    gain1 gain0 enb enbb enc encb enf enfb vbp vbn}
set inputs {vdd vss phi1 phi2 pd cfrst gain1 gain0 vbp vbn}

# rows from the bottom up, units {drain gate source w l}, then the order of
# the source and drain tracks and of the gate tracks where it matters; each
# gate's devices side by side, its nfets and pfets in neighbouring rows
set rows {
    {decode_p pfet vdd {
        {enbb gain1 ebbs 0.42 0.5} {ebbs gain0 vdd 0.42 0.5} {enb enbb vdd 0.42 0.5}
        {encb gain1 vdd 0.42 0.5} {enc encb vdd 0.42 0.5}
        {enf gain1 vdd 0.42 0.5} {enf gain0 vdd 0.42 0.5} {enfb enf vdd 0.42 0.5}}}
    {decode_n nfet vss {
        {enbb gain1 vss 0.42 0.5} {enbb gain0 vss 0.42 0.5} {enb enbb vss 0.42 0.5}
        {encb gain1 vss 0.42 0.5} {enc encb vss 0.42 0.5}
        {enf gain1 efs 0.42 0.5} {efs gain0 vss 0.42 0.5} {enfb enf vss 0.42 0.5}}}
    {chain_a nfet vss {
        {d1t2 vdd d1t3 0.42 10} {d1t3 vdd vss 0.42 10}}}
    {chain_b nfet vss {
        {d1s vdd d1t1 0.42 10} {d1t1 vdd d1t2 0.42 10}}}
    {gate_n nfet vss {
        {pdb pd vss 0.42 0.5}
        {a1 phi1 a1s 0.42 0.5} {a1s pdb vss 0.42 0.5}
        {d1 a1 d1s 0.42 0.5} {a1d d1 vss 0.42 2} {c1i a1 vss 0.42 0.5}
        {a2 phi2 a2s 0.42 0.5} {a2s pdb vss 0.42 0.5} {p2 a2 vss 0.42 0.5}
        {r0 cfrst r0s 0.42 0.5} {r0s pdb vss 0.42 0.5}}
        {a2s a2 p2 r0s r0 pdb a1s a1 c1i a1d vss d1 d1s} {d1}}
    {gate_p pfet vdd {
        {pdb pd vdd 0.42 0.5}
        {a1 phi1 vdd 0.42 0.5} {a1 pdb vdd 0.42 0.5}
        {d1 a1 vdd 0.42 0.5} {a1d d1 vdd 0.42 2} {c1i a1 vdd 0.42 0.5}
        {a2 phi2 vdd 0.42 0.5} {a2 pdb vdd 0.42 0.5} {p2 a2 vdd 0.42 0.5}
        {r0 cfrst vdd 0.42 0.5} {r0 pdb vdd 0.42 0.5}}
        {a2 p2 r0 pdb a1 c1i a1d vdd d1} {d1}}
    {cmfb_p pfet vdd {
        {c1b c1i vdd 2 0.5} {c1 c1b vdd 2 0.5}
        {c2b p2 vdd 2 0.5} {c2 c2b vdd 2 0.5}}}
    {cmfb_n nfet vss {
        {c1b c1i vss 1 0.5} {c1 c1b vss 1 0.5}
        {c2b p2 vss 1 0.5} {c2 c2b vss 1 0.5}}}
    {reset_n nfet vss {
        {prn a1 prns 0.42 0.5} {prns r0 vss 0.42 0.5}
        {prb prn vss 1 0.5} {pr prb vss 1 0.5}
        {psn a1 psns 0.42 0.5} {psns a1d vss 0.42 0.5}
        {psb psn vss 1 0.5} {ps psb vss 1 0.5}}}
    {reset_p pfet vdd {
        {prn a1 vdd 0.42 0.5} {prn r0 vdd 0.42 0.5}
        {prb prn vdd 2 0.5} {pr prb vdd 2 0.5}
        {psn a1 vdd 0.42 0.5} {psn a1d vdd 0.42 0.5}
        {psb psn vdd 2 0.5} {ps psb vdd 2 0.5}}}
    {amplify_p pfet vdd {
        {pan p2 vdd 0.42 0.5} {pan r0 vdd 0.42 0.5}
        {pa pan pas 0.42 0.5} {pas vbp vdd 0.42 4} {pax pan vdd 0.42 0.5}
        {pab pax vdd 2 0.5}}
        {pan pax pas vdd pa pab} {p2 pan pax r0 vbp}}
    {amplify_n nfet vss {
        {pan p2 pans 0.42 0.5} {pans r0 vss 0.42 0.5}
        {pa pan vss 1 0.5} {pax pan vss 0.42 0.5}
        {pab pax pabs 0.42 0.5} {pabs vbn vss 0.42 2}}
        {pans pan pax pabs vss pa pab} {p2 pan pax r0 vbn}}
}

proc column_free {taken from to low high} {
    foreach column [lrange $taken $from $to] {
        foreach span $column {
            if {[lindex $span 0] <= $high && $low <= [lindex $span 1]} {
                return 0
            }
        }
    }
    return 1
}

# nets in track order: those of the row's order first, the rest as met
proc row_nets {units {sdorder {}} {gateorder {}}} {
    set sdnets {}
    set gatenets {}
    foreach unit $units {
        lassign $unit drain gate source
        lappend sdnets $source $drain
        lappend gatenets $gate
    }
    list [lsort -unique -command [list by_order $sdorder $sdnets] $sdnets] \
        [lsort -unique -command [list by_order $gateorder $gatenets] $gatenets]
}

proc by_order {order met a b} {
    set ia [lsearch -exact $order $a]
    set ib [lsearch -exact $order $b]
    if {$ia < 0} {set ia [expr {[llength $order] + [lsearch -exact $met $a]}]}
    if {$ib < 0} {set ib [expr {[llength $order] + [lsearch -exact $met $b]}]}
    expr {$ia - $ib}
}

# centre of each unit, the row being centred on x = 0
proc unit_centres {units} {
    set x [expr {-[logic_width $units] / 2}]
    set centres {}
    foreach unit $units {
        set d [finger [lindex $unit 4] 1]
        lappend centres [expr {$x + ($d + 0.29) / 2}]
        set x [expr {$x + $d + 1.79}]
    }
    return $centres
}

proc logic_width {units} {
    set width -1.5
    foreach unit $units {
        set width [expr {$width + [finger [lindex $unit 4] 1] + 1.79}]
    }
    return $width
}

# one metal3 column a net that leaves its row, leaves the cell, or has both a
# source or drain track and a gate track in one row; nets whose rows do not
# overlap may share a column, each takes the free column nearest its devices,
# and vss and vdd take the outer two. The slow nets are placed first with the
# columns beside theirs left empty, because a few fF on both S2 gates delay
# the stage's settling by tens of ns
proc plan_spines {rows inputs ports slow} {
    global spines spine_pitch
    set top [llength $rows]
    set span {}
    set where {}
    set index 0
    set width 0
    foreach row $rows {
        lassign $row name type bulk units
        set width [expr {max($width, [logic_width $units] + 3)}]
        lassign [row_nets $units] sdnets gatenets
        foreach net [concat $sdnets $gatenets [list $bulk]] {
            dict lappend span $net $index
        }
        foreach net $sdnets {
            if {$net in $gatenets} {dict lappend span $net $index}
        }
        foreach unit $units x [unit_centres $units] {
            foreach net [lrange $unit 0 2] {
                dict lappend where $net $x
            }
        }
        incr index
    }

    set wanted {}
    dict for {net indices} $span {
        set low [tcl::mathfunc::min {*}$indices]
        set high [tcl::mathfunc::max {*}$indices]
        set output [expr {$net in $ports && $net ni $inputs}]
        if {$output} {set high $top}
        if {$net ni {vdd vss} && ($output || [llength $indices] > 1)} {
            set xs [dict get $where $net]
            lappend wanted [list $net $low $high [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
        }
    }

    # the most columns that any row crosses, so that a free one is always left
    set most 0
    for {set i -1} {$i <= $top} {incr i} {
        set crossing 0
        foreach entry $wanted {
            lassign $entry net low high
            if {$low <= $i && $i <= $high} {incr crossing}
        }
        set most [expr {max($most, $crossing)}]
    }
    set count [expr {max($most + 2 + 2 * [llength $slow], int($width / $spine_pitch))}]
    set taken [lrepeat $count {}]
    lset taken 0 [list [list -1 $top]]
    lset taken end [list [list -1 $top]]
    dict set spines vss [expr {-($count - 1) / 2.0 * $spine_pitch}]
    dict set spines vdd [expr {($count - 1) / 2.0 * $spine_pitch}]
    set first [lmap entry $wanted {expr {[lindex $entry 0] in $slow ? $entry : [continue]}}]
    set rest [lmap entry $wanted {expr {[lindex $entry 0] in $slow ? [continue] : $entry}}]
    foreach entry [concat $first [lsort -integer -index 1 $rest]] {
        lassign $entry net low high xwant
        set guard [expr {$net in $slow}]
        set best {}
        for {set i [expr {1 + $guard}]} {$i < $count - 1 - $guard} {incr i} {
            if {![column_free $taken [expr {$i - $guard}] [expr {$i + $guard}] $low $high]} continue
            set x [expr {($i - ($count - 1) / 2.0) * $spine_pitch}]
            if {$best eq {} || abs($x - $xwant) < abs($bestx - $xwant)} {
                set best $i
                set bestx $x
            }
        }
        if {$best eq {}} {
            error "no free column for $net"
        }
        for {set i [expr {$best - $guard}]} {$i <= $best + $guard} {incr i} {
            lset taken $i [concat [lindex $taken $i] [list [list $low $high]]]
        }
        dict set spines $net $bestx
    }
    expr {($count - 1) / 2.0 * $spine_pitch}
}

# place_row's layout with tracks below the devices, one finger a device and a
# length a device
proc logic_row {name type bulk units {sdorder {}} {gateorder {}}} {
    global ybase pitch last_well inputs xwest pins
    set well [list $type $bulk]
    if {[info exists last_well] && $last_well ne $well} {
        set ybase [expr {$ybase + 2.5}]
    }
    set last_well $well
    set bottom $ybase
    lassign [row_nets $units $sdorder $gateorder] sdnets gatenets

    set wmax 0
    foreach unit $units {
        set wmax [expr {max($wmax, [lindex $unit 3])}]
    }
    set gpc [expr {$type eq "pfet" ? 0.32 : 0.275}]
    lassign [tracks_below $ybase $sdnets $wmax $gpc] y yc
    lassign [gate_tracks $yc $gatenets $wmax $gpc] gy ytap

    set xs {}
    set half [expr {[logic_width $units] / 2}]
    foreach unit $units xc [unit_centres $units] {
        lassign $unit drain gate source w l
        set d [finger $l 1]
        place [device $type $w $l 1] $xc $yc
        set x0 [expr {$xc - $d / 2}]

        # jog outwards clear of the lower gate contact, then down
        foreach net [list $source $drain] xi [list $x0 [expr {$x0 + $d}]] side {-1 1} {
            set yn [dict get $y $net]
            set xr [expr {$xi + $side * 0.45}]
            rect m1 [expr {min($xi, $xr) - 0.13}] [expr {$yc - 0.13}] [expr {max($xi, $xr) + 0.13}] [expr {$yc + 0.13}]
            rect m1 [expr {$xr - 0.13}] [expr {$yn - 0.16}] [expr {$xr + 0.13}] [expr {$yc + 0.13}]
            cut1 $xr $yn
            dict lappend xs $net $xr
        }

        set yg [expr {$yc + $w / 2.0 + $gpc}]
        gate_stub $xc $yg [dict get $gy $gate]
        dict lappend xs $gate $xc
    }

    dict for {net yn} $y {
        track $net $yn [dict get $xs $net]
    }
    dict for {net yn} $gy {
        set ends [dict get $xs $net]
        if {$net in $inputs && ![dict exists $pins $net]} {
            lappend ends $xwest
            dict set pins $net $yn
        }
        track $net $yn $ends
    }
    track $bulk $ytap [tap_strip $type $ytap [expr {$half + 0.5}]]

    set ybase [expr {$ytap + 0.5}]
    if {$type eq "pfet"} {
        rect nwell [expr {-$half - 1.5}] $bottom [expr {$half + 1.5}] $ybase
    }
}

proc draw_phase {} {
    global rows ports inputs reach spines ybase out xwest pins

    new_cell gs_phase
    set xhalf [plan_spines $rows $inputs $ports {pa pab}]
    foreach row $rows {
        set xhalf [expr {max($xhalf, [logic_width [lindex $row 3]] / 2 + 1.5)}]
    }
    set xhalf [expr {$xhalf + 0.9}]
    set xwest [expr {0.3 - $xhalf}]
    set pins {}
    foreach row $rows {
        logic_row {*}$row
    }

    # outputs and the rails on their columns, at the upper and lower edges;
    # the other inputs on their gate tracks, at the western edge
    set ybottom -0.5
    set ytop [expr {$ybase + 0.5}]
    foreach net {vdd vss} {
        lappend reach [list $net [dict get $spines $net] [expr {$ybottom + 0.3}]]
    }
    foreach net $ports {
        if {$net ni $inputs} {
            lappend reach [list $net [dict get $spines $net] [expr {$ytop - 0.3}]]
        }
    }
    draw_spines {}
    set index 1
    foreach net $ports {
        if {$net in {vdd vss}} {
            set x [dict get $spines $net]
            set y [expr {$ybottom + 0.3}]
            set layer metal3
        } elseif {$net in $inputs} {
            set x $xwest
            set y [dict get $pins $net]
            set layer metal2
        } else {
            set x [dict get $spines $net]
            set y [expr {$ytop - 0.3}]
            set layer metal3
        }
        set h [expr {$layer eq "metal2" ? 0.15 : 0.3}]
        box values [um [expr {$x - 0.3}]] [um [expr {$y - $h}]] [um [expr {$x + 0.3}]] [um [expr {$y + $h}]]
        label $net c $layer
        port make $index
        incr index
    }

    fill_block -$xhalf $ybottom $xhalf $ytop
    gds write $out/gs_phase.gds
    write_keepout gs_phase
}


run_draw draw_phase
