namespace eval draw {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable devices [dict create]

    # Rule distances in microns
    variable reach 0.145
    variable tap 0.29
    variable rail 0.37
    variable spacing 0.27
    variable well_gap 0.34
    variable well_margin 0.18
    variable edge 0.105
}

source [file join $draw::root build sizing.tcl]

drc off
units internal
snap internal

# SIZES

proc draw::size {group role field} {
    if {![info exists ::ember($group,$role,$field)]} {
        error "build/sizing.tcl gives no ember($group,$role,$field)"
    }
    return $::ember($group,$role,$field)
}

proc draw::finger {group role} {
    expr {[size $group $role w] / double([size $group $role nf])}
}

proc draw::single {group args} {
    foreach role $args {
        if {[size $group $role nf] != 1} {
            error "the $group cells draw $role as one finger, sizing asks for [size $group $role nf]"
        }
    }
}

# PAINT

proc draw::grid {microns} {
    expr {int(round($microns * 200.0))}
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# The centre snaps to the grid before the sides are added, so that a cut
# centred between grid points keeps its exact size.
proc draw::square {layer x y half {tall {}}} {
    if {$tall eq {}} {
        set tall $half
    }
    set x [grid $x]
    set y [grid $y]
    set across [grid $half]
    set up [grid $tall]
    box values [expr {$x - $across}] [expr {$y - $up}] [expr {$x + $across}] [expr {$y + $up}]
    paint $layer
}

# Mcon with its metal1 landing
proc draw::mcon {x y} {
    square mcon $x $y 0.085
    square m1 $x $y 0.115 0.145
}

proc draw::via {x y} {
    square via1 $x $y 0.13
}

# Li to metal2 stack
proc draw::riser {x y} {
    square mcon $x $y 0.085
    square m1 $x $y 0.16
    via $x $y
    square m2 $x $y 0.16
}

# Lone pad meeting metal1 area
proc draw::pad {x y} {
    square mcon $x $y 0.085
    square m1 $x $y 0.115 0.185
}

# Each pin paints a scrap of its layer under the label, because Magic writes no
# label that lies on nothing in its own cell.
proc draw::pin {text layer x y} {
    square $layer $x $y [expr {$layer eq "li" ? 0.085 : 0.07}]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $text c $layer
}

# DEVICES

proc draw::device {group role args} {
    variable devices
    set model [size $group $role model]
    set parameters [dict create w [finger $group $role] l [size $group $role l] \
        nf [size $group $role nf] m 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$args]
    set key [list $model $parameters]
    if {![dict exists $devices $key]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$parameters]
        dict set devices $key [list $cell [channel $cell]]
    }
    return [dict get $devices $key]
}

proc draw::channel {cell} {
    load $cell
    box values -400000 -400000 400000 400000
    select clear
    select area nfet,pfet,nfetlvt,pfetlvt
    lassign [select bbox] left bottom right top
    select clear
    if {($left + $right) % 2 || ($bottom + $top) % 2} {
        error "the gates of $cell are not centred on the grid"
    }
    return [list [expr {($left + $right) / 2}] [expr {($bottom + $top) / 2}]]
}

# Device placed by its gate centre
proc draw::put {device orient x y} {
    lassign $device cell centre
    lassign $centre gate_x gate_y
    set x [grid $x]
    set y [grid $y]
    switch -- $orient {
        0 { set origin [list [expr {$x - $gate_x}] [expr {$y - $gate_y}]] }
        90 { set origin [list [expr {$x - $gate_y}] [expr {$y + $gate_x}]] }
        180 { set origin [list [expr {$x + $gate_x}] [expr {$y + $gate_y}]] }
        270 { set origin [list [expr {$x + $gate_y}] [expr {$y - $gate_x}]] }
    }
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent {*}$origin
}

proc draw::instance {cell orient x y name} {
    box values 0 0 0 0
    set placed [getcell $cell $orient child 0 0 parent [grid $x] [grid $y]]
    select cell $placed
    identify $name
    select clear
}

