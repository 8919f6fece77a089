proc check_final_layout {gds top report} {
    crashbackups stop
    drc euclidean on
    drc style drc(full)
    drc on
    gds read $gds

    # load would make an empty cell of a missing name
    if {[lsearch -exact [cellname list allcells] $top] < 0} {
        error "$gds holds no cell $top"
    }
    load $top
    set children [llength [cellname list children $top]]
    if {$children == 0} {
        error "$top places no cells"
    }

    # the cells' own errors are checked in place, so the count does not rest on hierarchical checking
    flatten ${top}_flat
    load ${top}_flat
    select top cell
    drc check
    drc catchup

    set errors [drc listall why]
    set total 0
    set out [open $report w]
    puts $out "magic drc(full) $top flattened, $children child cells"
    foreach {why boxes} $errors {
        puts $out "[llength $boxes] $why"
        incr total [llength $boxes]
    }
    puts $out "total $total"
    close $out
}

if {[catch {
    check_final_layout $::env(MAGIC_GDS) $::env(MAGIC_TOP) $::env(MAGIC_REPORT)
} message]} {
    puts stderr "magic_drc.tcl: $message"
    exit 1
}
exit 0
