# gs_cmfb: the switched-capacitor common-mode feedback, drawn from the kit's device generators
source layout/lib.tcl

# gs_cmfb groups: units a device, fingers a unit, finger width, length
set switch  {2 1 5 0.15}
set pswitch {2 1 3 0.15}
set cswitch {1 1 1 0.15}
set vctlswitch {1 1 4 0.15}
set vctl0switch {1 1 7 0.15}
set small   {1 1 0.42 1}
set sense   6.92
set refresh 13.99

proc draw_cmfb {} {
    global switch pswitch cswitch vctlswitch vctl0switch small sense refresh out

    new_cell gs_cmfb

    # the n side mirrors the p side, which uses refp1, refp2 and outp; nfets
    # first, then pfets
    set rows {}
    foreach {type g1 g2 size rail} [list nfet c1 c2 $switch vss pfet c1b c2b $pswitch vdd] {
        foreach side {p n} {
            set units {}
            foreach {gate net ref} [list $g1 vcmo ref${side}1 $g1 vctl0 ref${side}2 \
                                        $g2 out$side ref${side}1 $g2 vctl ref${side}2] {
                if {$net eq "vctl" && $type eq "pfet"} {
                    lassign $vctlswitch n nf w l
                } elseif {$net eq "vctl0" && $type eq "pfet"} {
                    lassign $vctl0switch n nf w l
                } else {
                    lassign [expr {$net in {vctl vctl0} ? $cswitch : $size}] n nf w l
                }
                lappend units {*}[lrepeat $n [list $nf $ref $gate $net $w]]
            }
            if {$side eq "n"} {
                set units [lreverse $units]
            }
            lappend rows [list [string index $type 0]switch_$side $type $l $units \
                [list ref${side}1 vcmo out$side vctl vctl0 ref${side}2] [list $g1 $g2] $rail 1]
        }
    }

    # power-down inverter and clamps
    lassign $small n nf w l
    set rows [linsert $rows 0 [list pdn nfet $l [list [list $nf pdb pd vss $w]] {vss pdb} pd vss 1]]
    set units [list [list $nf pdb pd vdd $w] [list $nf vctl pdb vdd $w] \
        [list $nf outp pdb vdd $w] [list $nf outn pdb vdd $w]]
    lappend rows [list pdp pfet $l $units {vdd pdb vctl outp outn} {pd pdb} vdd 1]

    # Cr outside, Cc inside, mirrored about the middle
    set xc [expr {1 + $sense / 2.0 + 0.93}]
    set xr [expr {$xc + $sense / 2.0 + 0.93 + 2 + $refresh / 2.0 + 0.93}]
    set caps [list \
        [list $refresh -$xr refp2 refp1] [list $sense -$xc vctl outp] \
        [list $sense $xc vctl outn] [list $refresh $xr refn2 refn1]]
    foreach cap $caps {
        mim_plan {*}$cap
    }
    set xhalf [expr {$xr + $refresh / 2.0 + 1.5}]
    spine_columns $xhalf {vdd vss vcmo vctl0 c1 c1b pd pdb} {vdd vss vcmo vctl0 c2 c2b}

    foreach row $rows {
        place_row {*}$row
    }

    global ybase boxes
    set ycap [expr {$ybase + 3 + $refresh / 2.0}]
    foreach cap $caps {
        lassign $cap w x top bottom
        mim_place $w $x [expr {$ycap - ($refresh - $w) / 2.0}] $top $bottom
    }
    balance {outp outn} {refp1 refn1} {refp2 refn2}

    # fill keep-out over the rows and the capacitors
    dict for {name box} $boxes {
        lassign [dict get $box span] x0 y0 x1 y1
        fill_block [expr {$x0 - 1}] $y0 [expr {$x1 + 1}] $y1
    }
    set top [expr {$ycap + $refresh / 2.0 + 1}]
    fill_block [expr {-$xr - $refresh / 2.0 - 2}] [expr {$ycap - $refresh / 2.0 - 3}] \
        [expr {$xr + $refresh / 2.0 + 2}] $top

    draw_spines {vdd vss outp outn vctl vcmo vctl0 c1 c1b c2 c2b pd}
    gds write $out/gs_cmfb.gds
    write_keepout gs_cmfb
}


run_draw draw_cmfb