proc draw::begin {cell} {
    cellname create $cell
    load $cell
}

# STACKS

# Node contacts and gate centres, bottom up. Devices of equal width share the
# contact between them. Where the widths differ the column breaks and the node
# gets a contact on each side, because the wider diffusion would otherwise meet
# the poly end of the narrower gate.
proc draw::stack {bottom lengths widths} {
    variable reach
    variable spacing
    set y [expr {$bottom + $reach}]
    set nodes [list [list $y]]
    set gates {}
    foreach length $lengths width $widths next [lrange $widths 1 end] {
        set low [expr {$y + $reach}]
        lappend gates [expr {$low + $length / 2.0}]
        set y [expr {$low + $length + $reach}]
        set node [list $y]
        if {$next ne {} && abs($next - $width) > 0.001} {
            set y [expr {$y + 2 * $reach + $spacing}]
            lappend node $y
        }
        lappend nodes $node
    }
    return [list $nodes $gates]
}

proc draw::extent {lengths widths} {
    variable reach
    lassign [stack 0 $lengths $widths] nodes
    expr {[lindex $nodes end end] + $reach}
}

proc draw::bridge {x nodes} {
    foreach node $nodes {
        if {[llength $node] > 1} {
            rect li [expr {$x - 0.085}] [lindex $node 0] [expr {$x + 0.085}] [lindex $node end]
        }
    }
}

# FRAME

# The cells of a ring share their height, n-well edge and signal height. Each
# need gives the top of a cell's n diffusion and the height of its p stack.
proc draw::frame {needs} {
    variable reach
    variable tap
    variable spacing
    variable well_gap
    variable well_margin
    set nfet_top 0
    set pfet_height 0
    foreach need $needs {
        lassign $need top height
        set nfet_top [expr {max($nfet_top, $top)}]
        set pfet_height [expr {max($pfet_height, $height)}]
    }
    set nwell [expr {$nfet_top + $well_gap}]
    set height [expr {$nwell + $well_margin + $pfet_height + $spacing + $tap / 2.0}]
    set signal [expr {$nfet_top - $reach + 0.405}]
    return [dict create height $height nwell $nwell signal $signal]
}

proc draw::base {} {
    variable tap
    variable spacing
    expr {$tap / 2.0 + $spacing}
}

proc draw::pfet_bottom {frame lengths widths} {
    expr {[dict get $frame height] - [base] - [extent $lengths $widths]}
}

# Rails and taps sit centred on the cell's lower and upper edges, so that cells
# abut along a row and a row turned over shares its neighbour's VREG rail.
proc draw::backbone {width frame} {
    variable tap
    variable rail
    variable well_margin
    set height [dict get $frame height]

    rect nwell 0 [dict get $frame nwell] $width [expr {$height + $tap / 2.0 + $well_margin}]

    # Each tap stops short of the cell edges, so that the n-well at the end of
    # a row still covers it. Contacts sit symmetrically, so that they land on
    # their twins in a turned row.
    set inset $well_margin
    set count [expr {int(entier(($width - 2 * ($inset + 0.205)) / 0.48)) + 1}]
    set first [expr {round(($width - ($count - 1) * 0.48) * 100.0) / 200.0}]
    foreach {diffusion cut middle} [list psd psc 0 nsd nsc $height] {
        rect $diffusion $inset [expr {$middle - $tap / 2.0}] [expr {$width - $inset}] [expr {$middle + $tap / 2.0}]
        for {set n 0} {$n < $count} {incr n} {
            square $cut [expr {$first + $n * 0.48}] $middle 0.085
        }
        rect li 0 [expr {$middle - 0.085}] $width [expr {$middle + 0.085}]
        for {set n 0} {$n < $count} {incr n} {
            square mcon [expr {$first + $n * 0.48}] $middle 0.085
        }
        rect m1 0 [expr {$middle - $rail / 2.0}] $width [expr {$middle + $rail / 2.0}]
    }
}

