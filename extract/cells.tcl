# Magic batch script that extracts cells of the kit's GDS into SPICE netlists, one CELL.spice
# each in $UTSENS_OUT, for the space-separated cells of $UTSENS_CELLS read from $UTSENS_GDS.
# Run it from a scratch folder, because extract writes its CELL.ext files into the current folder.

# Magic ends a script that raises a Tcl error with exit status 0, so every failure exits here.
proc fail {message} {
    puts stderr "cells.tcl: $message"
    exit 1
}

# SETTINGS
foreach name {UTSENS_CELLS UTSENS_GDS UTSENS_OUT} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        fail "$name is not set"
    }
}
set gds $::env(UTSENS_GDS)
set out $::env(UTSENS_OUT)
if {[catch {llength $::env(UTSENS_CELLS)}]} {
    fail "UTSENS_CELLS is not a list of cell names: $::env(UTSENS_CELLS)"
}
set cells $::env(UTSENS_CELLS)
if {![file isfile $gds]} {
    fail "no GDS file $gds"
}
if {![file isdirectory $out]} {
    fail "no output folder $out"
}

# LAYOUT
if {[catch {gds read $gds} message]} {
    fail "gds read $gds: $message"
}
set known [cellname list allcells]

# A load of a name that the GDS does not hold creates an empty cell without an error,
# so every name is looked up before the first load.
foreach cell $cells {
    if {[lsearch -exact $known $cell] < 0} {
        fail "$cell is not in $gds"
    }
}

# EXTRACTION
foreach cell $cells {
    set netlist [file join $out $cell.spice]
    file delete -force $netlist
    if {[catch {
        load $cell
        extract all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice -o $netlist
    } message]} {
        fail "$cell: $message"
    }
    if {![file isfile $netlist]} {
        fail "$cell: ext2spice wrote no $netlist"
    }
}

quit -noprompt
