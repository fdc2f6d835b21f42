if {[catch {
    source [file join [file dirname [file normalize [info script]]] ember_cells.tcl]
    draw::discard ember_ring_main
    draw::write [draw::ring main]
} problem]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
