source [file join [file dirname [file normalize [info script]]] ember_cells.tcl]

draw::generate ember_stage_main {
    set frame [draw::frame [list [draw::needs_stage_main]]]
    set stage [draw::stage_main $frame]

    # PORTS
    set width [dict get $stage width]
    set signal [dict get $frame signal]
    draw::pin A li 0.05 $signal
    draw::pin Y li [expr {$width - 0.05}] $signal
    draw::pin VREG m1 [expr {$width / 2.0}] [dict get $frame height]
    draw::pin VSS m1 [expr {$width / 2.0}] 0
}
