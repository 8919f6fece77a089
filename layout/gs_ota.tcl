# gs_ota: the folded-cascode ota, drawn from the kit's device generators
source layout/lib.tcl

# gs_ota groups: units a side, fingers a unit, finger width, length
set tail    {10 2 1.25 5}
set tailcas {10 1 2.5 1}
set pair    {2 4 12.5 1}
set load    {8 2 1.25 5}
set ctl     {2 2 1.25 5}
set pcas    {10 1 2.5 1}
set ncas    {5 1 9 1}
set fold    {10 1 5 10}

proc draw_ota {} {
    global tail tailcas pair load ctl pcas ncas fold tracks straps boxes out

    new_cell gs_ota

    # the b rows hold the swapped units under the reversed tracks, so the two
    # sides see the same neighbours over a pair of rows
    lassign $fold n nf w l
    set p [list $nf foldp vbn vss $w]
    set q [list $nf foldn vbn vss $w]
    set fold_a [with_dummies [abba $p $q [expr {$n / 2}]] $w]
    set fold_b [swapped $fold_a $p $q]
    set rows [list [list fold_b nfet $l $fold_b {foldn vss foldp} vbn vss]]
    lappend rows [list fold_a nfet $l $fold_a {foldp vss foldn} vbn vss]

    # foldn starts the cascode row, so that each folding net has its tracks on
    # both sides of one tap strip
    lassign $ncas n nf w l
    set units [abba [list $nf outp vbnc foldp $w] [list $nf outn vbnc foldn $w] $n]
    lappend rows [list ncas nfet $l [with_dummies $units $w] {foldn outn outp foldp} vbnc vss]

    lassign $pcas n nf w l
    set units [interleave [list $nf outp vbpc loadp $w] [list $nf outn vbpc loadn $w] $n]
    lappend rows [list pcas pfet $l [with_dummies $units $w] {loadp outp outn loadn} vbpc vdd]

    # vctl units of both sides in the middle of each load row
    lassign $ctl nc nf w
    set cp [list $nf loadp vctl vdd $w]
    set cn [list $nf loadn vctl vdd $w]
    lassign $load n nf w l
    set lp [list $nf loadp vctl0 vdd $w]
    set ln [list $nf loadn vctl0 vdd $w]
    set loads [centroid $lp $ln [expr {$n / 2}]]
    set middle [expr {[llength $loads] / 2}]
    set load_a [with_dummies [concat [lrange $loads 0 [expr {$middle - 1}]] \
        [centroid $cp $cn [expr {$nc / 2}]] [lrange $loads $middle end]] $w]
    set load_b [swapped [swapped $load_a $lp $ln] $cp $cn]
    lappend rows [list load_b pfet $l $load_b {loadn vdd loadp} {vctl0 vctl} vdd]
    lappend rows [list load_a pfet $l $load_a {loadp vdd loadn} {vctl0 vctl} vdd]

    # common-centroid quad of the input pair in a well of its own, tapped above
    # and below
    lassign $pair n nf w l
    set units [with_dummies [mirrored [alternate [list $nf foldn inp tail $w] [list $nf foldp inn tail $w] $n]] $w]
    lappend rows [list pair pfet $l $units {foldp tail foldn} {inp inn} tail 0 lower_tap]
    set xtail [expr {[row_width $l $units 1.0] / 2 + 1}]

    lassign $tailcas n nf w l
    set units [lrepeat $n [list $nf tail vbpc tailc $w]]
    lappend rows [list tailcas pfet $l [with_dummies $units $w] {tailc tail} vbpc vdd]

    lassign $tail n nf w l
    set units [lrepeat $n [list $nf tailc vbp vdd $w]]
    lappend rows [list tail pfet $l [with_dummies $units $w] {vdd tailc} vbp vdd]

    spine_columns [widest $rows] \
        {vdd vss outp loadp foldp inp vbp vbpc vctl0 vctl} \
        {vdd vss outn loadn foldn inn vbn vbnc vctl0 vctl}
    dict set straps tail $xtail
    dict set straps tailc -2

    foreach row $rows {
        place_row {*}$row
    }

    # tail strap beside the pair, from the tail cascode drains to the pair's
    # sources and both well taps
    strap $xtail [dict get $tracks tailcas tail] [dict get $tracks pair tail] \
        [dict get $tracks pair tap] [dict get $tracks pair lower_tap]
    cut2 $xtail [dict get $tracks tailcas tail]
    cut2 $xtail [dict get $tracks pair tail]
    cut2 $xtail [dict get $tracks pair tap]
    cut2 $xtail [dict get $tracks pair lower_tap]

    # tail source drains to the tail cascode sources
    strap -2 [dict get $tracks tailcas tailc] [dict get $tracks tail tailc]
    cut2 -2 [dict get $tracks tailcas tailc]
    cut2 -2 [dict get $tracks tail tailc]

    set ring [substrate_ring [dict get $boxes pair well] 1.25]

    # fill keep-out over every row and the ring
    dict for {name box} $boxes {
        lassign [dict get $box span] x0 y0 x1 y1
        fill_block [expr {$x0 - 2}] $y0 [expr {$x1 + 2}] $y1
    }
    lassign $ring x0 y0 x1 y1
    fill_block [expr {$x0 - 1}] [expr {$y0 - 1}] [expr {$x1 + 1}] [expr {$y1 + 1}]

    draw_spines {vdd vss inp inn outp outn vctl vctl0 vbp vbpc vbn vbnc}
    gds write $out/gs_ota.gds
    write_keepout gs_ota
}


run_draw draw_ota
