# ---------------------------------------------------------------------------
# extract.tcl: Magic extraction of one kit cell
# ---------------------------------------------------------------------------

# Magic stops an uncaught script error and still exits with status 0, so
# every step runs under catch and an error leaves with status 1.
if {[catch {
    set cell    $env(ALCURVE_CELL)
    set layout  $env(ALCURVE_LAYOUT)
    set folder  $env(ALCURVE_EXT)
    set netlist $env(ALCURVE_NETLIST)

    # load would make an empty cell of a missing file
    if {![file isfile $layout]} {
        error "$layout: no such layout"
    }
    load $layout
    if {[cellname list self] ne $cell} {
        error "$layout: holds [cellname list self], not $cell"
    }

    # The extract path must be set before extract all, which otherwise writes
    # CELL.ext beside the kit's layout.
    extract path $folder
    extract all

    # netlist
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice scale off
    ext2spice -p $folder -o $netlist
} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}

quit -noprompt
