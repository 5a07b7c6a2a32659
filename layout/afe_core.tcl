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