# Input poly, contact and stub
proc draw::input {frame x offset pgate plength ngate nlength pwidth nwidth} {
    set signal [dict get $frame signal]
    set contact [expr {$x - $offset}]
    square pc $contact $signal 0.085
    rect poly [expr {$contact - 0.165}] [expr {$signal - 0.135}] [expr {$contact + 0.165}] [expr {$signal + 0.135}]
    set left [expr {$contact + 0.015}]
    set right [expr {$contact + 0.165}]
    rect poly $left [expr {$ngate - $nlength / 2.0}] $right [expr {$pgate + $plength / 2.0}]
    rect poly $left [expr {$ngate - $nlength / 2.0}] [expr {$x - $nwidth / 2.0 - 0.065}] [expr {$ngate + $nlength / 2.0}]
    rect poly $left [expr {$pgate - $plength / 2.0}] [expr {$x - $pwidth / 2.0 - 0.065}] [expr {$pgate + $plength / 2.0}]
    rect li 0 [expr {$signal - 0.085}] [expr {$contact + 0.165}] [expr {$signal + 0.085}]
}

# Input contact offset from the column
proc draw::input_offset {pwidth nwidth wider} {
    expr {max($pwidth / 2.0 + 0.32, $nwidth / 2.0 + 0.275, $wider / 2.0 + 0.24)}
}

# Device sizes into caller arrays
proc draw::sizes {group roles} {
    upvar width width length length
    foreach device {M1 M2 M3 M4} role $roles {
        set width($device) [finger $group $role]
        set length($device) [size $group $role l]
    }
}

# CELLS

proc draw::needs_stage_main {} {
    sizes main {starver_p inverter_p inverter_n starver_n}
    set nfet_top [expr {[base] + [extent [list $length(M4) $length(M3)] [list $width(M4) $width(M3)]]}]
    list $nfet_top [extent [list $length(M2) $length(M1)] [list $width(M2) $width(M1)]]
}

proc draw::stage_main {frame} {
    variable edge
    single main starver_p inverter_p inverter_n starver_n
    sizes main {starver_p inverter_p inverter_n starver_n}
    set height [dict get $frame height]
    set signal [dict get $frame signal]

    set cell(M1) [device main starver_p topc 1]
    set cell(M2) [device main inverter_p]
    set cell(M3) [device main inverter_n]
    set cell(M4) [device main starver_n botc 1]

    set offset [input_offset $width(M2) $width(M3) [expr {max($width(M1), $width(M4))}]]
    set left [expr {max($offset + 0.165, $width(M4) / 2.0 + 0.44)}]
    set x [expr {$edge + $left}]
    set cell_width [expr {$x + $width(M1) / 2.0 + 0.485 + $edge}]

    set nfet_lengths [list $length(M4) $length(M3)]
    set pfet_lengths [list $length(M2) $length(M1)]
    set nfet_widths [list $width(M4) $width(M3)]
    set pfet_widths [list $width(M2) $width(M1)]
    lassign [stack [base] $nfet_lengths $nfet_widths] nfet_nodes nfet_gates
    lassign [stack [pfet_bottom $frame $pfet_lengths $pfet_widths] $pfet_lengths $pfet_widths] pfet_nodes pfet_gates
    lassign $nfet_gates gate(M4) gate(M3)
    lassign $pfet_gates gate(M2) gate(M1)

    begin ember_stage_main
    backbone $cell_width $frame

    # DEVICES
    foreach device {M1 M2 M3 M4} {
        put $cell($device) 90 $x $gate($device)
    }
    bridge $x $nfet_nodes
    bridge $x $pfet_nodes

    # INPUT AND OUTPUT
    input $frame $x $offset $gate(M2) $length(M2) $gate(M3) $length(M3) $width(M2) $width(M3)
    rect li [expr {$x - 0.085}] [lindex $nfet_nodes end 0] [expr {$x + 0.085}] [lindex $pfet_nodes 0 0]
    rect li [expr {$x - 0.085}] [expr {$signal - 0.085}] $cell_width [expr {$signal + 0.085}]

    # SUPPLIES
    rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] [lindex $nfet_nodes 0 0]
    rect li [expr {$x - 0.085}] [lindex $pfet_nodes end 0] [expr {$x + 0.085}] $height

    # STARVER GATES
    set contact(M4) [expr {$x - $width(M4) / 2.0 - 0.275}]
    mcon $contact(M4) $gate(M4)
    rect m1 [expr {$contact(M4) - 0.115}] [expr {$gate(M4) - 0.145}] [expr {$contact(M4) + 0.115}] $height
    set contact(M1) [expr {$x + $width(M1) / 2.0 + 0.32}]
    mcon $contact(M1) $gate(M1)
    rect m1 [expr {$contact(M1) - 0.115}] 0 [expr {$contact(M1) + 0.115}] [expr {$gate(M1) + 0.145}]

    return [dict create cell ember_stage_main width $cell_width \
        inward [expr {$contact(M4) - 0.115}] outward [expr {$cell_width - $contact(M1) - 0.115}] \
        entry [expr {$contact(M4) - 0.415}] exit [expr {$contact(M1) - 0.415}]]
}

