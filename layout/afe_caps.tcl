# ------------------------------------------------------------------
# afe_caps.tcl -- common-centroid MiM array of Cin and Cf
# ------------------------------------------------------------------

namespace eval caps {

    # Plate nets
    variable top_side     {vp up vn down}
    variable bus_nets     {inp inn}
    variable escape_nets  {out vcm}
    variable ground       vss
    variable port_order   {inp inn vp vn out vcm vss}

    # Rules, um, with vias at Magic's contact sizes
    variable m3_space     0.4   ;# met3.3d beside a plate wider than 3 um
    variable m4_space     0.4   ;# met4.5a and met4.5b
    variable capm_m3      1.34  ;# capm.11 of Magic's deck, unrelated met3
    variable capm_via2    0.15  ;# capm.8 is 0.1
    variable via1         0.26
    variable via2         0.28
    variable via3         0.32
    variable grid         0.005

    # Routing, um
    variable track        0.4   ;# vp and vn between rows
    variable track_gap    1.2   ;# narrow tracks far apart keep vp to vn low
    variable spine        1.5
    variable bus          1.0   ;# inp and inn under every row
    variable bus_offset   3.0
    variable escape       0.4   ;# out and vcm leave on met1
    variable escape_step  1.5
    variable margin       1.5   ;# bottom edge below the dummy row
    variable strap        8.0   ;# dummy straps and vss tab

    # Column centres and flips, set by draw_afe_caps
    variable column_x     {}
    variable mirrored     {}
}

# ------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------

proc caps::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

interp alias {} caps::area {} core_box
interp alias {} caps::rect {} core_rect

# Square via centred on a point
proc caps::via {layer size x y} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ------------------------------------------------------------------
# Unit cell
# ------------------------------------------------------------------
# The kit's generator draws the unit off-centre (its bottom-plate
# contact sits on the right), so the plate, top metal and contact are
# measured from the generated cell rather than assumed.

proc caps::layer_box {layer x0 y0 x1 y1 scale} {
    area $x0 $y0 $x1 $y1
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {
        error "afe_caps: no $layer in the unit cell"
    }
    return [lmap value $found {expr {$value / $scale}}]
}

proc caps::unit_cell {parent w l} {
    variable grid
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_probe w $w l $l
    set def [lindex [instance list celldef unit_probe] 0]
    select cell unit_probe
    delete

    load $def
    set scale [expr {1.0 / $grid}]
    select top cell
    set reach [expr {$w + $l}]
    set plate [layer_box metal3 -$reach -$reach $reach $reach $scale]
    set capm  [layer_box mimcap -$reach -$reach $reach $reach $scale]
    set inner [lindex $capm 2]
    set top   [layer_box metal4 -$reach -$reach $inner $reach $scale]
    set strip [layer_box metal4 $inner -$reach $reach $reach $scale]
    load $parent

    if {abs([lindex $capm 2] - [lindex $capm 0] - $w) > 0.01
            || abs([lindex $capm 3] - [lindex $capm 1] - $l) > 0.01} {
        error "afe_caps: unit capm is not $w x $l um"
    }
    return [dict create def $def plate $plate capm $capm top $top strip $strip]
}

# ------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------
# Cells of the interior are taken in mirror pairs about the centre,
# nearest first. The Cf pairs take the innermost, then each pair goes
# to the Cin half that a checkerboard asks for, while that half still
# has units. The outermost pairs left over are fill dummies. Each Cin
# half is then point-symmetric about the centre, and the two Cf units
# are each other's mirror image.

proc caps::interior {units} {
    set columns [expr {int(ceil(sqrt($units)))}]
    set rows    [expr {int(ceil(double($units) / $columns))}]

    # An odd by odd interior has a centre cell that no pair can use
    if {$rows % 2 && $columns % 2} {
        incr columns
        set rows [expr {int(ceil(double($units) / $columns))}]
    }
    return [list $rows $columns]
}

