# gs_bias: reference mirrors, cascode gates, replica and cm ladder, drawn from the kit's device generators
source layout/lib.tcl

# rows as patterns of letters, each letter one unit {nf drain gate source w}; - and = are dummies

# master diode fingers R around their copies into the vbp and vbpc references
set master {- R R P B R R -}
set master_units {
    R {1 iref iref vss 2.5}
    P {1 vbp nmir vss 2.5}
    B {1 vbpc nmir vss 2.5}
    - {1 - - - 2.5}
}

# tail fingers of vbp: the vbp diode A, the vbn reference C, the vbnc feed E, the replica tail T
# and the replica load L
set mirror {- A C E C T C L L -}
set mirror_units {
    A {1 pa vbp vdd 1.25}
    C {1 pc vbp vdd 1.25}
    E {1 pe vbp vdd 1.25}
    T {1 rtc vbp vdd 1.25}
    L {1 rload vctl0 vdd 1.25}
    - {1 - - - 1.25}
}

# their cascodes on vbpc
set cascode {- a c e k t l =}
set cascode_units {
    a {1 vbp vbpc pa 1.25}
    c {1 vbn vbpc pc 2.5}
    k {1 vbn vbpc pc 1.25}
    e {1 vbnc vbpc pe 1.25}
    t {1 rtail vbpc rtc 1.25}
    l {1 vctl0 vbpc rload 2.5}
    - {1 - - - 1.25}
    = {1 - - - 2.5}
}

# vbn reference F beside the replica's folding finger Q, and their cascodes
set fold {- F Q -}
set fold_units {
    F {1 nb vbn vss 5}
    Q {1 rfold vbn vss 5}
    - {1 - - - 5}
}
set ncas {= f q -}
set ncas_units {
    f {1 vbn vbnc nb 6.75}
    q {1 vctl0 vbnc rfold 4.5}
    - {1 - - - 4.5}
    = {1 - - - 6.75}
}

# cm ladder: twenty segments and a dummy at each end, 0.35 wide and 96 long, at the generator's
# own pitch
set segments 20
set segment_pitch 0.83

proc units {pattern map} {
    lmap letter $pattern {dict get $map $letter}
}

# segments run along x, numbered from the bottom; 0 and segments + 1 are the dummies
proc segment_y {y0 k} {
    global segments segment_pitch
    expr {$y0 + ($k - ($segments + 1) / 2.0) * $segment_pitch}
}

# metal1 over the end contacts of two neighbouring segments at one end; the contacts lie 47.92
# to 50.08 from the middle
proc jumper {y0 side a b} {
    set x [expr {$side * 49}]
    rect m1 [expr {$x - 0.6}] [expr {[segment_y $y0 $a] - 0.125}] [expr {$x + 0.6}] [expr {[segment_y $y0 $b] + 0.125}]
}

# segment k runs from node k - 1 to node k, node 0 being vss; the joints alternate ends,
# so that every node named in taps lies at the west end
proc draw_ladder {y0 taps} {
    global segments segment_pitch boxes

    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w 0.35 l 96 nx [expr {$segments + 2}] guard 0]
    place $cell 0 $y0 90

    for {set k 1} {$k < $segments} {incr k} {
        jumper $y0 [expr {$k % 2 ? 1 : -1}] $k [expr {$k + 1}]
    }

    # dummies and the vss end of the first segment go to the ring
    set half [expr {($segments + 1) / 2.0 * $segment_pitch + 0.175}]
    set ring [substrate_ring [list -50.1 [expr {$y0 - $half}] 50.1 [expr {$y0 + $half}]] 1.0]
    lassign $ring x0 ylow x1 yhigh
    jumper $y0 -1 0 1
    foreach side {-1 1} {
        set x [expr {$side * 49}]
        rect m1 [expr {$x - 0.6}] $ylow [expr {$x + 0.6}] [segment_y $y0 0]
        rect m1 [expr {$x - 0.6}] [segment_y $y0 [expr {$segments + 1}]] [expr {$x + 0.6}] $yhigh
    }

    dict for {net k} $taps {
        set y [expr {$k < $segments ? ([segment_y $y0 $k] + [segment_y $y0 [expr {$k + 1}]]) / 2 : [segment_y $y0 $k]}]
        cut1 -49 $y
        track $net $y -49
    }
    dict set boxes ladder span $ring
    return $yhigh
}

# trim segment between the ladder's top and its switch, above the ring: 5.3 um of the same
# resistor lowers vcmo by about 2.9 mV, which offsets the common-mode charge that the drawn
# phase drivers inject; it runs along x with its west contact over the ladder's top node
set trim_length 5.3