# Aux n starver lower edge
proc draw::starver_bottom {} {
    variable rail
    variable tap
    expr {max($rail / 2.0 + 0.14 + 0.16, $tap / 2.0 + 0.19 + 0.085, $tap / 2.0 + 0.075 + 0.165) + 0.275}
}

proc draw::needs_stage_aux {} {
    variable spacing
    sizes aux {starver_p inverter_p inverter_n starver_n}
    set nfet_top [expr {[starver_bottom] + $width(M4) + $spacing + [extent [list $length(M3)] [list $width(M3)]]}]
    list $nfet_top [extent [list $length(M2) $length(M1)] [list $width(M2) $width(M1)]]
}

proc draw::stage_aux {frame} {
    variable reach
    variable spacing
    variable edge
    single aux starver_p inverter_p inverter_n
    sizes aux {starver_p inverter_p inverter_n starver_n}
    set fingers [size aux starver_n nf]
    if {$fingers % 2} {
        error "the aux n starver needs an even number of fingers to put VSS on both cell edges"
    }
    set height [dict get $frame height]
    set signal [dict get $frame signal]

    set cell(M1) [device aux starver_p topc 1]
    set cell(M2) [device aux inverter_p]
    set cell(M3) [device aux inverter_n]
    set cell(M4) [device aux starver_n botc 1 polycov 50]

    # The n starver fills the cell where the stacks above fit, its VSS edge
    # contacts shared with the neighbours. Otherwise it keeps its own edge
    # contacts half a diffusion space in from the cell edges. Half a poly
    # contact keeps its li clear of the VSS columns that run down past it.
    set pitch [expr {$length(M4) + 2 * $reach}]
    set half [expr {$fingers * $pitch / 2.0}]
    set pad_reach [expr {max(0.17, ($length(M4) - 0.16) / 2.0) / 2.0 + 0.08}]
    if {$pitch / 2.0 - $pad_reach - 0.085 < 0.17} {
        error "the aux n starver is too short to pass VSS between its gate contacts"
    }
    set offset [input_offset $width(M2) $width(M3) $width(M1)]
    set left [expr {$edge + $offset + 0.165}]
    set right [expr {$edge + $width(M1) / 2.0 + 0.485}]
    if {$left <= $half && $right <= $half} {
        set x $half
        set cell_width [expr {2 * $half}]
    } else {
        set apart [expr {$half + $reach + $spacing / 2.0}]
        set x [expr {max($left, $apart)}]
        set cell_width [expr {$x + max($right, $apart)}]
    }

    set bottom [starver_bottom]
    set top [expr {$bottom + $width(M4)}]
    set bias [expr {$bottom - 0.275}]
    set pfet_lengths [list $length(M2) $length(M1)]
    set pfet_widths [list $width(M2) $width(M1)]
    lassign [stack [expr {$top + $spacing}] [list $length(M3)] [list $width(M3)]] nfet_nodes nfet_gates
    lassign [stack [pfet_bottom $frame $pfet_lengths $pfet_widths] $pfet_lengths $pfet_widths] pfet_nodes pfet_gates
    lassign $nfet_gates gate(M3)
    lassign $pfet_gates gate(M2) gate(M1)
    set gate(M4) [expr {$bottom + $width(M4) / 2.0}]

    begin ember_stage_aux
    backbone $cell_width $frame

    # DEVICES
    foreach device {M1 M2 M3} {
        put $cell($device) 90 $x $gate($device)
    }
    put $cell(M4) 0 $x $gate(M4)
    bridge $x $pfet_nodes

    # INPUT AND OUTPUT
    input $frame $x $offset $gate(M2) $length(M2) $gate(M3) $length(M3) $width(M2) $width(M3)
    rect li [expr {$x - 0.085}] [lindex $nfet_nodes end 0] [expr {$x + 0.085}] [lindex $pfet_nodes 0 0]
    rect li [expr {$x - 0.085}] [expr {$signal - 0.085}] $cell_width [expr {$signal + 0.085}]

    # STARVER COLUMNS
    # Even columns are VSS and run down to the tap. Odd ones rise to a bar that
    # clears the tops of the VSS columns and meets the inverter's source.
    set bar [expr {$top + 0.19}]
    rect li [expr {$x - $half + $pitch - 0.085}] $bar [expr {$x + $half - $pitch + 0.085}] [expr {$bar + 0.17}]
    rect li [expr {$x - 0.085}] $bar [expr {$x + 0.085}] [lindex $nfet_nodes 0 0]
    for {set n 0} {$n <= $fingers} {incr n} {
        set column [expr {$x - $half + $n * $pitch}]
        if {$n % 2} {
            rect li [expr {$column - 0.085}] [expr {$top - 0.1}] [expr {$column + 0.085}] [expr {$bar + 0.17}]
        } else {
            rect li [expr {$column - 0.085}] -0.085 [expr {$column + 0.085}] [expr {$bottom + 0.2}]
        }
    }

    # SUPPLIES
    rect li [expr {$x - 0.085}] [lindex $pfet_nodes end 0] [expr {$x + 0.085}] $height

    # BIAS LINES
    rect m1 0 [expr {$bias - 0.16}] $cell_width [expr {$bias + 0.16}]
    for {set n 0} {$n < $fingers} {incr n} {
        mcon [expr {$x - $half + ($n + 0.5) * $pitch}] $bias
    }
    rect m1 0 [expr {$gate(M1) - 0.16}] $cell_width [expr {$gate(M1) + 0.16}]
    mcon [expr {$x + $width(M1) / 2.0 + 0.32}] $gate(M1)

    return [dict create cell ember_stage_aux width $cell_width inward $x outward $x \
        entry [expr {$x - $offset}] exit [expr {$x + 0.3}] vbn $bias vbp $gate(M1)]
}

