# ------------------------------------------------------------------
# afe_core.tcl -- drawn core: capacitor array, OTA, pseudo-resistors
# ------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/afe_core.tcl
# AFE_BLOCK=afe_caps (or afe_ota, afe_pr) draws that block alone into
# build/gds/BLOCK.gds, for its own DRC and LVS while it is drawn.

set root      [pwd]
set netlists  [file join $root build netlist]
set gds_dir   [file join $root build gds]
file mkdir $gds_dir

# ------------------------------------------------------------------
# Device sizes from the leaf netlists
# ------------------------------------------------------------------
# Every size is read from the xschem netlist of its cell, so a size
# changed in a schematic reaches the layout with no second copy.

proc netlist_devices {cell} {
    global netlists
    set handle [open [file join $netlists $cell.spice]]
    set text   [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set devices [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} continue
        set fields [regexp -all -inline {\S+} $rest]
        set nets   {}
        set params [dict create]
        set model  ""
        foreach field $fields {
            if {[regexp {^([A-Za-z]+)=(.*)$} $field -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {$model eq "" && [string match sky130_fd_pr__* $field]} {
                set model $field
            } elseif {$model eq ""} {
                lappend nets $field
            }
        }
        dict set devices $name [dict create model $model nets $nets params $params]
    }
    return $devices
}

# One device's parameter, as a number
proc device_param {devices name key} {
    return [expr {double([dict get [dict get [dict get $devices $name] params] $key])}]
}

# One device's nets, in the netlist's pin order
proc device_nets {devices name} {
    return [dict get [dict get $devices $name] nets]
}

# ------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------
# Each block file defines draw_BLOCK, which builds the Magic cell BLOCK
# with its ports labelled on metal and returns a dict of port name to
# {layer x0 y0 x1 y1} in um of the cell's own coordinates.

foreach block {afe_caps afe_ota afe_pr} {
    set path [file join $root layout $block.tcl]
    if {[file exists $path]} { source $path }
}

proc write_block_gds {block} {
    global gds_dir
    load $block
    select top cell
    gds write [file join $gds_dir $block.gds]
}

if {[info exists ::env(AFE_BLOCK)] && $::env(AFE_BLOCK) ne ""} {
    set block $::env(AFE_BLOCK)
    draw_$block
    write_block_gds $block
    quit -noprompt
}

# ------------------------------------------------------------------
# Core assembly
# ------------------------------------------------------------------

# Helpers in um, snapped to the 5 nm grid
proc core_snap {value} {
    return [expr {round($value * 200.0)}]
}

proc core_rect {layer x0 y0 x1 y1} {
    box values [core_snap $x0]i [core_snap $y0]i [core_snap $x1]i [core_snap $y1]i
    paint $layer
}

# Via stack from metal `from` up to metal `to`, a square of `size` um
# centred on (x, y), with every metal between drawn to enclose it
proc core_stack {from to x y {size 1.2}} {
    set half [expr {$size / 2.0}]
    set cuts {{} via1 via2 via3 via4}
    for {set level $from} {$level <= $to} {incr level} {
        core_rect metal$level [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $from} {$level < $to} {incr level} {
        set cut [lindex $cuts $level]
        set inner [expr {$half - 0.2}]
        core_rect $cut [expr {$x - $inner}] [expr {$y - $inner}] \
            [expr {$x + $inner}] [expr {$y + $inner}]
    }
}

# Metal level of a pin's layer name
proc core_level {layer} {
    regexp {(\d)$} $layer -> level
    return $level
}

# Pin of a placed block in core coordinates
proc core_pin {pins block net} {
    global placement
    lassign [dict get $pins $block] x y
    lassign [dict get [dict get $pins $block.ports] $net] layer x0 y0 x1 y1
    return [list $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# Place a drawn block's cell with its lower-left corner at (x, y)
proc core_place {block x y} {
    box values [core_snap $x]i [core_snap $y]i [core_snap $x]i [core_snap $y]i
    getcell $block child ll
    select clear
}

proc draw_afe_core {} {
    set pins [dict create]

    # Blocks, each drawn into its own cell first
    foreach block {afe_caps afe_ota afe_pr} {
        dict set pins $block.ports [draw_$block]
        load $block
        select top cell
        lassign [box values] bx0 by0 bx1 by1
        dict set pins $block.size [list [expr {($bx1 - $bx0) / 200.0}] [expr {($by1 - $by0) / 200.0}]]
        dict set pins $block.origin [list [expr {$bx0 / 200.0}] [expr {$by0 / 200.0}]]
    }

    load afe_core
    drc off
    box values 0 0 0 0

    # --------------------------------------------------------------
    # Floorplan: array at the origin, OTA top right, afe_pr below it
    # --------------------------------------------------------------
    set gap 24.0
    lassign [dict get $pins afe_caps.size] caps_w caps_h
    lassign [dict get $pins afe_ota.size]  ota_w ota_h
    lassign [dict get $pins afe_pr.size]   pr_w pr_h
    set blocks_x [expr {$caps_w + $gap}]
    dict set pins afe_caps [list 0.0 0.0]
    dict set pins afe_ota  [list $blocks_x [expr {max($caps_h, $pr_h + 12.0 + $ota_h) - $ota_h}]]
    dict set pins afe_pr   [list $blocks_x 0.0]
    foreach block {afe_caps afe_ota afe_pr} {
        lassign [dict get $pins $block] x y
        lassign [dict get $pins $block.origin] ox oy
        core_place $block [expr {$x + $ox}] [expr {$y + $oy}]
    }
    return $pins
}
