# batch entry: CELL names the script to run; the cell and the kit devices it generated are written
set ::batch_cell $env(CELL)
set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here common.tcl]
    cellname rename (UNNAMED) $::batch_cell
    load $::batch_cell -silent
    source [file join $here $::batch_cell.tcl]
    load $::batch_cell
    select top cell
    gds write $::batch_cell

    # write the new cells only: rewriting a leaf from a parent's run changed its scale
    foreach written [cellname list allcells] {
        if {$written eq $::batch_cell || (![file exists $written.mag] && [string match sky130_fd_pr__* $written])} {
            load $written
            save $written
        }
    }
} error]} {
    puts stderr "layout $::batch_cell: $error"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
