# Resistance extraction of one cell

crashbackups stop
drc off
if {[catch {
    # read the cell, its layout and the netlist's name from the environment
    foreach name {RC_CELL RC_GDS RC_OUT} {
        if {![info exists ::env($name)]} { error "no \$$name" }
    }
    set cell $::env(RC_CELL)
    set gds $::env(RC_GDS)
    set out $::env(RC_OUT)

    # read the cell's layout
    if {![file readable $gds]} { error "no layout $gds" }
    gds read $gds
    if {[cellname list exists $cell] eq 0} { error "$gds holds no cell $cell" }
    load $cell
    select top cell

    # extract the nets, then the resistor network of each
    extract do local
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all

    # write SPICE with each net's pieces joined by resistors
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $out
} problem]} {
    puts "extract_rc: error: $problem"
    exit 1
}
puts "extract_rc: wrote $out"
quit -noprompt
