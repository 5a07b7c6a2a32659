# ------------------------------------------------------------------
# afe_ota.tcl -- drawn two-stage Miller OTA
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Drawing helpers, coordinates in um
# ------------------------------------------------------------------

interp alias {} ota_box {} core_box
interp alias {} ota_paint {} core_rect

# Via cut areas with their metal enclosures, centred on (x, y)
proc ota_via {kind x y {width 0} {height 0}} {
    switch $kind {
        v1 { set size 0.26; set below m1; set above m2; set grow 0.03 }
        v2 { set size 0.28; set below m2; set above m3; set grow 0.05 }
        v3 { set size 0.32; set below m3; set above m4; set grow 0.03 }
    }
    if {$width < $size}  { set width  $size }
    if {$height < $size} { set height $size }
    set x0 [expr {$x - $width / 2.0}]
    set y0 [expr {$y - $height / 2.0}]
    set x1 [expr {$x + $width / 2.0}]
    set y1 [expr {$y + $height / 2.0}]
    ota_paint $below [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    ota_paint $above [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    ota_paint $kind $x0 $y0 $x1 $y1
}

# Tap strip of contact height 0.17 um from x0 to x1, strapped in metal1
proc ota_tap {kind x0 x1 yc {strap 1}} {
    if {$kind eq "n"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    set y0 [expr {$yc - 0.085}]
    set y1 [expr {$yc + 0.085}]
    if {$strap} {
        ota_paint mcon $x0 $y0 $x1 $y1
        ota_paint m1   [expr {$x0 - 0.06}] [expr {$y0 - 0.03}] [expr {$x1 + 0.06}] [expr {$y1 + 0.03}]
    }
    ota_paint $cont $x0 $y0 $x1 $y1
    ota_paint li   [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
    ota_paint $diff [expr {$x0 - 0.12}] $y0 [expr {$x1 + 0.12}] $y1
}

# Place a kit device and move its bounding box to (x, y)
proc ota_place {generator name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set bbox [box values]
    set dx [expr {round($x * 200.0) - [lindex $bbox 0]}]
    set dy [expr {round($y * 200.0) - [lindex $bbox 1]}]
    if {$dx != 0} { move e [expr {$dx / 200.0}]um }
    if {$dy != 0} { move n [expr {$dy / 200.0}]um }
    select clear
}

# ------------------------------------------------------------------
# PMOS piece: nf fingers in a row, diffusion centred at yc
# ------------------------------------------------------------------
# Returns x of the diffusion contacts (even index drain, odd source)
# and x of the gates. Offsets are those of the kit's generator.

proc pmos_piece {name finger length nf x yc topc botc} {
    set pitch [expr {$length + 0.29}]
    set half  [expr {$nf * $pitch / 2.0 + 0.145}]
    set below [expr {$botc ? 0.5 : 0.31}]
    ota_place sky130_fd_pr__pfet_01v8 $name $x [expr {$yc - $finger / 2.0 - $below}] \
        w $finger l $length nf $nf guard 0 topc $topc botc $botc
    set xc [expr {$x + $half + 0.18}]
    set contacts {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend contacts [expr {$xc + ($j - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$xc + ($k - ($nf - 1) / 2.0) * $pitch}]
    }
    return [dict create contacts $contacts gates $gates \
        x0 $x x1 [expr {$x + 2.0 * ($half + 0.18)}] length $length]
}

# Via1 column on one diffusion strip, within a metal2 bar
proc strip_via {x y0 y1} {
    ota_paint m1 [expr {$x - 0.13}] [expr {$y0 - 0.03}] [expr {$x + 0.13}] [expr {$y1 + 0.03}]
    ota_paint v1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Fingers of n units split as evenly as possible
proc split_fingers {nf pieces} {
    set result {}
    for {set k 0} {$k < $pieces} {incr k} {
        lappend result [expr {($nf * ($k + 1)) / $pieces - ($nf * $k) / $pieces}]
    }
    return $result
}

# ------------------------------------------------------------------
# draw_afe_ota
# ------------------------------------------------------------------

proc draw_afe_ota {} {
    set devices [netlist_devices afe_ota]
    load afe_ota
    drc off
    box values 0 0 0 0

    # Floorplan
    set row_fingers 168        ;# vdd rows no longer than the load row
    set pair_pieces 16         ;# pieces a side, ABBA and BAAB rows
    set x_left      4.0
    set x_ib        1.0        ;# ib, vn trunks (metal1)
    set x_vp        2.2
    set gate_width  0.6

    set ports [dict create]

    # --------------------------------------------------------------
    # Sizes from the netlist
    # --------------------------------------------------------------
    foreach name {M8 M5 M7 M1 M2 M6 M3A} {
        set nf($name)     [expr {int([device_param $devices $name nf])}]
        set finger($name) [expr {[device_param $devices $name w] / $nf($name)}]
        set len($name)    [device_param $devices $name l]
    }
    # Load units interleaved M3A M4A M3B M4B ..., each chain of odd length
    set load_units {}
    foreach letter {A B C D E F G H I J K L M} {
        if {![dict exists $devices M3$letter]} break
        lappend load_units M3$letter M4$letter
    }
    set per_chain [expr {[llength $load_units] / 2}]
    if {$per_chain % 2 == 0} {
        error "afe_ota: load chains of $per_chain units, the layout needs an odd count"
    }
    foreach name $load_units {
        set finger($name) [device_param $devices $name w]
        set len($name)    [device_param $devices $name l]
    }

    # --------------------------------------------------------------
    # Vertical plan
    # --------------------------------------------------------------
    set cap_pieces_x [expr {int(ceil([device_param $devices C1 w] / 30.0))}]
    set cap_pieces_y [expr {int(ceil([device_param $devices C1 l] / 30.0))}]
    set cap_w [expr {[device_param $devices C1 w] / $cap_pieces_x}]
    set cap_l [expr {[device_param $devices C1 l] / $cap_pieces_y}]
    set cap_y0   3.0
    set cap_h    [expr {$cap_pieces_y * ($cap_l + 1.6)}]
    set mirror_y [expr {$cap_y0 + $cap_h + 1.2}]

    # --------------------------------------------------------------
    # Mirror load and second stage (substrate, units turned upright)
    # --------------------------------------------------------------
    # Units from right to left: M3A M4A M3B ..., so that the
    # diode and the stage1 drain sit next to the trunks. Each series
    # chain alternates its drain between top and bottom strips, so the
    # links skip one unit and need two tracks a side.
    set unit_w    [expr {$finger(M3A) + 0.88}]
    set unit_h    [expr {$len(M3A) + 0.58}]
    set unit_step [expr {$unit_w + 0.6}]
    set count     [llength $load_units]
    set unit_y    [expr {$mirror_y + 4.6}]
    set unit_yc   [expr {$unit_y + $unit_h / 2.0}]
    set strip_off [expr {$len(M3A) / 2.0 + 0.145}]
    set pad_off   [expr {$finger(M3A) / 2.0 + 0.275}]
    set pad_half  [expr {($len(M3A) - 0.16) / 2.0 + 0.06}]
    set strip_top [expr {$unit_yc + $strip_off + 0.115}]
    set strip_bot [expr {$unit_yc - $strip_off - 0.115}]

    set track_bottom(3) [list $mirror_y [expr {$mirror_y + 0.8}]]
    set track_bottom(2) [list [expr {$mirror_y + 1.4}] [expr {$mirror_y + 2.2}]]
    set track_bottom(1) [list [expr {$mirror_y + 2.8}] [expr {$mirror_y + 3.6}]]
    set track_top(1)    [list [expr {$strip_top + 1.0}] [expr {$strip_top + 1.8}]]
    set track_top(2)    [list [expr {$strip_top + 2.4}] [expr {$strip_top + 3.2}]]
    set line_mirror     [list [expr {$strip_top + 3.8}] [expr {$strip_top + 4.6}]]
    set line_stage1     [list [expr {$strip_top + 5.2}] [expr {$strip_top + 6.0}]]
    set line_vout       [list [expr {$strip_top + 6.6}] [expr {$strip_top + 7.4}]]

    for {set k 0} {$k < $count} {incr k} {
        set name [lindex $load_units $k]
        set x [expr {$x_left + ($count - 1 - $k) * $unit_step}]
        ota_place sky130_fd_pr__nfet_01v8 $name $x $unit_y \
            w $finger($name) l $len($name) nf 1 guard 0
        select cell $name
        rotate 90
        select clear
        ota_place_again $name $x $unit_y
        set ux($k) [expr {$x + $unit_w / 2.0}]
    }

    # Gates joined between neighbours
    for {set k 0} {$k < $count - 1} {incr k} {
        ota_paint m1 [expr {$ux([expr {$k + 1}]) + $pad_off - 0.115}] [expr {$unit_yc - $pad_half}] \
            [expr {$ux($k) - $pad_off + 0.115}] [expr {$unit_yc + $pad_half}]
    }

    # Strip stubs and series links, bottom and top in turn along a chain
    for {set j 0} {$j < $per_chain - 1} {incr j} {
        foreach chain {0 1} {
            set a [expr {2 * $j + $chain}]
            set b [expr {$a + 2}]
            set level [expr {$chain + 1}]
            if {$j % 2} {
                unit_stub top $ux($a) -3 $strip_top $track_top($level)
                unit_stub top $ux($b)  3 $strip_top $track_top($level)
                ota_track $track_top($level) [expr {$ux($b) + 3}] [expr {$ux($a) - 3}]
            } else {
                unit_stub bottom $ux($a) -3 $strip_bot $track_bottom($level)
                unit_stub bottom $ux($b)  3 $strip_bot $track_bottom($level)
                ota_track $track_bottom($level) [expr {$ux($b) + 3}] [expr {$ux($a) - 3}]
            }
        }
    }
    set last_units [list [expr {$count - 2}] [expr {$count - 1}]]

    # Second stage M6 right of the load
    set m6_w [expr {$finger(M6) + 0.88}]
    set m6_x [expr {$ux(0) + $unit_w / 2.0 + 1.0}]
    ota_place sky130_fd_pr__nfet_01v8 M6 $m6_x $unit_y w $finger(M6) l $len(M6) nf 1 guard 0
    select cell M6
    rotate 90
    select clear
    ota_place_again M6 $m6_x $unit_y
    set m6_xc  [expr {$m6_x + $m6_w / 2.0}]
    set m6_pad [expr {$finger(M6) / 2.0 + 0.275}]
    set x_devices [expr {$m6_x + $m6_w + 1.0}]

    # --------------------------------------------------------------
    # Right-hand trunks and columns
    # --------------------------------------------------------------
    set x_strap    [expr {$x_devices + 0.5}]
    set x_tail     [expr {$x_strap + 2.0}]
    set x_mirror   [expr {$x_tail + 1.6}]
    set x_stage1   [expr {$x_mirror + 1.6}]
    set x_vout     [expr {$x_stage1 + 1.6}]
    set x_res      [expr {$x_vout + 3.2}]
    set x_right    [expr {$x_res + 2.0}]

    # --------------------------------------------------------------
    # Load outputs: mirror, stage1, vss
    # --------------------------------------------------------------
    # Diode: the drain strip of M3A and the gate line meet on the
    # mirror line.
    set top_mirror [lindex $line_mirror 1]
    ota_paint m1 [expr {$ux(0) - 0.16}] $strip_top [expr {$ux(0) + 0.16}] $top_mirror
    ota_via v1 $ux(0) [expr {([lindex $line_mirror 0] + $top_mirror) / 2.0}]
    set xg [expr {$ux(0) + $pad_off}]
    ota_paint m1 [expr {$xg - 0.115}] $unit_yc [expr {$xg + 0.115}] [lindex $line_mirror 0]
    ota_paint m1 [expr {$xg - 0.16}] [lindex $line_mirror 0] [expr {$xg + 0.16}] $top_mirror
    ota_via v1 $xg [expr {([lindex $line_mirror 0] + $top_mirror) / 2.0}]
    ota_track $line_mirror [expr {$ux(0) - 0.2}] [expr {$x_mirror + 1.0}]
    ota_via v2 [expr {$x_mirror + 0.5}] [expr {([lindex $line_mirror 0] + $top_mirror) / 2.0}] 0.6 0.6

    set top_stage1 [lindex $line_stage1 1]
    set mid_stage1 [expr {([lindex $line_stage1 0] + $top_stage1) / 2.0}]
    ota_paint m1 [expr {$ux(1) - 0.16}] $strip_top [expr {$ux(1) + 0.16}] $top_stage1
    ota_via v1 $ux(1) $mid_stage1
    set xg6 [expr {$m6_xc + $m6_pad}]
    ota_paint m1 [expr {$xg6 - 0.115}] $unit_yc [expr {$xg6 + 0.115}] [lindex $line_stage1 0]
    ota_paint m1 [expr {$xg6 - 0.16}] [lindex $line_stage1 0] [expr {$xg6 + 0.16}] $top_stage1
    ota_via v1 $xg6 $mid_stage1
    ota_track $line_stage1 [expr {$ux(1) - 0.2}] [expr {$x_stage1 + 1.0}]
    ota_via v2 [expr {$x_stage1 + 0.5}] $mid_stage1 0.6 0.6

    set top_vout [lindex $line_vout 1]
    set mid_vout [expr {([lindex $line_vout 0] + $top_vout) / 2.0}]
    ota_paint m1 [expr {$m6_xc - 0.16}] $strip_top [expr {$m6_xc + 0.16}] $top_vout
    ota_via v1 $m6_xc $mid_vout
    ota_track $line_vout [expr {$m6_xc - 0.2}] [expr {$x_vout + 1.0}]
    ota_via v2 [expr {$x_vout + 0.5}] $mid_vout 0.6 0.6

    # Sources of the last units and M6 to the vss rail
    set m6_bottom [expr {$unit_yc - $strip_off - 0.115}]
    ota_paint m1 [expr {$m6_xc - 0.16}] [lindex $track_bottom(3) 0] [expr {$m6_xc + 0.16}] $m6_bottom
    ota_via v1 $m6_xc [expr {[lindex $track_bottom(3) 0] + 0.4}]
    foreach k $last_units {
        ota_paint m1 [expr {$ux($k) - 0.5}] 0.5 [expr {$ux($k) + 0.5}] $strip_bot
        ota_via v1 $ux($k) [expr {[lindex $track_bottom(3) 0] + 0.4}]
    }
    ota_track $track_bottom(3) [expr {$ux([lindex $last_units 1]) - 0.2}] [expr {$m6_xc + 0.2}]

    # Substrate taps above and below the load, within the latch-up
    # distance of every unit. They run in local interconnect under the
    # metal1 stubs and reach vss only at the last units' stubs.
    set tap_x0 [expr {$x_left - 1.6}]
    set tap_x1 [expr {$m6_x + $m6_w}]
    set tap_low  [expr {$unit_y - 0.4}]
    set tap_high [expr {$unit_y + $unit_h + 0.4}]
    ota_tap p $tap_x0 $tap_x1 $tap_low 0
    ota_tap p $tap_x0 $tap_x1 $tap_high 0
    ota_paint li [expr {$tap_x0 - 0.08}] $tap_low [expr {$tap_x0 + 0.25}] $tap_high
    foreach k $last_units {
        ota_paint mcon [expr {$ux($k) - 0.3}] [expr {$tap_low - 0.085}] [expr {$ux($k) + 0.3}] [expr {$tap_low + 0.085}]
    }

    # --------------------------------------------------------------
    # Input pair, n-well on tail
    # --------------------------------------------------------------
    set pair_f   $finger(M1)
    set pair_l   $len(M1)
    set pitch    12.0
    set pair_y0  [expr {[lindex $line_vout 1] + 3.0}]
    set pieces   [split_fingers $nf(M1) $pair_pieces]
    set per_row  4
    set rows     [expr {$pair_pieces * 2 / $per_row}]
    set half_f   [expr {$pair_f / 2.0}]
    set bar_tail   [list [expr {-$half_f + 0.3}] [expr {-$half_f + 3.1}]]
    set bar_drainA [list [expr {-1.4}] [expr {1.4}]]
    set bar_drainB [list [expr {$half_f - 3.1}] [expr {$half_f - 0.3}]]
    set pair_x1 0
    set piece_index(A) 0
    set piece_index(B) 0
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$pair_y0 + 6.8 + $r * $pitch}]
        set pair_yc($r) $yc
        set order [expr {$r % 2 ? {B A A B} : {A B B A}}]
        set x $x_left

        # Dummy, all terminals on tail
        set dummy [pmos_piece DL$r $pair_f $pair_l 2 $x $yc 1 1]
        ota_dummy $dummy $yc $half_f $pair_l $bar_tail
        set x [expr {[dict get $dummy x1] + 0.3}]

        set gate_span(A) {}
        set gate_span(B) {}
        foreach side $order {
            set n [lindex $pieces $piece_index($side)]
            incr piece_index($side)
            set device [expr {$side eq "A" ? "M1" : "M2"}]
            set topc [expr {$side eq "A" ? 1 : 0}]
            set piece [pmos_piece ${device}_$r$piece_index($side) $pair_f $pair_l $n $x $yc $topc [expr {1 - $topc}]]
            set x [expr {[dict get $piece x1] + 0.3}]
            set contacts [dict get $piece contacts]
            set drain_bar [expr {$side eq "A" ? $bar_drainA : $bar_drainB}]
            for {set j 0} {$j < [llength $contacts]} {incr j} {
                set bar [expr {$j % 2 ? $bar_tail : $drain_bar}]
                strip_via [lindex $contacts $j] [expr {$yc + [lindex $bar 0] + 0.05}] [expr {$yc + [lindex $bar 1] - 0.05}]
            }
            set gates [dict get $piece gates]
            lappend gate_span($side) [lindex $gates 0] [lindex $gates end]
        }

        set dummy [pmos_piece DR$r $pair_f $pair_l 2 $x $yc 1 1]
        ota_dummy $dummy $yc $half_f $pair_l $bar_tail
        set pair_x1 [dict get $dummy x1]

        # Gate bars: A (vn) on top contacts, B (vp) on bottom contacts
        set pad [expr {$pair_l / 2.0 - 0.02}]
        foreach side {A B} trunk [list $x_ib $x_vp] sign {1 -1} {
            set first [tcl::mathfunc::min {*}$gate_span($side)]
            set last  [tcl::mathfunc::max {*}$gate_span($side)]
            set y0 [expr {$yc + $sign * ($half_f + 0.205)}]
            set y1 [expr {$yc + $sign * ($half_f + 0.435)}]
            set ya [expr {$yc + $sign * ($half_f + 0.465)}]
            ota_paint m1 [expr {$first - $pad}] [expr {min($y0, $y1)}] [expr {$last + $pad}] [expr {max($y0, $y1)}]
            ota_paint m1 [expr {$first - 0.16}] [expr {min($y0, $ya)}] [expr {$first + 0.16}] [expr {max($y0, $ya)}]
            ota_paint v1 [expr {$first - 0.13}] [expr {min($y0, $ya)}] [expr {$first + 0.13}] [expr {max($y0, $ya)}]
            ota_paint m2 $trunk [expr {min($y0, $ya) - 0.03}] [expr {$first + 0.16}] [expr {max($y0, $ya) + 0.03}]
            ota_via v1 [expr {$trunk + $gate_width / 2.0}] [expr {($y0 + $ya) / 2.0}]
        }

        # Metal2 bars of the row to the right-hand trunks
        ota_paint m2 [expr {$x_left - 0.2}] [expr {$yc + [lindex $bar_tail 0]}] [expr {$x_tail + 1.0}] [expr {$yc + [lindex $bar_tail 1]}]
        ota_paint m2 [expr {$x_left + 3.0}] [expr {$yc + [lindex $bar_drainA 0]}] [expr {$x_mirror + 1.0}] [expr {$yc + [lindex $bar_drainA 1]}]
        ota_paint m2 [expr {$x_left + 3.0}] [expr {$yc + [lindex $bar_drainB 0]}] [expr {$x_stage1 + 1.0}] [expr {$yc + [lindex $bar_drainB 1]}]
        ota_via v2 [expr {$x_tail + 0.5}]   [expr {$yc + ([lindex $bar_tail 0] + [lindex $bar_tail 1]) / 2.0}] 0.6 2.2
        ota_via v2 [expr {$x_mirror + 0.5}] [expr {$yc + ([lindex $bar_drainA 0] + [lindex $bar_drainA 1]) / 2.0}] 0.6 2.2
        ota_via v2 [expr {$x_stage1 + 0.5}] [expr {$yc + ([lindex $bar_drainB 0] + [lindex $bar_drainB 1]) / 2.0}] 0.6 2.2
        ota_via v1 [expr {$x_strap + 0.5}]  [expr {$yc + ([lindex $bar_tail 0] + [lindex $bar_tail 1]) / 2.0}] 0.4 2.2
    }
    set pair_top [expr {$pair_yc([expr {$rows - 1}]) + 6.0}]

    # Pair well taps, strapped to tail on the right
    for {set r 0} {$r <= $rows} {incr r} {
        set yt [expr {$pair_y0 + 0.8 + $r * $pitch}]
        ota_tap n [expr {$x_left + 0.2}] [expr {$x_strap - 0.3}] $yt
        ota_paint m1 [expr {$x_strap - 0.4}] [expr {$yt - 0.115}] [expr {$x_strap + 1.0}] [expr {$yt + 0.115}]
    }
    ota_paint m1 $x_strap [expr {$pair_y0 + 0.5}] [expr {$x_strap + 1.0}] [expr {$pair_top + 0.3}]
    ota_paint nwell [expr {$x_left - 0.5}] [expr {$pair_y0 + 0.2}] [expr {$x_strap + 1.2}] [expr {$pair_top + 0.6}]

    # Gate trunks and pins on the left edge
    ota_paint m1 $x_ib [expr {$pair_y0 + 1.5}] [expr {$x_ib + $gate_width}] [expr {$pair_top - 0.5}]
    ota_paint m1 $x_vp [expr {$pair_y0 + 1.5}] [expr {$x_vp + $gate_width}] [expr {$pair_top - 0.5}]
    set y_vn [expr {$pair_yc(1) + 6.0}]
    set y_vp [expr {$pair_yc(2) + 6.0}]
    ota_paint m2 0 [expr {$y_vn - 0.2}] [expr {$x_ib + $gate_width}] [expr {$y_vn + 0.2}]
    ota_via v1 [expr {$x_ib + $gate_width / 2.0}] $y_vn
    ota_paint m2 0 [expr {$y_vp - 0.2}] [expr {$x_vp + $gate_width}] [expr {$y_vp + 0.2}]
    ota_via v1 [expr {$x_vp + $gate_width / 2.0}] $y_vp
    dict set ports vn [list m2 0 [expr {$y_vn - 0.2}] 0.6 [expr {$y_vn + 0.2}]]
    dict set ports vp [list m2 0 [expr {$y_vp - 0.2}] 0.6 [expr {$y_vp + 0.2}]]

    # --------------------------------------------------------------
    # Vdd rows: M5 (tail), M7 (vout), M8 (ib), one finger size
    # --------------------------------------------------------------
    set vdd_f   $finger(M5)
    set vdd_l   $len(M5)
    set vpitch  [expr {$vdd_f + 1.6}]
    set vdd_y0  [expr {$pair_top + 2.2}]
    set half_v  [expr {$vdd_f / 2.0}]
    set bar_vdd [list [expr {-$half_v + 0.3}] [expr {$half_v - 0.3}]]
    set rowlist {}
    foreach name {M5 M7 M8} {
        set count_rows [expr {int(ceil(double($nf($name)) / $row_fingers))}]
        foreach n [split_fingers $nf($name) $count_rows] { lappend rowlist [list $name $n] }
    }
    set r 0
    foreach item $rowlist {
        lassign $item name n
        set yc [expr {$vdd_y0 + $half_v + 1.2 + $r * $vpitch}]
        set vdd_yc($r) $yc
        set piece [pmos_piece ${name}_$r $vdd_f $vdd_l $n $x_left $yc 1 0]
        set contacts [dict get $piece contacts]
        set gates    [dict get $piece gates]

        # Sources down to the tap bar, drains up to the metal2 bar
        set yt [expr {$yc - $half_v - 0.485}]
        ota_tap n [lindex $contacts 0] [expr {$x_strap - 0.3}] $yt
        ota_paint m1 [expr {$x_strap - 0.4}] [expr {$yt - 0.115}] [expr {$x_strap + 1.0}] [expr {$yt + 0.115}]
        for {set j 0} {$j < [llength $contacts]} {incr j} {
            set xj [lindex $contacts $j]
            if {$j % 2} {
                ota_paint m1 [expr {$xj - 0.115}] $yt [expr {$xj + 0.115}] [expr {$yc - $half_v + 0.1}]
            } else {
                strip_via $xj [expr {$yc + [lindex $bar_vdd 0] + 0.05}] [expr {$yc + [lindex $bar_vdd 1] - 0.05}]
            }
        }

        # Gate bar to the ib trunk
        set pad [expr {$vdd_l / 2.0 - 0.02}]
        ota_paint m1 $x_ib [expr {$yc + $half_v + 0.205}] [expr {[lindex $gates end] + $pad}] [expr {$yc + $half_v + 0.435}]

        # Drain bar
        set y0 [expr {$yc + [lindex $bar_vdd 0]}]
        set y1 [expr {$yc + [lindex $bar_vdd 1]}]
        switch $name {
            M5 {
                ota_paint m2 [expr {$x_left + 0.2}] $y0 [expr {$x_tail + 1.0}] $y1
                ota_via v2 [expr {$x_tail + 0.5}] $yc 0.6 [expr {$y1 - $y0 - 0.4}]
            }
            M7 {
                ota_paint m2 [expr {$x_left + 0.2}] $y0 [expr {$x_vout + 1.0}] $y1
                ota_via v2 [expr {$x_vout + 0.5}] $yc 0.6 [expr {$y1 - $y0 - 0.4}]
            }
            M8 {
                ota_paint m2 $x_ib $y0 $x_right $y1
                ota_via v1 [expr {$x_ib + $gate_width / 2.0}] $yc 0.3 [expr {$y1 - $y0 - 0.4}]
                dict set ports ib [list m2 [expr {$x_right - 0.6}] $y0 $x_right $y1]
            }
        }
        incr r
    }
    set vdd_rows $r
    set vdd_top [expr {$vdd_yc([expr {$vdd_rows - 1}]) + $half_v + 0.435}]
    ota_paint m1 $x_ib [expr {$vdd_y0 + 1.0}] [expr {$x_ib + $gate_width}] $vdd_top
    ota_paint nwell [expr {$x_left - 0.5}] $vdd_y0 [expr {$x_strap + 1.2}] [expr {$vdd_top + 2.2}]

    # Vdd rail along the top, with its n-tap
    set rail_y0 [expr {$vdd_top + 0.8}]
    set rail_y1 [expr {$rail_y0 + 1.4}]
    ota_paint m1 0 $rail_y0 $x_right $rail_y1
    ota_tap n [expr {$x_left}] [expr {$x_strap - 0.3}] [expr {($rail_y0 + $rail_y1) / 2.0}]
    ota_paint m1 $x_strap [expr {$vdd_y0 + 0.5}] [expr {$x_strap + 1.0}] $rail_y1
    set height $rail_y1
    dict set ports vdd [list m1 0 $rail_y0 $x_right $rail_y1]

    # --------------------------------------------------------------
    # Vertical trunks (metal3)
    # --------------------------------------------------------------
    set tail_y0 [expr {$pair_yc(0) - 5.0}]
    set tail_y1 $vdd_yc(0)
    for {set r 0} {$r < $vdd_rows} {incr r} {
        if {[lindex [lindex $rowlist $r] 0] eq "M5"} { set tail_y1 [expr {max($tail_y1, $vdd_yc($r) + 4.0)}] }
    }
    ota_paint m3 $x_tail $tail_y0 [expr {$x_tail + 1.0}] $tail_y1
    ota_paint m3 $x_mirror [lindex $line_mirror 0] [expr {$x_mirror + 1.0}] [expr {$pair_top - 5.0}]

    # --------------------------------------------------------------
    # Nulling resistor R1, stage1 on top, comp below
    # --------------------------------------------------------------
    # The top contact is set in the gap between two vdd-row drain bars,
    # so its metal2 strap to the stage1 trunk crosses no bar.
    set res_w [device_param $devices R1 w]
    set res_l [device_param $devices R1 l]
    set res_kind [string map {. p} [format "%.2f" $res_w]]
    set res_h [expr {$res_l + 4.16}]
    set res_top_mid 0
    for {set r 0} {$r < $vdd_rows - 1} {incr r} {
        set res_top_mid [expr {$vdd_yc($r) + $half_v + 0.9}]
        set res_y [expr {$res_top_mid + 1.08 - $res_h}]
        if {$res_y >= 1.4} break
    }
    ota_place sky130_fd_pr__res_high_po_$res_kind R1 [expr {$x_res - $res_w / 2.0}] $res_y \
        w $res_w l $res_l guard 0
    set res_bot_mid [expr {$res_y + 1.08}]

    # stage1 end
    ota_paint m1 [expr {$x_res - 0.25}] [expr {$res_top_mid - 0.5}] [expr {$x_res + 0.25}] [expr {$res_top_mid + 0.5}]
    ota_via v1 $x_res $res_top_mid 0.26 0.5
    ota_paint m2 $x_stage1 [expr {$res_top_mid - 0.3}] [expr {$x_res + 0.3}] [expr {$res_top_mid + 0.3}]
    ota_via v2 [expr {$x_stage1 + 0.5}] $res_top_mid
    ota_paint m3 $x_stage1 [lindex $line_stage1 0] [expr {$x_stage1 + 1.0}] [expr {$res_top_mid + 0.5}]

    # vout trunk from the M7 rows to the capacitor, pin on the right
    set vout_top 0
    foreach r [array names vdd_yc] {
        if {[lindex [lindex $rowlist $r] 0] eq "M7"} {
            set vout_top [expr {max($vout_top, $vdd_yc($r) + 4.0)}]
        }
    }
    ota_paint m3 $x_vout $cap_y0 [expr {$x_vout + 1.0}] $vout_top
    set y_vout [expr {$pair_yc(1) + 6.0}]
    ota_paint m3 $x_vout [expr {$y_vout - 0.5}] $x_right [expr {$y_vout + 0.5}]
    dict set ports vout [list m3 [expr {$x_right - 0.6}] [expr {$y_vout - 0.5}] $x_right [expr {$y_vout + 0.5}]]

    # --------------------------------------------------------------
    # Miller capacitor C1, bottom plate vout, top plate comp
    # --------------------------------------------------------------
    set cap_width [expr {$cap_pieces_x * ($cap_w + 2.46)}]
    set cap_x0 [expr {$x_vout - $cap_width}]
    ota_place sky130_fd_pr__cap_mim_m3_1 C1 $cap_x0 $cap_y0 w $cap_w l $cap_l \
        nx $cap_pieces_x ny $cap_pieces_y
    select cell C1
    set cap_box [box values]
    select clear
    set cap_x0 [expr {[lindex $cap_box 0] / 200.0}]
    set cap_x1 [expr {[lindex $cap_box 2] / 200.0}]
    set cap_y1 [expr {[lindex $cap_box 3] / 200.0}]
    ota_cap_straps $cap_x0 $cap_x1 $cap_y0 $cap_y1 $cap_pieces_x $cap_w

    # comp: top plate bar under the capacitor to the resistor's foot
    set comp_y [expr {$cap_y0 - 1.0}]
    ota_paint m4 [expr {$cap_x0 + 2.0}] [expr {$comp_y - 0.4}] [expr {$x_res - 0.6}] [expr {$comp_y + 0.4}]
    ota_paint m4 [expr {$x_res - 1.6}] [expr {$comp_y - 0.4}] [expr {$x_res - 0.6}] [expr {$res_bot_mid + 0.5}]
    ota_via v3 [expr {$x_res - 1.1}] $res_bot_mid 0.32 0.32
    ota_paint m3 [expr {$x_res - 1.6}] [expr {$res_bot_mid - 0.4}] [expr {$x_res - 0.3}] [expr {$res_bot_mid + 0.4}]
    ota_via v2 [expr {$x_res - 0.5}] $res_bot_mid
    ota_paint m2 [expr {$x_res - 0.7}] [expr {$res_bot_mid - 0.3}] [expr {$x_res + 0.3}] [expr {$res_bot_mid + 0.3}]
    ota_paint m1 [expr {$x_res - 0.25}] [expr {$res_bot_mid - 0.5}] [expr {$x_res + 0.25}] [expr {$res_bot_mid + 0.5}]
    ota_via v1 $x_res $res_bot_mid 0.26 0.5

    # --------------------------------------------------------------
    # Vss rail along the bottom, with its p-tap
    # --------------------------------------------------------------
    ota_paint m1 0 0 [expr {$x_vout - 1.0}] 1.0
    ota_tap p [expr {$x_left}] [expr {$x_vout - 2.0}] 0.5
    dict set ports vss [list m1 0 0 [expr {$x_vout - 1.0}] 1.0]

    # --------------------------------------------------------------
    # Port labels
    # --------------------------------------------------------------
    foreach name {vdd vss vp vn vout ib} {
        lassign [dict get $ports $name] layer x0 y0 x1 y1
        ota_box $x0 $y0 $x1 $y1
        label $name c $layer
        port make
    }
    select top cell
    puts "afe_ota: [format %.1f $x_right] x [format %.1f $height] um"
    return $ports
}

# ------------------------------------------------------------------
# Helpers used by draw_afe_ota
# ------------------------------------------------------------------

# Re-place after a rotation moved the bounding box
proc ota_place_again {name x y} {
    select cell $name
    set bbox [box values]
    set dx [expr {round($x * 200.0) - [lindex $bbox 0]}]
    set dy [expr {round($y * 200.0) - [lindex $bbox 1]}]
    if {$dx != 0} { move e [expr {$dx / 200.0}]um }
    if {$dy != 0} { move n [expr {$dy / 200.0}]um }
    select clear
}

# Metal1 stub from an upright unit's strip to a metal2 track, with via
proc unit_stub {side xc offset strip track} {
    set x [expr {$xc + $offset}]
    lassign $track t0 t1
    if {$side eq "top"} {
        ota_paint m1 [expr {$x - 0.16}] [expr {$strip - 0.2}] [expr {$x + 0.16}] $t1
    } else {
        ota_paint m1 [expr {$x - 0.16}] $t0 [expr {$x + 0.16}] [expr {$strip + 0.2}]
    }
    ota_via v1 $x [expr {($t0 + $t1) / 2.0}]
}

proc ota_track {track x0 x1} {
    lassign $track t0 t1
    ota_paint m2 [expr {min($x0, $x1) - 0.2}] $t0 [expr {max($x0, $x1) + 0.2}] $t1
}

# Dummy piece: strips and gate pads under one metal1 plate on tail
proc ota_dummy {piece yc half length bar} {
    set contacts [dict get $piece contacts]
    set x0 [expr {[lindex $contacts 0] - 0.115}]
    set x1 [expr {[lindex $contacts end] + 0.115}]
    ota_paint m1 $x0 [expr {$yc - $half - 0.435}] $x1 [expr {$yc + $half + 0.435}]
    foreach x $contacts {
        ota_paint v1 [expr {$x - 0.13}] [expr {$yc + [lindex $bar 0] + 0.05}] [expr {$x + 0.13}] [expr {$yc + [lindex $bar 1] - 0.05}]
    }
}

# Join the capacitor columns: bottom plates in metal3, top plates in
# metal4 below the array
proc ota_cap_straps {x0 x1 y0 y1 columns width} {
    set step [expr {($x1 - $x0 + 1.2) / $columns}]
    for {set c 0} {$c < $columns - 1} {incr c} {
        set xe [expr {$x0 + ($c + 1) * $step - 1.2}]
        ota_paint m3 $xe $y0 [expr {$xe + 1.2}] $y1
    }
    for {set c 0} {$c < $columns} {incr c} {
        set xm [expr {$x0 + $c * $step + 9.59}]
        ota_paint m4 $xm [expr {$y0 - 1.4}] [expr {$xm + 0.52}] $y0
    }
    ota_paint m4 [expr {$x0 + 9.59}] [expr {$y0 - 1.4}] [expr {$x0 + ($columns - 1) * $step + 10.11}] [expr {$y0 - 0.6}]
}
