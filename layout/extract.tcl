# flat, capacitance-only extraction of a drawn cell, as signoff's pex does it;
# run by make in build/lod with LOD_GDS and LOD_CELL set. Writes CELL_flat.ext,
# CELL_flat.spice and CELL_flat.unit (um per magic unit, for tools/lodnet.py)
crashbackups stop
drc off
if {[catch {
    set cell $::env(LOD_CELL)
    gds read $::env(LOD_GDS)
    if {[cellname list exists $cell] eq 0} { error "no cell $cell in $::env(LOD_GDS)" }
    # net labels of the top cell only
    foreach sub [cellname list allcells] {
        if {$sub eq $cell || [string match "(*" $sub]} { continue }
        load $sub
        select top cell
        erase labels
    }
    load $cell
    select top cell
    expand
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    set f [open ${cell}_flat.unit w]
    puts $f [cif scale out]
    close $f
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o ${cell}_flat.spice
} problem]} {
    puts stderr "error: $problem"
    exit 1
}
quit -noprompt
