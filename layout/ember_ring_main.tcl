source [file join [file dirname [file normalize [info script]]] ember_cells.tcl]

draw::generate ember_ring_main {
    draw::ring main
}
