source [file join [file dirname [file normalize [info script]]] ember_cells.tcl]

draw::generate ember_nand_en {
    set frame [draw::frame [list [draw::needs_stage_main] [draw::needs_nand]]]
    set gate [draw::nand $frame]

    # PORTS
    set width [dict get $gate width]
    set signal [dict get $frame signal]
    draw::pin EN m1 {*}[dict get $gate enable]
    draw::pin A li 0.05 $signal
    draw::pin Y li [expr {$width - 0.05}] $signal
    draw::pin VREG m1 [expr {$width / 2.0}] [dict get $frame height]
    draw::pin VSS m1 [expr {$width / 2.0}] 0
}
