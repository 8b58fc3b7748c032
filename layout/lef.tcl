# LEF abstract of a drawn macro, from its GDS (make lef)

set cell $::env(MACRO)
set gds build/gds/$cell.gds
set schematic cells/$cell.spice
set lef build/lef/$cell.lef

set pins {
    VDD      {inout power}
    VSS      {inout ground}
    IREF     {input analog}
    VTUNE    {input analog}
    BAND1    {input signal}
    BAND0    {input signal}
    ISS_EN   {input signal}
    ISS_1_EN {input signal}
    INDP     {inout analog}
    INDN     {inout analog}
    OUTP     {output analog}
    OUTN     {output analog}
}

# Magic stays at its prompt after a Tcl error and then exits 0, so every step runs
# under catch and any failure ends it with status 1.
proc fail {message} {
    puts stderr "lef: $message"
    exit 1
}

proc subckt_ports {schematic cell} {
    set file [open $schematic]
    set text [read $file]
    close $file
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        fail "no .subckt $cell in $schematic"
    }
    return $ports
}

if {[catch {
    if {![file exists $gds]} { fail "$gds is missing" }
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} { fail "$gds holds no cell $cell" }
    load $cell
    select top cell

    # Labels on the label purpose (69/5, 72/5) are read as plain text, not ports, so
    # every label of the top cell is made a port and must be one of the schematic's.
    port makeall
    set found {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lappend found [port $index name]
    }
    set ports [subckt_ports $schematic $cell]
    foreach name $found {
        if {[lsearch -exact $ports $name] < 0} { fail "label $name is no port of $cell in $schematic" }
    }

    # order, direction and use
    set index 1
    foreach name $ports {
        if {[lsearch -exact $found $name] < 0} { fail "$name has no label on metal in $cell" }
        if {![dict exists $pins $name]} { fail "$name has no direction in layout/lef.tcl" }
        lassign [dict get $pins $name] class use
        port $name index $index
        port $name class $class
        port $name use $use
        incr index
    }

    # Everything but the pins is hidden under OBS on each layer that holds metal. The
    # inductor site is drawn on the met4 and met5 fill-block layers (112/4, 117/4), which
    # Magic reads as obsm4 and obsm5, so the OBS reaches over the site.
    property LEFclass BLOCK
    file mkdir [file dirname $lef]
    file delete -force $lef
    lef write $lef -hide
    if {![file exists $lef]} { fail "Magic wrote no $lef" }
} message]} {
    fail $message
}
quit -noprompt
