# The one parasitic-extraction recipe (Magic), sourced by every script that
# writes a .pex.spice: ours (flow/extract.tcl, block/arrays/extract_array.tcl)
# and the kit's cells (char/extract_hd.tcl), so both sides of a comparison are
# extracted alike.  The loaded cell must be flat (extresist does not descend
# into subcells) and hold devices (extresist crashes on a cell with none).
#   nl_pex DIR FILE    extract the loaded cell into DIR, write FILE with
#                      resistance and coupling C, no thresholds
proc nl_pex {dir file} {
    extract path $dir
    extract do resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    extresist all
    ext2spice extresist on
    ext2spice -p $dir -o $file
}
