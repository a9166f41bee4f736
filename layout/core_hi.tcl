# ----------------------------------------------------------------------------
# core_hi.tcl  drawn high-band oscillator core
# ----------------------------------------------------------------------------

set cell core_hi
if {[catch {source [file join [file dirname [info script]] core.tcl]} message]} {
    puts stderr "$cell: $message"
    exit 1
}
gds write build/layout/$cell.gds
quit -noprompt
