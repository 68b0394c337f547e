# batch entry: CELL names the script to run; every cell drawn so far is written back
set cell $env(CELL)
set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here common.tcl]
    cellname rename (UNNAMED) $cell
    load $cell -silent
    source [file join $here $cell.tcl]
    load $cell
    select top cell
    writeall force
    gds write $cell
} error]} {
    puts stderr "layout $cell: $error"
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