proc draw::needs_nand {} {
    sizes enable {nand_p nand_p nand_n nand_n}
    set nfet_top [expr {[base] + [extent [list $length(M4) $length(M3)] [list $width(M4) $width(M3)]]}]
    list $nfet_top [extent [list $length(M2) $length(M1)] [list $width(M2) $width(M1)]]
}

proc draw::nand {frame} {
    variable edge
    variable well_gap
    single enable nand_n nand_p
    sizes enable {nand_p nand_p nand_n nand_n}
    set height [dict get $frame height]
    set signal [dict get $frame signal]

    set cell(M1) [device enable nand_p topc 1]
    set cell(M2) [device enable nand_p]
    set cell(M3) [device enable nand_n]
    set cell(M4) [device enable nand_n topc 1]

    # The right edge keeps the enable gate contacts clear of an aux stage's VSS
    # edge diffusion, which reaches 0.145 into this cell.
    set offset [input_offset $width(M2) $width(M3) [expr {max($width(M2), $width(M3))}]]
    set x [expr {$edge + $offset + 0.165}]
    set cell_width [expr {$x + max($width(M1) / 2.0 + 0.705, $width(M4) / 2.0 + 0.695)}]

    set nfet_lengths [list $length(M4) $length(M3)]
    set pfet_lengths [list $length(M2) $length(M1)]
    set nfet_widths [list $width(M4) $width(M3)]
    set pfet_widths [list $width(M2) $width(M1)]
    lassign [stack [base] $nfet_lengths $nfet_widths] nfet_nodes nfet_gates
    lassign [stack [pfet_bottom $frame $pfet_lengths $pfet_widths] $pfet_lengths $pfet_widths] pfet_nodes pfet_gates
    lassign $nfet_gates gate(M4) gate(M3)
    lassign $pfet_gates gate(M2) gate(M1)
    set ground [lindex $nfet_nodes 0 0]
    set nfet_output [lindex $nfet_nodes end 0]
    set lower_supply [lindex $pfet_nodes 0 0]
    set pfet_output [lindex $pfet_nodes 1 0]
    set upper_supply [lindex $pfet_nodes end 0]
    set slack 0.001
    if {$nfet_output + 0.34 > $signal + $slack || $lower_supply - 0.34 < $signal - $slack
            || $nfet_output + 0.145 + $well_gap > [dict get $frame nwell] + $slack} {
        error "the enable gate does not fit the ring frame"
    }

    begin ember_nand_en
    backbone $cell_width $frame

    # DEVICES
    foreach device {M1 M2 M3 M4} {
        put $cell($device) 90 $x $gate($device)
    }

    # INPUT
    input $frame $x $offset $gate(M2) $length(M2) $gate(M3) $length(M3) $width(M2) $width(M3)

    # OUTPUT
    set output [expr {$x + min(0.2, $width(M2) / 2.0 - 0.065, $width(M3) / 2.0 - 0.065)}]
    mcon $output $pfet_output
    mcon $output $nfet_output
    mcon $output $signal
    rect m1 [expr {$output - 0.115}] [expr {$nfet_output - 0.145}] [expr {$output + 0.115}] [expr {$pfet_output + 0.145}]
    rect li [expr {$output - 0.085}] [expr {$signal - 0.085}] $cell_width [expr {$signal + 0.085}]

    # SUPPLIES
    rect li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] $ground
    rect li [expr {$x - 0.085}] $upper_supply [expr {$x + 0.085}] $height
    set supply [expr {$x - min(0.33, $width(M2) / 2.0 - 0.065)}]
    mcon $supply $lower_supply
    rect m1 [expr {$supply - 0.115}] [expr {$lower_supply - 0.145}] [expr {$supply + 0.115}] $height

    # ENABLE
    set contact(M1) [expr {$x + $width(M1) / 2.0 + 0.32}]
    set contact(M4) [expr {$x + $width(M4) / 2.0 + 0.275}]
    mcon $contact(M1) $gate(M1)
    mcon $contact(M4) $gate(M4)
    set enable_left [expr {min($contact(M1), $contact(M4)) - 0.115}]
    set enable_right [expr {max($contact(M1), $contact(M4)) + 0.115}]
    rect m1 $enable_left [expr {$gate(M4) - 0.145}] $enable_right [expr {$gate(M1) + 0.145}]

    return [dict create cell ember_nand_en width $cell_width outward [expr {$cell_width - $enable_right}] \
        entry [expr {$supply - 0.415}] \
        enable [list [expr {($enable_left + $enable_right) / 2.0}] [expr {($gate(M1) + $gate(M4)) / 2.0}]]]
}

