# ----------------------------------------------------------------------------
# extract_macro.tcl  The macro's own extraction, core and spirals as black boxes
# ----------------------------------------------------------------------------

# Extracted flat, a spiral is one net and shorts its two ports. Drawn as
# the pins of its LEF abstract before the macro's GDS is read, each spiral
# and the core stay black boxes, so the top level comes out as their calls
# with the leads' wiring capacitance. The core's own extraction is the
# sign-off tool's. Magic's own lef read is not used, because it shifts a
# cell by its ORIGIN and drops the TopMetal pins of these abstracts.
if {[catch {
    source black_boxes.tcl
    gds noduplicates true
    gds readonly true
    gds read lna_macro.gds
    load lna_macro
    select top cell
    extract no all
    extract do capacitance
    extract all
    ext2spice hierarchy on
    ext2spice blackbox on
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice -o lna_macro_magic.spice
} message]} {
    puts stderr "extraction of lna_macro failed: $message"
    exit 1
}
exit 0
