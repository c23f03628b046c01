# ---------------------------------------------------------------------------
# extract.tcl: Magic R and C extraction of the two lna24 copies
# ---------------------------------------------------------------------------
# Run from the project root, once for each of the kit's wiring styles:
#   STYLE=hrhc magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl
# with STYLE one of typ, hrhc and lrlc. The netlists in
# build/extracted/magic/STYLE are whole only when the last line printed is
# EXTRACTION DONE.
# The wiring copy has no npn13G2 device layers, because
# extresist stops with a segmentation fault on the unconnected emitter node
# that Magic makes of every npn13G2. Its HBT and transformer terminals are
# ports of stub cells, which Magic keeps as black boxes, so extresist puts a
# node at each of them.

set gds_folder "build/gds"
set out_folder "build/extracted/magic"
set styles     {typ ngspice() hrhc ngspice(hrhc) lrlc ngspice(lrlc)}
set name       [expr {[info exists env(STYLE)] ? $env(STYLE) : ""}]

crashbackups stop
drc off
file mkdir $out_folder
set out_folder [file normalize $out_folder]

# ---------------------------------------------------------------------------
# Reading a copy
# ---------------------------------------------------------------------------
proc extract_in {folder style} {
    cd $folder
    extract style $style
    extract do local
    extract do aliases
    extract no resistance
    extract all
}

proc read_copy {gds_folder cell} {
    set source [file normalize [file join $gds_folder $cell.gds]]
    if {![file readable $source]} {
        error "no copy to extract: $source"
    }
    gds readonly true
    gds read $source
    if {[cellname list exists $cell] eq 0} {
        error "$source has no cell $cell"
    }
}

# ---------------------------------------------------------------------------
# Wiring copy: R and C
# ---------------------------------------------------------------------------
proc extract_wiring {gds_folder folder style} {
    set cell lna24_wiring
    read_copy $gds_folder $cell
    foreach stub [cellname list allcells] {
        if {[string match stub_* $stub]} {
            load $stub
            property LEFview TRUE
        }
    }
    load $cell
    select top cell

    set here [pwd]
    extract_in $folder $style

    # extresist reads the .sim and .nodes files, and without them it
    # leaves out the nets whose nodes it can't place
    ext2sim labels on
    ext2sim
    extresist simplify off
    extresist all

    ext2spice lvs
    ext2spice hierarchy on
    ext2spice blackbox on
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $cell.spice

    # extresist adds each node's own share of capacitance on top of the
    # net's whole capacitance, so the capacitance is taken from a second
    # netlist without it
    ext2spice extresist off
    ext2spice -o ${cell}_c.spice
    cd $here

    foreach name [list $cell.spice ${cell}_c.spice $cell.res.ext $cell.ext] {
        if {![file exists [file join $folder $name]]} {
            error "Magic wrote no $name in $folder"
        }
    }
}

# ---------------------------------------------------------------------------
# Windings copy: C only
# ---------------------------------------------------------------------------
proc extract_windings {gds_folder folder style} {
    set cell lna24_windings
    read_copy $gds_folder $cell
    load $cell
    select top cell

    set here [pwd]
    extract_in $folder $style
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist off
    ext2spice -o $cell.spice
    cd $here

    if {![file exists [file join $folder $cell.spice]]} {
        error "Magic wrote no netlist of $cell in $folder"
    }
}

# ---------------------------------------------------------------------------
# One style
# ---------------------------------------------------------------------------
if {[catch {
    if {![dict exists $styles $name]} {
        error "STYLE must be one of [dict keys $styles], not '$name'"
    }
    set style  [dict get $styles $name]
    set folder [file join $out_folder $name]
    file delete -force $folder
    file mkdir $folder
    extract_wiring $gds_folder $folder $style
    extract_windings $gds_folder $folder $style
    puts "extracted both copies in the style $style into $folder"
} problem]} {
    puts "EXTRACTION FAILED: $problem"
} else {
    puts "EXTRACTION DONE"
}
quit -noprompt
