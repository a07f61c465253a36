# ----------------------------------------------------------------------------
# lef.tcl   LEF abstract of a drawn cell, written by Magic
# ----------------------------------------------------------------------------
# Read from the environment: LEF_GDS, LEF_CELL, LEF_OUT, LEF_PINS and
# LEF_BBOX (the cell's box in um, from the GDS).

proc write_abstract {} {
    global env

    # Cell as drawn
    # The kit's PCells keep their own layers only when read this way.
    drc off
    gds readonly true
    gds read $env(LEF_GDS)
    if {[cellname list exists $env(LEF_CELL)] eq 0} {
        error "$env(LEF_GDS) holds no cell $env(LEF_CELL)"
    }
    load $env(LEF_CELL)
    select top cell
    expand

    # Size
    # Magic grows some derived layers past the drawing, so the abstract takes
    # the GDS's own box as its fixed box.
    lassign $env(LEF_BBOX) left bottom right top
    box ${left}um ${bottom}um ${right}um ${top}um
    property FIXED_BBOX [box values]

    # Pins
    # Every label becomes a port, then every port that is not a pin of the
    # cell is dropped, so a net labelled for probing stays inside.
    port makeall
    set ports {}
    set index [port first]
    while {$index != -1 && [llength $ports] < 1000} {
        lappend ports [port $index name]
        set index [port $index next]
    }
    foreach name [lsort -unique $ports] {
        if {[lsearch -exact $env(LEF_PINS) $name] < 0} {
            port $name remove
        }
    }
    foreach name $env(LEF_PINS) {
        if {[lsearch -exact $ports $name] < 0} {
            error "cell $env(LEF_CELL) has no label $name"
        }
    }

    # Abstract, with every other shape of a layer under its obstruction
    lef write $env(LEF_OUT) -hide
}

if {[catch write_abstract message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