proc draw_trim {yhigh top} {
    global trim_length
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w 0.35 l $trim_length nx 1 guard 0]
    set reach [expr {$trim_length / 2.0 + 1.0}]
    set xw -49
    set xc [expr {$xw + $reach}]
    set xe [expr {$xc + $reach}]
    set y [expr {$yhigh + 2.0}]
    place $cell $xc $y 90

    # ladder's top node up to the west contact on metal3, over the ring's vss track
    set y20 [segment_y 0 $top]
    cut2 $xw $y20
    strap $xw $y20 $y
    cut2 $xw $y
    cut1 $xw $y

    # east contact to the switch's track
    set yt [expr {$y + 1.2}]
    rect m1 [expr {$xe - 0.6}] [expr {$y - 0.125}] [expr {$xe + 0.6}] [expr {$yt + 0.16}]
    cut1 $xe $yt
    track ltop $yt $xe
    return [expr {$yt + 1.0}]
}

proc draw_bias {} {
    global master master_units mirror mirror_units cascode cascode_units fold fold_units \
        ncas ncas_units tracks straps boxes ybase out

    new_cell gs_bias

    set rows {}

    # vbnc diode, and the power-down switches and clamps of the n side
    lappend rows [list nb nfet 20 [list {1 vbnc vbnc vss 0.7}] {vss vbnc} vbnc vss 1]
    set units [list {1 pdb pd vss 0.84} {1 iref pdb nmir 0.84} {1 nmir pd vss 0.84} \
        {1 vbnc pd vss 0.84} {1 vbn pd vss 0.84}]
    lappend rows [list nswitch nfet 0.5 $units {vss pdb iref nmir vbnc vbn} {pd pdb} vss 1]

    lappend rows [list master nfet 10 [units $master $master_units] {vss iref vbp vbpc} {iref nmir} vss]
    lappend rows [list fold nfet 10 [units $fold $fold_units] {nb vss rfold} vbn vss]
    lappend rows [list ncas nfet 1 [units $ncas $ncas_units] {nb vbn rfold vctl0} vbnc vss]

    # replica input in a well of its own on its source, tapped above and below
    set units [list {1 - - - 10} {1 rfold vcmi rtail 10} {1 - - - 10}]
    lappend rows [list input pfet 1 $units {rtail rfold} vcmi rtail 0 lower_tap]

    lappend rows [list cascode pfet 1 [units $cascode $cascode_units] \
        {vbp vbnc vbn rtail vctl0 pa pe pc rtc rload} vbpc vdd 1]
    lappend rows [list mirror pfet 5 [units $mirror $mirror_units] \
        {vdd pa pe pc rtc rload} {vbp vctl0} vdd 1]

    # vbpc diode, then the power-down switches, clamps and ladder switch of the p side
    lappend rows [list pb pfet 15 [list {1 vbpc vbpc vdd 0.84}] {vdd vbpc} vbpc vdd 1]
    set units [list {1 pdb pd vdd 0.84} {1 iref pd nmir 0.84} {1 vbp pdb vdd 0.84} \
        {1 vbpc pdb vdd 0.84} {1 vctl0 pdb vdd 0.84} {1 ltop pd vdd 4}]
    lappend rows [list pswitch pfet 0.5 $units {vdd pdb iref nmir vbp vbpc vctl0 ltop} {pd pdb} vdd 1]

    spine_columns [expr {max([widest $rows], 52)}] \
        {vdd vss iref nmir vbp vbpc vcmi vcmo ltop} \
        {vdd vss pd pdb vbn vbnc vctl0 rfold rtail}

    # straps between the mirror and cascode rows, and between the folding rows
    set joins {pa pe pc rtc rload}
    for {set i 0} {$i < [llength $joins]} {incr i} {
        dict set straps [lindex $joins $i] [expr {($i - 2) * 1.2}]
    }
    dict set straps nb 0

    set ybase [expr {[draw_trim [draw_ladder 0 {vcmi 2 vcmo 10 ltrim 20}] 20] + 0.75}]

    foreach row $rows {
        place_row {*}$row
    }

    foreach net $joins {
        set x [dict get $straps $net]
        strap $x [dict get $tracks cascode $net] [dict get $tracks mirror $net]
        cut2 $x [dict get $tracks cascode $net]
        cut2 $x [dict get $tracks mirror $net]
    }
    strap 0 [dict get $tracks fold nb] [dict get $tracks ncas nb]
    cut2 0 [dict get $tracks fold nb]
    cut2 0 [dict get $tracks ncas nb]

    # fill keep-out over every row and the ladder
    dict for {name box} $boxes {
        lassign [dict get $box span] x0 y0 x1 y1
        fill_block [expr {$x0 - 2}] [expr {$y0 - 1}] [expr {$x1 + 2}] [expr {$y1 + 1}]
    }

    draw_spines {vdd vss iref pd vbp vbpc vbn vbnc vctl0 vcmi vcmo}
    gds write $out/gs_bias.gds
    write_keepout gs_bias
}


run_draw draw_bias