proc caps::pattern {rows columns count_a count_b count_centre pitch_x pitch_y} {
    foreach count [list $count_a $count_b] {
        if {$count % 2} { error "afe_caps: $count units cannot share a centroid" }
    }
    set cells [expr {$rows * $columns}]
    if {$cells < $count_a + $count_b + 2 * $count_centre} {
        error "afe_caps: $rows x $columns interior is too small"
    }

    # Mirror pairs, nearest first
    set middle_r [expr {($rows - 1) / 2.0}]
    set middle_c [expr {($columns - 1) / 2.0}]
    set pairs {}
    for {set index 0} {$index < $cells / 2} {incr index} {
        set row    [expr {$index / $columns}]
        set column [expr {$index % $columns}]
        set dx [expr {($column - $middle_c) * $pitch_x}]
        set dy [expr {($row - $middle_r) * $pitch_y}]
        lappend pairs [list [expr {hypot($dx, $dy)}] $index]
    }
    set pairs [lsort -real -index 0 [lsort -integer -index 1 $pairs]]

    # Roles
    set roles [dict create]
    set left_a [expr {$count_a / 2}]
    set left_b [expr {$count_b / 2}]
    set placed 0
    foreach pair $pairs {
        set low  [lindex $pair 1]
        set high [expr {$cells - 1 - $low}]
        set cell_low  [list [expr {$low / $columns}] [expr {$low % $columns}]]
        set cell_high [list [expr {$high / $columns}] [expr {$high % $columns}]]

        if {$placed < $count_centre} {
            dict set roles $cell_low  [list centre $placed 0]
            dict set roles $cell_high [list centre $placed 1]
            incr placed
            continue
        }

        # The upper cell of the pair sets the checkerboard
        set wanted [expr {([lindex $cell_high 0] + [lindex $cell_high 1]) % 2 ? "b" : "a"}]
        if {$wanted eq "a" && $left_a == 0} { set wanted b }
        if {$wanted eq "b" && $left_b == 0} { set wanted a }
        if {$wanted eq "a" && $left_a == 0} { set wanted fill }

        switch $wanted {
            a { incr left_a -1 }
            b { incr left_b -1 }
        }
        dict set roles $cell_low  $wanted
        dict set roles $cell_high $wanted
    }
    return $roles
}

# ------------------------------------------------------------------
# Array
# ------------------------------------------------------------------

# World x range of a unit-local x range in one column
proc caps::span {column x0 x1} {
    variable column_x
    variable mirrored
    set centre [lindex $column_x $column]
    if {[lindex $mirrored $column]} {
        return [list [expr {$centre - $x1}] [expr {$centre - $x0}]]
    }
    return [list [expr {$centre + $x0}] [expr {$centre + $x1}]]
}

proc caps::at {column x} {
    return [lindex [span $column $x $x] 0]
}

