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
# Painting, coordinates in um, shared by every block
# ------------------------------------------------------------------
# Boxes are given in internal units on the 5 nm grid, which keeps
# Magic from echoing every box and from reading a bare number as lambda.

proc core_snap {value} {
    return [expr {round($value * 200.0)}]
}

proc core_box {x0 y0 x1 y1} {
    box values [core_snap [expr {min($x0, $x1)}]]i [core_snap [expr {min($y0, $y1)}]]i \
        [core_snap [expr {max($x0, $x1)}]]i [core_snap [expr {max($y0, $y1)}]]i
}

proc core_rect {layer x0 y0 x1 y1} {
    core_box $x0 $y0 $x1 $y1
    paint $layer
}

# ------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------
# Each block file defines draw_BLOCK, which builds the Magic cell BLOCK
# with its ports labelled on metal and returns a dict of port name to
# {layer x0 y0 x1 y1} in um of the cell's own coordinates.

foreach block {afe_caps afe_ota afe_pr} {
    source [file join $root layout $block.tcl]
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

# Via stack from metal `from` up to metal `to`, a square of `size` um
# centred on (x, y), with every metal between drawn to enclose it. The
# cuts are 0.2 um smaller than the metals and never under 0.32 um, the
# largest of the kit's minimum via sizes.
proc core_stack {from to x y {size 1.2}} {
    set half [expr {$size / 2.0}]
    set cuts {{} via1 via2 via3 via4}
    for {set level $from} {$level <= $to} {incr level} {
        core_rect metal$level [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $from} {$level < $to} {incr level} {
        set cut [lindex $cuts $level]
        set inner [expr {max($half - 0.1, 0.16)}]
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
        dict set pins $block.origin [list [expr {$bx0 / 200.0}] [expr {$by0 / 200.0}]]
        dict set pins $block.size [list [expr {($bx1 - $bx0) / 200.0}] [expr {($by1 - $by0) / 200.0}]]
    }

    load afe_core
    drc off
    box values 0 0 0 0

    # --------------------------------------------------------------
    # Floorplan: array at the origin, OTA top right, afe_pr below it
    # --------------------------------------------------------------
    set gap    24.0            ;# trunks of vp and vn between the array and the blocks
    set stack  12.0            ;# afe_pr's vdd rail to the OTA's vss rail
    lassign [dict get $pins afe_caps.size] caps_w caps_h
    lassign [dict get $pins afe_ota.size]  ota_w ota_h
    lassign [dict get $pins afe_pr.size]   pr_w pr_h
    set blocks_x [expr {$caps_w + $gap}]
    set ota_y    [expr {max($caps_h, $pr_h + $stack + $ota_h) - $ota_h}]
    dict set pins afe_caps [list 0.0 0.0]
    dict set pins afe_ota  [list $blocks_x $ota_y]
    dict set pins afe_pr   [list $blocks_x 0.0]
    foreach block {afe_caps afe_ota afe_pr} {
        lassign [dict get $pins $block] x y
        lassign [dict get $pins $block.origin] ox oy
        core_place $block [expr {$x + $ox}] [expr {$y + $oy}]
    }
    set right [expr {$blocks_x + max($ota_w, $pr_w)}]

    # Pin centres in core coordinates
    foreach block {afe_caps afe_ota afe_pr} {
        foreach net [dict keys [dict get $pins $block.ports]] {
            lassign [core_pin $pins $block $net] layer x0 y0 x1 y1
            set pin($block,$net) [list [core_level $layer] $x0 $y0 $x1 $y1 \
                [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
        }
    }

    # --------------------------------------------------------------
    # vp and vn: metal4 trunks in the gap, metal2 taps into the blocks
    # --------------------------------------------------------------
    # The two trunks run beside each other and beside nothing else.
    set trunk(vp) [expr {$caps_w + 8.0}]
    set trunk(vn) [expr {$caps_w + 14.0}]
    foreach net {vp vn} {
        set x $trunk($net)
        lassign $pin(afe_caps,$net) level x0 y0 x1 y1 xc yc
        core_rect metal4 $x1 $y0 [expr {$x + 0.6}] $y1
        set ends [list $yc]
        foreach block {afe_ota afe_pr} {
            lassign $pin($block,$net) level bx0 by0 bx1 by1 bxc byc
            core_stack $level 4 $x $byc
            core_rect metal$level $x [expr {$byc - 0.2}] $bx0 [expr {$byc + 0.2}]
            lappend ends $byc
        }
        core_rect metal4 [expr {$x - 0.6}] [expr {min([tcl::mathfunc::min {*}$ends], $y0)}] \
            [expr {$x + 0.6}] [expr {max([tcl::mathfunc::max {*}$ends], $y1)}]
        box values [core_snap [expr {$x - 0.6}]]i [core_snap [expr {$yc}]]i \
            [core_snap [expr {$x + 0.6}]]i [core_snap [expr {$yc + 1.0}]]i
        label $net c metal4
    }

    # --------------------------------------------------------------
    # vcm and out: from the array's centre under its bottom edge
    # --------------------------------------------------------------
    # Each leaves the array on metal1, runs right on metal2 below the
    # array, rises in the gap's lower end and enters afe_pr on metal3.
    set lane(vcm) {-3.0 [expr {$blocks_x - 6.0}]}
    set lane(out) {-6.0 [expr {$blocks_x - 4.0}]}
    foreach net {vcm out} {
        lassign [subst $lane($net)] y_lane x_rise
        lassign $pin(afe_caps,$net) level x0 y0 x1 y1 xc yc
        core_rect metal1 $x0 [expr {$y_lane - 0.3}] $x1 $y0
        core_stack 1 2 $xc $y_lane 0.6
        core_rect metal2 $xc [expr {$y_lane - 0.3}] $x_rise [expr {$y_lane + 0.3}]
        lassign $pin(afe_pr,$net) level px0 py0 px1 py1 pxc pyc
        core_rect metal2 [expr {$x_rise - 0.3}] [expr {$y_lane - 0.3}] [expr {$x_rise + 0.3}] $pyc
        core_stack 2 3 $x_rise $pyc 0.6
        core_rect metal3 $x_rise [expr {$pyc - 0.2}] $px0 [expr {$pyc + 0.2}]
        set port_box($net) [list metal2 [expr {$xc + 2.0}] [expr {$y_lane - 0.3}] \
            [expr {$xc + 3.0}] [expr {$y_lane + 0.3}]]
    }

    # --------------------------------------------------------------
    # vss: metal3 bus under everything, joined to each block's rail
    # --------------------------------------------------------------
    set vss_y  -12.0
    set vss_x1 [expr {$right + 8.0}]
    lassign $pin(afe_caps,vss) level x0 y0 x1 y1 xc yc
    core_rect metal3 $x0 [expr {$vss_y - 1.0}] $vss_x1 [expr {$vss_y + 1.0}]
    core_rect metal3 $x0 [expr {$vss_y}] $x1 $y1
    lassign $pin(afe_pr,vss) level px0 py0 px1 py1 pxc pyc
    foreach x [list [expr {$px0 + 20.0}] [expr {$px1 - 20.0}]] {
        core_rect metal3 [expr {$x - 0.6}] $vss_y [expr {$x + 0.6}] $pyc
        core_stack 1 3 $x $pyc 0.8
    }
    lassign $pin(afe_ota,vss) level ox0 oy0 ox1 oy1 oxc oyc
    set x_vss [expr {$right + 4.0}]
    core_stack 1 4 [expr {$ox1 - 1.0}] $oyc 0.8
    core_rect metal4 [expr {$ox1 - 1.4}] [expr {$oyc - 0.6}] [expr {$x_vss + 0.6}] [expr {$oyc + 0.6}]
    core_rect metal4 [expr {$x_vss - 0.6}] [expr {$vss_y - 0.6}] [expr {$x_vss + 0.6}] [expr {$oyc + 0.6}]
    core_stack 3 4 $x_vss $vss_y
    set port_box(vss) [list metal3 [expr {$x0 + 10.0}] [expr {$vss_y - 1.0}] \
        [expr {$x0 + 12.0}] [expr {$vss_y + 1.0}]]

    # --------------------------------------------------------------
    # vdd: metal4 spine on the right, the OTA's rail to afe_pr's
    # --------------------------------------------------------------
    set x_vdd [expr {$right + 10.0}]
    lassign $pin(afe_ota,vdd) level ox0 oy0 ox1 oy1 oxc oyc
    core_stack 1 4 [expr {$ox1 - 1.0}] $oyc 0.8
    core_rect metal4 [expr {$ox1 - 1.4}] [expr {$oyc - 0.6}] [expr {$x_vdd + 0.6}] [expr {$oyc + 0.6}]
    lassign $pin(afe_pr,vdd) level px0 py0 px1 py1 pxc pyc
    core_rect metal4 [expr {$x_vdd - 0.6}] [expr {$pyc - 0.6}] [expr {$x_vdd + 0.6}] [expr {$oyc + 0.6}]
    core_stack 3 4 $x_vdd $pyc
    core_rect metal3 [expr {$px1 - 6.0}] [expr {$pyc - 0.6}] $x_vdd [expr {$pyc + 0.6}]
    core_stack 1 3 [expr {$px1 - 5.0}] $pyc 0.8
    set port_box(vdd) [list metal4 [expr {$x_vdd - 0.6}] [expr {$pyc + 10.0}] \
        [expr {$x_vdd + 0.6}] [expr {$pyc + 12.0}]]

    # --------------------------------------------------------------
    # Ports of the core, each on a stub of its own in the top cell
    # --------------------------------------------------------------
    foreach {net block name dx dy} {
        inp    afe_caps inp    -2 0
        inn    afe_caps inn    -2 0
        settle afe_pr   settle  0 -4
        ib_pr  afe_pr   ib      0 -4
        vout   afe_ota  vout    4 0
        ib_ota afe_ota  ib      4 0
    } {
        lassign $pin($block,$name) level x0 y0 x1 y1 xc yc
        if {$dx < 0} {
            set port_box($net) [list metal$level [expr {$x0 + $dx}] $y0 [expr {$x0 + 0.5}] $y1]
        } elseif {$dx > 0} {
            set port_box($net) [list metal$level [expr {$x1 - 0.5}] $y0 [expr {$x1 + $dx}] $y1]
        } else {
            set port_box($net) [list metal$level $x0 [expr {$y0 + $dy}] $x1 [expr {$y0 + 0.5}]]
        }
        core_rect {*}$port_box($net)
    }
    set index 0
    foreach net {vdd vss inp inn vcm settle vout out ib_ota ib_pr} {
        lassign $port_box($net) layer x0 y0 x1 y1
        box values [core_snap $x0]i [core_snap $y0]i [core_snap $x1]i [core_snap $y1]i
        label $net c $layer
        port make [incr index]
    }

    select top cell
    lassign [box values] x0 y0 x1 y1
    puts "afe_core: [format %.1f [expr {($x1 - $x0) / 200.0}]] x\
          [format %.1f [expr {($y1 - $y0) / 200.0}]] um"
}

draw_afe_core
load afe_core
select top cell
gds write [file join $gds_dir afe_core.gds]
quit -noprompt
