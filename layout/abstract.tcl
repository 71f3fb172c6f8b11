# ----------------------------------------------------------------------------
# abstract.tcl  LEF abstract of one drawn cell
# ----------------------------------------------------------------------------

# Every pin on its own net's metal, and the rest of each routing layer
# as an obstruction over the cell's outline
set cell $env(CELL)
if {[catch {
    gds readonly true
    gds read $cell.gds
    load $cell
    lef write $cell.lef -hide
} message]} {
    puts stderr "abstract of $cell failed: $message"
    exit 1
}
exit 0