proc draw_afe_caps {} {
    namespace upvar caps \
        top_side top_side bus_nets bus_nets escape_nets escape_nets \
        ground ground port_order port_order \
        m3_space m3_space m4_space m4_space capm_m3 capm_m3 \
        capm_via2 capm_via2 via1 via1 via2 via2 via3 via3 \
        track track track_gap track_gap spine spine bus bus bus_offset bus_offset \
        escape escape escape_step escape_step margin margin strap strap \
        column_x column_x mirrored mirrored

    set devices [netlist_devices afe_caps]

    # ---------------------------------------------------------------
    # Groups from the netlist
    # ---------------------------------------------------------------
    # Cin halves have a bottom plate on an electrode bus, Cf units one
    # that leaves at the bottom edge, and dummies both plates on one net.

    set halves  [dict create]
    set centres [dict create]
    set size    ""
    foreach name [dict keys $devices] {
        set model [dict get [dict get $devices $name] model]
        if {$model ne "sky130_fd_pr__cap_mim_m3_1"} {
            error "afe_caps: $name is a $model"
        }
        lassign [device_nets $devices $name] top bottom
        set unit [list [device_param $devices $name w] [device_param $devices $name l]]
        if {$size eq ""} { set size $unit }
        if {$size ne $unit} { error "afe_caps: $name is not the size of the other units" }

        if {$top eq $bottom} continue
        if {[lsearch -exact $bus_nets $bottom] >= 0} {
            dict lappend halves "$top $bottom" $name
        } elseif {[lsearch -exact $escape_nets $bottom] >= 0} {
            dict lappend centres "$top $bottom" $name
        } else {
            error "afe_caps: $name has no place for $top and $bottom"
        }
    }
    if {[dict size $halves] != 2 || [dict size $centres] != 2} {
        error "afe_caps: expected two Cin halves and two Cf groups"
    }
    lassign [dict keys $halves]  key_a key_b
    lassign [dict keys $centres] key_low key_high
    set count_centre [llength [dict get $centres $key_low]]
    if {[llength [dict get $centres $key_high]] != $count_centre} {
        error "afe_caps: the two Cf groups differ in size"
    }
    lassign $size unit_w unit_l

    # ---------------------------------------------------------------
    # Unit and pitches
    # ---------------------------------------------------------------

    load afe_caps
    set unit  [caps::unit_cell afe_caps $unit_w $unit_l]
    lassign [dict get $unit plate] plate_x0 plate_y0 plate_x1 plate_y1
    lassign [dict get $unit capm]  capm_x0  capm_y0  capm_x1  capm_y1
    lassign [dict get $unit top]   top_x0   top_y0   top_x1   top_y1
    lassign [dict get $unit strip] strip_x0 strip_y0 strip_x1 strip_y1

    # Columns alternate in mirror, so contacts face contacts and top
    # plates face top plates, and no electrode contact lies beside the
    # other half's top plate.
    set facing_strips [expr {max(2 * $plate_x1 + $m3_space,
                                 $plate_x1 + $capm_x1 + $capm_m3,
                                 2 * $strip_x1 + $m4_space)}]
    set facing_plates [expr {max(-2 * $plate_x0 + $m3_space,
                                 -$plate_x0 - $capm_x0 + $capm_m3)}]
    set facing_strips [expr {ceil(($facing_strips + 0.02) / 0.05) * 0.05}]
    set facing_plates [expr {ceil(($facing_plates + 0.02) / 0.05) * 0.05}]

    # Two tracks between rows, clear of the contact ends
    set lower_track [expr {$strip_y1 + $m4_space}]
    set upper_track [expr {$lower_track + $track + $track_gap}]
    set pitch_y [expr {max($upper_track + $track + $m4_space - $strip_y0,
                           $capm_y1 + $capm_m3 - $plate_y0)}]
    set pitch_y [expr {ceil(($pitch_y + 0.02) / 0.05) * 0.05}]

    # ---------------------------------------------------------------
    # Pattern and grid
    # ---------------------------------------------------------------

    set count_a [llength [dict get $halves $key_a]]
    set count_b [llength [dict get $halves $key_b]]
    lassign [caps::interior [expr {$count_a + $count_b + 2 * $count_centre}]] rows columns
    set pitch_x [expr {($facing_strips + $facing_plates) / 2.0}]
    set roles [caps::pattern $rows $columns $count_a $count_b $count_centre $pitch_x $pitch_y]

    set total_rows    [expr {$rows + 2}]
    set total_columns [expr {$columns + 2}]

    # Margins of the left spines and the bottom edge set the origin
    set inner_left [expr {min($plate_x0 - $m3_space, $capm_x0 - $capm_m3)}]
    set left_edge  [expr {$inner_left - 2 * $spine - $m3_space}]
    set bottom     [expr {$plate_y0 - $margin}]

    set column_x {}
    set mirrored {}
    set x [expr {-$left_edge}]
    for {set column 0} {$column < $total_columns} {incr column} {
        lappend column_x $x
        lappend mirrored [expr {$column % 2}]
        set x [expr {$x + ($column % 2 ? $facing_plates : $facing_strips)}]
    }
    set row_y {}
    for {set row 0} {$row < $total_rows} {incr row} {
        lappend row_y [expr {-$bottom + $row * $pitch_y}]
    }

    # Device of every cell; dummies carry the ground net
    set units [dict create]
    set used  [dict create a 0 b 0]
    set fill  0
    set names [dict create a [dict get $halves $key_a] b [dict get $halves $key_b]]
    set centre_names [list [dict get $centres $key_low] [dict get $centres $key_high]]
    for {set row 0} {$row < $total_rows} {incr row} {
        for {set column 0} {$column < $total_columns} {incr column} {
            set inside [list [expr {$row - 1}] [expr {$column - 1}]]
            set role fill
            if {[dict exists $roles $inside]} { set role [dict get $roles $inside] }
            switch -glob -- $role {
                a - b {
                    set name [lindex [dict get $names $role] [dict get $used $role]]
                    dict incr used $role
                }
                centre* {
                    lassign $role - index side
                    set name [lindex [lindex $centre_names $side] $index]
                }
                default {
                    set name ""
                    incr fill
                }
            }
            if {$name eq ""} {
                dict set units [list $row $column] [list DUMMY_$fill $ground $ground]
            } else {
                dict set units [list $row $column] [list $name {*}[device_nets $devices $name]]
            }
        }
    }
    set dummy_count [dict size [dict filter $units script {cell entry} {
        string match DUMMY_* [lindex $entry 0]
    }]]
    set netlist_dummies [llength [dict keys $devices CDUM*]]
    if {$dummy_count != $netlist_dummies} {
        puts "afe_caps: the layout has $dummy_count dummies, the netlist $netlist_dummies"
    }

    # ---------------------------------------------------------------
    # Units
    # ---------------------------------------------------------------

    set def [dict get $unit def]
    dict for {cell entry} $units {
        lassign $cell row column
        set name [string tolower [string map {[ _ ] {}} [lindex $entry 0]]]
        set flip [expr {[lindex $mirrored $column] ? "h" : ""}]
        set x [format %.3fum [caps::snap [lindex $column_x $column]]]
        set y [format %.3fum [caps::snap [lindex $row_y $row]]]
        set use [getcell $def {*}$flip child 0 0 parent $x $y]
        select cell $use
        identify $name
        select clear
    }

    # ---------------------------------------------------------------
    # Top plates and tracks
    # ---------------------------------------------------------------
    # A net that goes up takes the lower track of the gap above its row,
    # one that goes down the upper track of the gap below, so the two
    # never cross inside the array.

    set up_net   ""
    set down_net ""
    dict for {net side} $top_side {
        if {$side eq "up"} { set up_net $net } else { set down_net $net }
    }

    set tracks [dict create]
    dict for {cell entry} $units {
        lassign $cell row column
        lassign $entry name top bottom
        if {$top eq $ground} continue
        if {![dict exists $top_side $top]} { error "afe_caps: no track for $top" }
        set y [lindex $row_y $row]
        lassign [caps::span $column [expr {$top_x0 + 1.0}] [expr {$top_x1 - 1.0}]] x0 x1
        if {[dict get $top_side $top] eq "up"} {
            set gap $row
            set y0  [expr {$y + $top_y1 - 0.5}]
            set y1  [expr {$y + $lower_track + $track / 2.0}]
        } else {
            set gap [expr {$row - 1}]
            set y0  [expr {$y - $pitch_y + $upper_track + $track / 2.0}]
            set y1  [expr {$y + $top_y0 + 0.5}]
        }
        caps::rect metal4 $x0 $y0 $x1 $y1
        set key [list $top $gap]
        if {![dict exists $tracks $key] || $x0 < [dict get $tracks $key]} {
            dict set tracks $key $x0
        }
    }

    # Right spines: the down net inner, the up net outer on the edge
    set last [expr {$total_columns - 1}]
    lassign [caps::span $last $plate_x0 $plate_x1] - last_plate
    lassign [caps::span $last $capm_x0 $capm_x1] - last_capm
    lassign [caps::span $last $top_x0 $strip_x1] - last_m4
    set cross [expr {max($last_plate + $m3_space, $last_capm + $capm_m3, $last_m4 + $m4_space)}]
    set inner_x0 [expr {$cross + $via3 + 0.08 + $m4_space}]
    set inner_x1 [expr {$inner_x0 + $spine}]
    set outer_x0 [expr {$inner_x1 + $track_gap}]
    set outer_x1 [expr {$outer_x0 + $spine}]

    set spans [dict create]
    set lowest_down ""
    dict for {key start} $tracks {
        lassign $key net gap
        set y0 [expr {[lindex $row_y $gap] + ($net eq $up_net ? $lower_track : $upper_track)}]
        set y1 [expr {$y0 + $track}]
        set middle [expr {($y0 + $y1) / 2.0}]
        if {$net eq $up_net} {
            caps::rect metal4 $start $y0 [expr {$cross + $via3 + 0.08}] $y1
            caps::rect metal3 $cross $y0 $outer_x1 $y1
            caps::via via3 $via3 [expr {$cross + 0.04 + $via3 / 2.0}] $middle
            caps::via via3 $via3 [expr {$outer_x1 - 0.08 - $via3 / 2.0}] $middle
        } else {
            caps::rect metal4 $start $y0 $inner_x1 $y1
            if {$lowest_down eq "" || $y0 < [lindex $lowest_down 0]} {
                set lowest_down [list $y0 $y1 $start]
            }
        }
        dict lappend spans $net $y0 $y1
    }
    foreach {net x0 x1} [list $down_net $inner_x0 $inner_x1 $up_net $outer_x0 $outer_x1] {
        set ys [lsort -real [dict get $spans $net]]
        caps::rect metal4 $x0 [lindex $ys 0] $x1 [lindex $ys end]
    }
    set up_low [lindex [lsort -real [dict get $spans $up_net]] 0]
    if {[lindex $lowest_down 1] + $m4_space > $up_low} {
        error "afe_caps: the lowest $down_net track does not clear the $up_net spine"
    }

    # Lowest down track runs on to the edge as its pin
    lassign $lowest_down y0 y1
    caps::rect metal4 $inner_x1 $y0 $outer_x1 $y1
    set pins [dict create]
    dict set pins $down_net [list metal4 [expr {$outer_x1 - 1.0}] $y0 $outer_x1 $y1]
    set up_y [lindex [lsort -real [dict get $spans $up_net]] end]
    dict set pins $up_net [list metal4 $outer_x0 [expr {$up_y - 2.0}] $outer_x1 $up_y]

    # ---------------------------------------------------------------
    # Bottom plates on the electrode buses
    # ---------------------------------------------------------------
    # Buses run on met2 under the plates, which shield them from the top
    # plates, out to met3 spines on the left edge.

    set outer_net [lindex $bus_nets 0]
    set inner_net [lindex $bus_nets 1]
    set bus_y [dict create $outer_net [expr {-$bus_offset}] $inner_net $bus_offset]
    set via2_x [expr {$capm_x1 + $capm_via2 + $via2 / 2.0}]

    set spine_x [dict create \
        $inner_net [list [expr {[lindex $column_x 0] + $inner_left - $spine}] \
                         [expr {[lindex $column_x 0] + $inner_left}]] \
        $outer_net [list 0.0 $spine]]
    set bus_right [dict create]
    dict for {cell entry} $units {
        lassign $cell row column
        lassign $entry name top bottom
        if {![dict exists $bus_y $bottom]} continue
        set y [expr {[lindex $row_y $row] + [dict get $bus_y $bottom]}]
        caps::via via2 $via2 [caps::at $column $via2_x] $y
        set x [expr {[caps::at $column $via2_x] + $via2}]
        set key [list $bottom $row]
        if {![dict exists $bus_right $key] || $x > [dict get $bus_right $key]} {
            dict set bus_right $key $x
        }
    }
    set bus_span [dict create]
    dict for {key right} $bus_right {
        lassign $key net row
        set y [expr {[lindex $row_y $row] + [dict get $bus_y $net]}]
        lassign [dict get $spine_x $net] x0 x1
        caps::rect metal2 $x0 [expr {$y - $bus / 2.0}] $right [expr {$y + $bus / 2.0}]
        caps::via via2 $via2 [expr {($x0 + $x1) / 2.0}] $y
        dict lappend bus_span $net [expr {$y - $bus / 2.0}] [expr {$y + $bus / 2.0}]
    }

    # Outer spine on the edge; the inner one drops below it to a tab
    set tab_y [lindex $row_y 0]
    foreach net [list $outer_net $inner_net] {
        lassign [dict get $spine_x $net] x0 x1
        set ys [lsort -real [dict get $bus_span $net]]
        set low [lindex $ys 0]
        if {$net eq $inner_net} { set low [expr {$tab_y - $bus / 2.0}] }
        caps::rect metal3 $x0 $low $x1 [lindex $ys end]
    }
    lassign [dict get $spine_x $inner_net] x0
    caps::rect metal3 0.0 [expr {$tab_y - $bus / 2.0}] $x0 [expr {$tab_y + $bus / 2.0}]
    dict set pins $inner_net [list metal3 0.0 [expr {$tab_y - $bus / 2.0}] 1.0 [expr {$tab_y + $bus / 2.0}]]
    set ys [lsort -real [dict get $bus_span $outer_net]]
    dict set pins $outer_net [list metal3 0.0 [lindex $ys 0] $spine [expr {[lindex $ys 0] + 2.0}]]

    # ---------------------------------------------------------------
    # Cf bottom plates leave at the bottom edge
    # ---------------------------------------------------------------
    # Each Cf net has its own met1 line, so lines from units stacked in
    # one column pass under each other's pads.

    dict for {cell entry} $units {
        lassign $cell row column
        lassign $entry name top bottom
        set index [lsearch -exact $escape_nets $bottom]
        if {$index < 0} continue
        set y  [lindex $row_y $row]
        set line_x [expr {$via2_x - $index * $escape_step}]
        set via_y  [expr {$y + 0.1 + $via2 / 2.0}]
        set low_y  [expr {$y - 0.4 + $via1 / 2.0}]
        caps::via via2 $via2 [caps::at $column $via2_x] $via_y
        lassign [caps::span $column [expr {$line_x - $escape / 2.0}] \
                     [expr {$via2_x + $via2 / 2.0 + 0.05}]] x0 x1
        caps::rect metal2 $x0 [expr {$y - 0.5}] $x1 [expr {$via_y + $via2 / 2.0 + 0.07}]
        caps::via via1 $via1 [caps::at $column $line_x] $low_y
        lassign [caps::span $column [expr {$line_x - $escape / 2.0}] [expr {$line_x + $escape / 2.0}]] x0 x1
        caps::rect metal1 $x0 0.0 $x1 [expr {$low_y + $via1 / 2.0 + 0.05}]
        dict set pins $bottom [list metal1 $x0 0.0 $x1 1.0]
    }

    # ---------------------------------------------------------------
    # Dummies
    # ---------------------------------------------------------------
    # Every dummy has its top plate strapped to its own bottom contact,
    # and its plate joined on met3 to each neighbouring dummy.

    set half [expr {$strap / 2.0}]
    dict for {cell entry} $units {
        lassign $cell row column
        if {[lindex $entry 1] ne $ground || [lindex $entry 2] ne $ground} continue
        set y [lindex $row_y $row]
        lassign [caps::span $column [expr {$top_x1 - 0.5}] [expr {$strip_x0 + 0.3}]] x0 x1
        caps::rect metal4 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]

        set right [list $row [expr {$column + 1}]]
        if {[dict exists $units $right] && [lindex [dict get $units $right] 2] eq $ground} {
            set x0 [expr {[lindex [caps::span $column $plate_x0 $plate_x1] 1] - 0.5}]
            set x1 [expr {[lindex [caps::span [expr {$column + 1}] $plate_x0 $plate_x1] 0] + 0.5}]
            caps::rect metal3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
        }
        set above [list [expr {$row + 1}] $column]
        if {[dict exists $units $above] && [lindex [dict get $units $above] 2] eq $ground} {
            set x [lindex $column_x $column]
            caps::rect metal3 [expr {$x - $half}] [expr {$y + $plate_y1 - 0.5}] \
                [expr {$x + $half}] [expr {$y + $pitch_y + $plate_y0 + 0.5}]
        }
    }

    # vss tab from the bottom-right dummy
    set x [lindex $column_x $last]
    set y [lindex $row_y 0]
    caps::rect metal3 [expr {$x - $half}] 0.0 [expr {$x + $half}] [expr {$y + $plate_y0 + 0.5}]
    dict set pins $ground [list metal3 [expr {$x - $half}] 0.0 [expr {$x + $half}] 1.0]

    # ---------------------------------------------------------------
    # Ports
    # ---------------------------------------------------------------

    foreach net $port_order {
        lassign [dict get $pins $net] layer x0 y0 x1 y1
        caps::area $x0 $y0 $x1 $y1
        label $net c $layer
        port make
        dict set pins $net [list $layer {*}[lmap value [list $x0 $y0 $x1 $y1] {caps::snap $value}]]
    }
    select top cell
    puts "afe_caps: $total_rows x $total_columns units, $dummy_count dummies,\
          [format %.1f [expr {$outer_x1}]] x [format %.1f [expr {[lindex $row_y end] + $plate_y1}]] um"
    return $pins
}