# RING

proc draw::ring {group} {
    set frame [frame [list [needs_stage_$group] [needs_nand]]]
    set height [dict get $frame height]
    set signal [dict get $frame signal]
    set gate [nand $frame]
    set stage [stage_$group $frame]
    set nand_width [dict get $gate width]
    set pitch [dict get $stage width]
    set inverters [expr {$::ember($group,stages) - 1}]
    set across [expr {$inverters - $inverters / 2}]
    set top [expr {2 * $height}]
    set end [expr {$nand_width + $across * $pitch}]
    set upper [expr {$top - $signal}]

    begin ember_ring_$group

    # ROWS
    # The lower row runs left to right from the enable gate. The upper row is
    # turned half round, so that it runs back and shares the VREG rail and n-well.
    instance [dict get $gate cell] 0 0 0 x0
    for {set i 1} {$i <= $inverters} {incr i} {
        if {$i <= $across} {
            instance [dict get $stage cell] 0 [expr {$nand_width + ($i - 1) * $pitch}] 0 x$i
        } else {
            set slot [expr {2 * $across + 1 - $i}]
            instance [dict get $stage cell] 180 [expr {$nand_width + $slot * $pitch}] $top x$i
        }
    }

    # RING NODES
    set shift [expr {([dict get $stage inward] - [dict get $stage outward]) / 2.0}]
    set first [expr {([dict get $stage inward] - [dict get $gate outward]) / 2.0}]
    for {set i 0} {$i < $inverters} {incr i} {
        if {$i == $across} {
            continue
        } elseif {$i == 0} {
            set place [list [expr {$nand_width + $first}] $signal]
        } elseif {$i < $across} {
            set place [list [expr {$nand_width + $i * $pitch + $shift}] $signal]
        } else {
            set slot [expr {2 * $across + 1 - $i}]
            set place [list [expr {$nand_width + ($slot - 1) * $pitch - $shift}] $upper]
        }
        pad {*}$place
        pin "T\[$i\]" m1 {*}$place
    }

    # ROW ENDS
    # The node at the end of each row climbs to metal2 to cross the VREG rail.
    set turn [expr {$nand_width + ($across - 1) * $pitch + [dict get $stage exit]}]
    jump $turn $signal [expr {$end - [dict get $stage entry]}] $upper "T\[$across\]"
    set last [expr {$nand_width + (2 * $across + 1 - $inverters) * $pitch - [dict get $stage exit]}]
    jump [dict get $gate entry] $signal $last $upper "T\[$inverters\]"

    # SUPPLY AND BIAS STRAPS
    set middle [expr {$nand_width + $pitch / 2.0}]
    pin VREG m1 $middle $height
    pin VSS m1 $middle 0
    set straps [list VSS 0]
    if {$group eq "aux"} {
        lappend straps VBN [dict get $stage vbn] VBP [dict get $stage vbp]
        pin VBN m1 $middle [dict get $stage vbn]
        pin VBP m1 $middle [dict get $stage vbp]
    }
    set slot 1
    foreach {net y} $straps {
        set x [expr {$nand_width + ($slot + 0.5) * $pitch}]
        via $x $y
        via $x [expr {$top - $y}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$top - $y + 0.16}]
        incr slot 2
    }

    # ENABLE
    pin EN m1 {*}[dict get $gate enable]

    return ember_ring_$group
}

# Metal2 hop between li stubs
proc draw::jump {x1 y1 x2 y2 name} {
    riser $x1 $y1
    riser $x2 $y2
    rect m2 [expr {$x1 - 0.16}] $y1 [expr {$x1 + 0.16}] $y2
    rect m2 [expr {min($x1, $x2) - 0.16}] [expr {$y2 - 0.16}] [expr {max($x1, $x2) + 0.16}] [expr {$y2 + 0.16}]
    pin $name m2 $x1 [expr {($y1 + $y2) / 2.0}]
}

# GDS

proc draw::write {cell} {
    variable root
    set folder [file join $root build gds]
    file mkdir $folder
    load $cell
    select top cell
    expand
    gds write [file join $folder $cell.gds]
}

# Magic exits 0 after a Tcl error, so the body runs under catch and a failure
# exits 1. The Makefile removes the old GDS before the run.
proc draw::generate {cell body} {
    if {[catch {
        uplevel #0 $body
        write $cell
    }]} {
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}
