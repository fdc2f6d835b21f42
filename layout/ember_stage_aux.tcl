source [file join [file dirname [file normalize [info script]]] ember_cells.tcl]

draw::generate ember_stage_aux {
    set frame [draw::frame [list [draw::needs_stage_aux]]]
    set stage [draw::stage_aux $frame]

    # PORTS
    set width [dict get $stage width]
    set signal [dict get $frame signal]
    draw::pin A li 0.05 $signal
    draw::pin Y li [expr {$width - 0.05}] $signal
    draw::pin VBP m1 [expr {$width / 2.0}] [dict get $stage vbp]
    draw::pin VBN m1 [expr {$width / 2.0}] [dict get $stage vbn]
    draw::pin VREG m1 [expr {$width / 2.0}] [dict get $frame height]
    draw::pin VSS m1 [expr {$width / 2.0}] 0
}
