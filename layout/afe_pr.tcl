# ------------------------------------------------------------------
# afe_pr.tcl -- drawn pseudo-resistors, replicas and settle boost
# ------------------------------------------------------------------

namespace eval pr {

    # Rules and pitches, um
    variable grid         0.005
    variable tap_gap      0.45  ;# tap centre to diffusion bottom
    variable track_pitch  0.9   ;# metal3 tracks of a channel
    variable track_width  0.4
    variable piece_gap    1.5   ;# gate stub to the next piece
    variable trunk_pitch  1.2
    variable trunk_width  0.6
    variable row_limit    378.0 ;# last gate stub of any row
    variable replica_unit 10    ;# nf 2 units in one replica piece

    # Nets wired by hand, never through a channel
    variable manual       {vp vn mf mr sv so}

    # Trunks, left to right
    variable trunk_nets   {vss settle ib settle_b boost_gate boost_pull boost_clamp sink_gate vdd gv go dv do vcm out}

    # Layout state, set by draw_afe_pr
    variable devices      {}
    variable tracks       {}
}

# ------------------------------------------------------------------
# Painting, coordinates in um
# ------------------------------------------------------------------

interp alias {} pr::area {} core_box
interp alias {} pr::rect {} core_rect

# Via with its metal enclosures, centred on (x, y)
proc pr::via {kind x y} {
    switch $kind {
        v1 { set size 0.26; set below m1; set above m2; set grow 0.03 }
        v2 { set size 0.28; set below m2; set above m3; set grow 0.05 }
        v3 { set size 0.32; set below m3; set above m4; set grow 0.03 }
    }
    set half [expr {$size / 2.0}]
    set outer [expr {$half + $grow}]
    rect $below [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect $above [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect $kind  [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Tap strip from x0 to x1 centred at yc, strapped in metal1
proc pr::tap {kind x0 x1 yc} {
    if {$kind eq "n"} { set diff nsd; set cont nsc } else { set diff psd; set cont psc }
    set y0 [expr {$yc - 0.085}]
    set y1 [expr {$yc + 0.085}]
    rect $diff [expr {$x0 - 0.12}] $y0 [expr {$x1 + 0.12}] $y1
    rect $cont $x0 $y0 $x1 $y1
    rect li    [expr {$x0 - 0.08}] $y0 [expr {$x1 + 0.08}] $y1
    rect mcon  $x0 $y0 $x1 $y1
    rect m1    [expr {$x0 - 0.06}] [expr {$y0 - 0.03}] [expr {$x1 + 0.06}] [expr {$y1 + 0.03}]
}

# Kit device with its bounding box moved to (x, y)
proc pr::place {generator name x y args} {
    variable grid
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set bbox [box values]
    set dx [expr {round($x / $grid) - [lindex $bbox 0]}]
    set dy [expr {round($y / $grid) - [lindex $bbox 1]}]
    if {$dx != 0} { move e ${dx}i }
    if {$dy != 0} { move n ${dy}i }
    select clear
    return [expr {([lindex $bbox 2] - [lindex $bbox 0]) * $grid}]
}

# ------------------------------------------------------------------
# Pieces from the netlist
# ------------------------------------------------------------------
# A piece is one kit device: a model, finger width and length, its
# strips' nets from left to right and one gate net. Nets are named
# here, never taken from the netlist, so LVS compares two views.

# The schematic gives a device as nf fingers of W / nf, repeated mult times
proc pr::size {name} {
    variable devices
    set entry [dict get $devices $name]
    set nf   [expr {int([device_param $devices $name nf])}]
    set mult 1
    if {[dict exists [dict get $entry params] mult]} {
        set mult [expr {int([device_param $devices $name mult])}]
    }
    return [dict create \
        model  [string map {sky130_fd_pr__ {}} [dict get $entry model]] \
        finger [expr {[device_param $devices $name w] / $nf}] \
        length [device_param $devices $name l] \
        nf     [expr {$nf * $mult}]]
}

proc pr::piece {label model finger length strips gate} {
    return [dict create label $label model $model finger $finger length $length \
        nf [expr {[llength $strips] - 1}] strips $strips gate $gate]
}

# One device, its fingers alternating source and drain
proc pr::device {name source drain gate {fingers 0}} {
    set size [size $name]
    if {$fingers == 0} { set fingers [dict get $size nf] }
    set strips {}
    for {set j 0} {$j <= $fingers} {incr j} {
        lappend strips [expr {$j % 2 ? $drain : $source}]
    }
    return [piece $name [dict get $size model] [dict get $size finger] [dict get $size length] $strips $gate]
}

# Devices of one size in series on shared diffusion, one finger each
proc pr::stack {names strips gate} {
    set first [size [lindex $names 0]]
    foreach name $names {
        set size [size $name]
        if {[dict get $size nf] != 1} { error "afe_pr: $name has more than one finger" }
        foreach key {model finger length} {
            if {[dict get $size $key] != [dict get $first $key]} {
                error "afe_pr: $name differs from [lindex $names 0] in $key"
            }
        }
    }
    return [piece [join $names _] [dict get $first model] [dict get $first finger] \
        [dict get $first length] $strips $gate]
}

# A device split into pieces of at most limit fingers, as evenly as
# possible, each piece ending in source strips where it can
proc pr::split {name source drain gate limit} {
    set nf [dict get [size $name] nf]
    set count [expr {int(ceil(double($nf) / $limit))}]
    set pieces {}
    for {set k 0} {$k < $count} {incr k} {
        set fingers [expr {($nf * ($k + 1)) / $count - ($nf * $k) / $count}]
        set piece [device $name $source $drain $gate $fingers]
        dict set piece label ${name}_$k
        lappend pieces $piece
    }
    return $pieces
}

# Replica bus: units of nf 2 sharing their drains, abutted in pieces
proc pr::replica {pattern source drain gate} {
    variable devices
    variable replica_unit
    set names [dict keys $devices $pattern]
    if {[llength $names] == 0} { error "afe_pr: no device $pattern" }
    set first [size [lindex $names 0]]
    foreach name $names {
        if {[size $name] ne $first} { error "afe_pr: replica unit $name differs" }
    }
    if {[dict get $first nf] != 2} { error "afe_pr: replica units need nf 2" }
    set units [llength $names]
    set count [expr {int(ceil(double($units) / $replica_unit))}]
    set base  [string map {* {} [ {} ] {}} $pattern]
    set pieces {}
    for {set k 0} {$k < $count} {incr k} {
        set share [expr {($units * ($k + 1)) / $count - ($units * $k) / $count}]
        set strips {}
        for {set j 0} {$j <= 2 * $share} {incr j} {
            lappend strips [expr {$j % 2 ? $drain : $source}]
        }
        lappend pieces [piece ${base}_$k [dict get $first model] [dict get $first finger] \
            [dict get $first length] $strips $gate]
    }
    return $pieces
}

# ------------------------------------------------------------------
# Piece geometry
# ------------------------------------------------------------------

proc pr::pitch {piece} {
    return [expr {[dict get $piece length] + 0.29}]
}

# Left bounding-box edge to the first strip centre
proc pr::edge {piece} {
    return [expr {[dict get $piece model] eq "pfet_01v8" ? 0.325 : 0.145}]
}

proc pr::width {piece} {
    return [expr {[dict get $piece nf] * [pitch $piece] + 2.0 * [edge $piece]}]
}

# Both strips of a short single finger leave upwards: each via moves
# outwards, so the two stubs keep their spacing
proc pr::jogged {piece tap_net} {
    variable manual
    if {[dict get $piece nf] != 1 || [pitch $piece] >= 1.0} { return 0 }
    foreach net [dict get $piece strips] {
        if {$net eq $tap_net || [lsearch -exact $manual $net] >= 0} { return 0 }
    }
    return 1
}

proc pr::gate_offset {piece tap_net} {
    return [expr {[jogged $piece $tap_net] ? 1.2 : 0.5}]
}

# Gate contact row above the diffusion, from the kit's generator
proc pr::gate_band {piece} {
    if {[dict get $piece model] eq "pfet_01v8"} { return {0.205 0.435} }
    return {0.16 0.39}
}

# Width a row of pieces takes from its first left edge to its last
# gate stub
proc pr::row_span {pieces tap_net} {
    variable piece_gap
    set span 0.0
    foreach piece $pieces {
        if {$span > 0} { set span [expr {$span + $piece_gap}] }
        set span [expr {$span + [width $piece] + [gate_offset $piece $tap_net]}]
    }
    return $span
}

# Fill rows left to right, opening a row when a piece does not fit
proc pr::pack {rows pieces x_start tap_net} {
    variable row_limit
    variable piece_gap
    foreach piece $pieces {
        set last [lindex $rows end]
        set trial [concat $last [list $piece]]
        if {[llength $rows] > 0 && $x_start + [row_span $trial $tap_net] <= $row_limit} {
            lset rows end $trial
        } else {
            lappend rows [list $piece]
        }
    }
    return $rows
}

# Largest finger count of one piece that fits a row alone
proc pr::row_fingers {piece x_start tap_net} {
    variable row_limit
    set free [expr {$row_limit - $x_start - 2.0 * [edge $piece] - [gate_offset $piece $tap_net]}]
    return [expr {int(floor($free / [pitch $piece]))}]
}

# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------
# A row is a tap strip on tap_net, pieces whose diffusions share one
# bottom edge above it, and a channel of metal3 tracks above them.
# Strips on the tap net drop to it in metal1; every other strip and
# every gate rises on a metal2 stub to its net's track.

proc pr::draw_row {row_name pieces x_start y_tap tap_kind tap_net} {
    variable tap_gap
    variable piece_gap
    variable manual
    variable track_pitch

    set y_bottom [expr {$y_tap + $tap_gap}]
    set x $x_start
    set top 0.0
    set row_stubs {}
    set strip_x [dict create]
    foreach piece $pieces {
        set model  [dict get $piece model]
        set finger [dict get $piece finger]
        set length [dict get $piece length]
        set nf     [dict get $piece nf]
        set pitch  [pitch $piece]
        set below  [expr {$model eq "pfet_01v8" ? 0.31 : 0.13}]
        set name   [string tolower ${row_name}_[dict get $piece label]]
        set wide   [place sky130_fd_pr__$model $name $x [expr {$y_bottom - $below}] \
                        w $finger l $length nf $nf guard 0 topc 1 botc 0]
        set yc     [expr {$y_bottom + $finger / 2.0}]
        set y_top  [expr {$y_bottom + $finger}]
        set top    [expr {max($top, $y_top)}]
        set first  [expr {$x + [edge $piece]}]
        set jog    [jogged $piece $tap_net]

        # Strips
        set strips [dict get $piece strips]
        for {set j 0} {$j <= $nf} {incr j} {
            set net [lindex $strips $j]
            set xs  [expr {$first + $j * $pitch}]
            dict lappend strip_x [dict get $piece label] [list $net $xs $yc]
            if {[lsearch -exact $manual $net] >= 0} continue
            if {$net eq $tap_net} {
                rect m1 [expr {$xs - 0.115}] $y_tap [expr {$xs + 0.115}] [expr {$y_bottom + 0.1}]
                continue
            }
            set xv $xs
            if {$jog} {
                set xv [expr {$j == 0 ? $xs - 0.6 : $xs + 0.6}]
                if {$j == 0} {
                    rect m1 [expr {$xv - 0.16}] [expr {$yc - 0.16}] [expr {$xs + 0.1}] [expr {$yc + 0.16}]
                } else {
                    rect m1 [expr {$xs - 0.1}] [expr {$yc - 0.16}] [expr {$xv + 0.16}] [expr {$yc + 0.16}]
                }
            }
            via v1 $xv $yc
            lappend row_stubs [list $net $xv $yc]
        }

        # Gate bar and its stub past the last strip
        lassign [gate_band $piece] band0 band1
        set pad    [expr {max($length / 2.0 - 0.02, 0.145)}]
        set gate_x [expr {$x + $wide + [gate_offset $piece $tap_net]}]
        set yg     [expr {$y_top + ($band0 + $band1) / 2.0}]
        rect m1 [expr {$first + $pitch / 2.0 - $pad}] [expr {$y_top + $band0}] \
            [expr {$gate_x + 0.16}] [expr {$y_top + $band1}]
        via v1 $gate_x $yg
        lappend row_stubs [list [dict get $piece gate] $gate_x $yg]

        set x_end $gate_x
        set x [expr {$gate_x + $piece_gap}]
    }

    variable row_limit
    if {$x_end > $row_limit + 0.001} { error "afe_pr: row $row_name ends at $x_end um" }

    # Tap strip and its stub
    set tap_x [expr {$x_end + 0.8}]
    tap $tap_kind [expr {$x_start - 0.2}] [expr {$tap_x + 0.2}] $y_tap
    via v1 $tap_x $y_tap
    lappend row_stubs [list $tap_net $tap_x $y_tap]

    set channel [expr {$top + 0.5 + $track_pitch}]
    return [dict create stubs $row_stubs channel $channel strips $strip_x \
        x_end $x_end tap_x $tap_x y_tap $y_tap top $top]
}

# Tracks of one channel, one a net in the order the stubs name them
proc pr::channel {row extra} {
    variable track_pitch
    set stubs [concat [dict get $row stubs] $extra]
    set nets {}
    foreach stub $stubs {
        set net [lindex $stub 0]
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    set y0 [dict get $row channel]
    set track_y [dict create]
    set k 0
    foreach net $nets {
        dict set track_y $net [expr {$y0 + $k * $track_pitch}]
        incr k
    }
    set last [expr {$y0 + ($k - 1) * $track_pitch}]
    return [dict create stubs $stubs track_y $track_y next_tap [expr {$last + 1.0}]]
}

# Stubs up to their tracks; tracks to the right-hand trunks
proc pr::draw_channel {channel trunk_x} {
    variable track_width
    variable trunk_width
    variable tracks
    set start [dict create]
    foreach stub [dict get $channel stubs] {
        lassign $stub net x y
        set yt [dict get [dict get $channel track_y] $net]
        rect m2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $yt
        via v2 $x $yt
        if {![dict exists $start $net] || $x < [dict get $start $net]} {
            dict set start $net $x
        }
    }
    set half [expr {$track_width / 2.0}]
    dict for {net yt} [dict get $channel track_y] {
        if {![dict exists $trunk_x $net]} { error "afe_pr: no trunk for $net" }
        set xt [dict get $trunk_x $net]
        rect m3 [expr {[dict get $start $net] - 0.2}] [expr {$yt - $half}] \
            [expr {$xt + $trunk_width}] [expr {$yt + $half}]
        via v2 [expr {$xt + $trunk_width / 2.0}] $yt
        dict lappend tracks $net $yt
    }
}

# Isolated p-well: deep n-well, n-well ring with its tap strip along
# the bottom, p-well inside
proc pr::pocket {x0 y0 x1 y1} {
    rect pwell [expr {$x0 + 1.1}] [expr {$y0 + 1.1}] [expr {$x1 - 1.1}] [expr {$y1 - 1.1}]
    rect nwell [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y0 + 1.1}]
    rect nwell [expr {$x0 - 0.5}] [expr {$y1 - 1.1}] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
    rect nwell [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x0 + 1.1}] [expr {$y1 + 0.5}]
    rect nwell [expr {$x1 - 1.1}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y1 + 0.5}]
    rect dnwell $x0 $y0 $x1 $y1
    tap n [expr {$x0 + 0.6}] [expr {$x1 - 0.6}] [expr {$y0 + 0.3}]
}

# A pocket of device rows from y0 up, its p-well on the rows' body net
# and its deep n-well ring tapped to ring_net at the first row.
# Returns the pocket's top, each row's body span and the drawn rows.
proc pr::draw_pocket {name rows y0 x_pocket trunk_x dnw_x0 ring_net} {
    set y [expr {$y0 + 2.1}]
    set drawn {}
    set bodies {}
    set k 0
    foreach pieces $rows {
        set row [pr::draw_row $name$k $pieces $x_pocket $y p $name]
        lappend drawn $row
        lappend bodies [list [expr {$y - 0.3}] [expr {[dict get $row channel] - 0.5}]]
        incr k
        set y [dict get [pr::channel $row {}] next_tap]
    }
    set x_end 0
    foreach row $drawn { set x_end [expr {max($x_end, [dict get $row tap_x])}] }
    set ring_x [expr {$x_end + 1.0}]
    set x1 [expr {$ring_x + 1.6}]
    set k 0
    foreach row $drawn {
        set extra {}
        if {$k == 0} {
            set ring_y [expr {$y0 + 0.3}]
            pr::via v1 $ring_x $ring_y
            set extra [list [list $ring_net $ring_x $ring_y]]
        }
        set channel [pr::channel $row $extra]
        pr::draw_channel $channel $trunk_x
        set y [dict get $channel next_tap]
        incr k
    }
    set y1 [expr {$y + 0.6}]
    pr::pocket $dnw_x0 $y0 $x1 $y1
    return [dict create y1 $y1 bodies $bodies rows $drawn]
}

# ------------------------------------------------------------------
# draw_afe_pr
# ------------------------------------------------------------------

proc draw_afe_pr {} {
    namespace upvar pr devices devices tracks tracks \
        trunk_nets trunk_nets trunk_pitch trunk_pitch trunk_width trunk_width \
        row_limit row_limit
    set devices [netlist_devices afe_pr]
    set tracks  [dict create]
    load afe_pr
    drc off
    box values 0 0 0 0

    # Floorplan, um
    set x_band    3.0         ;# first piece of a PMOS or substrate row
    set dnw_x0    2.0         ;# pocket deep n-well, left edge
    set x_pocket  [expr {$dnw_x0 + 2.1}]
    set y_out_pin 1.8         ;# out and vcm tracks to the left edge
    set y_vcm_pin 2.9
    set pin_track 0.6

    # --------------------------------------------------------------
    # Rows from the netlist sizes
    # --------------------------------------------------------------

    # Substrate: follower sinks, their diode, boost gate switch and
    # the boost gate's capacitor
    set substrate [list [list \
        [pr::device MSKD vss sink_gate sink_gate] \
        [pr::device MSKV vss gv sink_gate] \
        [pr::device MSKO vss go sink_gate] \
        [pr::device MBN ib boost_gate settle] \
        [pr::device MINN vss settle_b settle] \
        [pr::device MBC vss vss boost_gate]]]

    # out pocket, top row first: the out-side half beside the vcm
    # pocket, so its mid node reaches MFA in a straight line
    set out_rows [list [list [pr::device MFB out mf go]]]
    set out_rows [pr::pack $out_rows [pr::replica MRO* out do go] $x_pocket out]
    set out_rows [pr::pack $out_rows [list \
        [pr::device MSFO go vdd do] \
        [pr::device MDSO go do settle]] $x_pocket out]

    # vcm pocket, bottom row first: the vn half, then the vp half
    set vcm_rows [list [list [pr::device MFA vn mf gv]] \
                       [list [pr::stack {MRB MRA} {vp mr vcm} gv]]]
    set replicas [pr::replica MRV* vcm dv gv]
    set fill 0
    foreach index {0 1} {
        set row [lindex $vcm_rows $index]
        while {$fill < [llength $replicas]} {
            set trial [concat $row [list [lindex $replicas $fill]]]
            if {$x_pocket + [pr::row_span $trial vcm] > $row_limit} break
            set row $trial
            incr fill
        }
        lset vcm_rows $index $row
    }
    set vcm_rows [pr::pack $vcm_rows [lrange $replicas $fill end] $x_pocket vcm]
    set vcm_rows [pr::pack $vcm_rows [list \
        [pr::device MSFV gv vdd dv] \
        [pr::device MDSV gv dv settle]] $x_pocket vcm]

    # PMOS: boost rows of MBV and MBO about the reference, the boost
    # gate's pull-up, clamp and steering switch beside the last
    set probe    [pr::device MBV vdd dv boost_gate 1]
    set limit    [pr::row_fingers $probe $x_band vdd]
    set boost_v  [pr::split MBV vdd dv boost_gate $limit]
    set boost_o  [pr::split MBO vdd do boost_gate $limit]
    set nf_ref   [dict get [pr::size MREF] nf]
    set ref      [pr::split MREF vdd ib ib [expr {($nf_ref + 1) / 2}]]
    set ref_rows [list \
        [list [lindex $ref 0] \
              [pr::stack {MSV1 MSV2} {vdd sv dv} ib] \
              [pr::stack {MSO1 MSO2} {vdd so do} ib] \
              [pr::device MINP vdd settle_b settle] \
              [pr::device MDPV dv gv settle_b] \
              [pr::device MDPO do go settle_b]] \
        [concat [lrange $ref 1 end] [list [pr::device MSKR vdd sink_gate ib]]]]
    set boost_rows {}
    foreach v $boost_v o $boost_o {
        if {$v ne ""} { lappend boost_rows [list $v] }
        if {$o ne ""} { lappend boost_rows [list $o] }
    }
    set boost_rows [pr::pack $boost_rows [list \
        [pr::device MBL vdd boost_pull ib] \
        [pr::device MBU boost_pull boost_gate settle] \
        [pr::device MBP boost_gate ib settle_b] \
        [pr::device MBK vdd boost_clamp settle] \
        [pr::device MBD boost_clamp boost_gate boost_gate]] $x_band vdd]
    set middle [expr {[llength $boost_rows] / 2}]
    set pmos_rows [concat [lrange $boost_rows 0 [expr {$middle - 1}]] $ref_rows \
        [lrange $boost_rows $middle end]]

    # --------------------------------------------------------------
    # Trunks right of the widest row
    # --------------------------------------------------------------

    set x_trunk [expr {$row_limit + 6.0}]
    set trunk_x [dict create]
    foreach net $trunk_nets {
        dict set trunk_x $net $x_trunk
        set x_trunk [expr {$x_trunk + $trunk_pitch}]
    }
    set x_caps [expr {$x_trunk + 2.4}]

    # --------------------------------------------------------------
    # Substrate row
    # --------------------------------------------------------------

    set y [expr {$y_vcm_pin + 1.0}]
    set row [pr::draw_row sub [lindex $substrate 0] $x_band $y p vss]
    set sub_body [list [expr {$y - 0.3}] [expr {[dict get $row channel] - 0.5}]]
    set channel [pr::channel $row {}]
    pr::draw_channel $channel $trunk_x
    set y_sub_top [dict get $channel next_tap]

    # --------------------------------------------------------------
    # out pocket, deep n-well on vdd
    # --------------------------------------------------------------

    set out [pr::draw_pocket out [lreverse $out_rows] [expr {$y_sub_top + 1.0}] \
        $x_pocket $trunk_x $dnw_x0 vdd]
    set out_bodies [dict get $out bodies]
    set out_drawn  [dict get $out rows]

    # --------------------------------------------------------------
    # vcm pocket, deep n-well on vcm
    # --------------------------------------------------------------

    set vcm [pr::draw_pocket vcm $vcm_rows [expr {[dict get $out y1] + 6.5}] \
        $x_pocket $trunk_x $dnw_x0 vcm]
    set vcm_bodies [dict get $vcm bodies]
    set vcm_drawn  [dict get $vcm rows]
    set vcm_y1 [dict get $vcm y1]

    # --------------------------------------------------------------
    # PMOS band, n-well on vdd
    # --------------------------------------------------------------

    set well_y0 [expr {$vcm_y1 + 4.7}]
    set y [expr {$well_y0 + 0.8}]
    set x_end 0
    set k 0
    set pmos_bodies {}
    foreach pieces $pmos_rows {
        set row [pr::draw_row pmos$k $pieces $x_band $y n vdd]
        lappend pmos_bodies [list [expr {$y - 0.3}] [expr {[dict get $row channel] - 0.5}]]
        set channel [pr::channel $row {}]
        pr::draw_channel $channel $trunk_x
        set x_end [expr {max($x_end, [dict get $row tap_x])}]
        set y [dict get $channel next_tap]
        incr k
    }
    set well_y1 [expr {$y - 0.5}]
    pr::rect nwell [expr {$x_band - 1.0}] $well_y0 [expr {$x_end + 1.0}] $well_y1

    # --------------------------------------------------------------
    # Hand-wired nets: vp, vn and the mid node of PR_f
    # --------------------------------------------------------------
    # vp and vn leave on metal2 from the outer strips of their halves
    # straight to the left edge. mf drops from MFA to MFB across the
    # gap between the pockets, clear of every channel stub.

    set ports [dict create]
    set strips_vn [dict get [dict get [lindex $vcm_drawn 0] strips] MFA]
    set strips_vp [dict get [dict get [lindex $vcm_drawn 1] strips] MRB_MRA]
    set strips_mf [dict get [dict get [lindex $out_drawn end] strips] MFB]
    foreach {net strips} [list vn $strips_vn vp $strips_vp] {
        lassign [lindex $strips 0] - xs yc
        pr::via v1 $xs $yc
        pr::rect m2 0 [expr {$yc - 0.2}] $xs [expr {$yc + 0.2}]
        dict set ports $net [list m2 0 [expr {$yc - 0.2}] 0.6 [expr {$yc + 0.2}]]
    }
    lassign [lindex $strips_vn 1] - x_top y_top
    lassign [lindex $strips_mf 1] - x_low y_low
    if {abs($x_top - $x_low) > 0.001} { error "afe_pr: the mf strips are not aligned" }
    pr::via v1 $x_top $y_top
    pr::via v1 $x_low $y_low
    pr::rect m2 [expr {$x_top - 0.16}] $y_low [expr {$x_top + 0.16}] $y_top

    # --------------------------------------------------------------
    # Loop capacitors beside the trunks
    # --------------------------------------------------------------
    # The capacitors are stacked in one column, each at the height of a
    # row body, where no channel track crosses the trunks. Both plates
    # are strapped at that height: the bottom plate in metal3 from its
    # trunk and the top plate in metal4 from a trunk further left, so
    # the top plate's via stack stays clear of the bottom plate's strap.
    # No strap may pass another capacitor, whose bottom plate reaches
    # metal4 along its right-hand edge.

    set heights {}
    foreach body [concat [list $sub_body] $out_bodies $vcm_bodies $pmos_bodies] {
        lappend heights [expr {([lindex $body 0] + [lindex $body 1]) / 2.0}]
    }
    set y_free 0.0
    set width  0.0
    foreach {name top bottom} {CCO go do CDO do out CDV dv vcm CCV gv dv} {
        set cap_w [device_param $devices $name w]
        set cap_l [device_param $devices $name l]
        set x_top    [expr {[dict get $trunk_x $top] + $trunk_width / 2.0}]
        set x_bottom [expr {[dict get $trunk_x $bottom] + $trunk_width / 2.0}]
        if {$x_top >= $x_bottom} { error "afe_pr: the $top trunk must lie left of $bottom" }
        set y_strap ""
        foreach height $heights {
            if {$height - 1.5 >= $y_free} { set y_strap $height; break }
        }
        if {$y_strap eq ""} { error "afe_pr: no row body left for $name" }
        set y_cap [expr {$y_strap - 1.5}]
        pr::place sky130_fd_pr__cap_mim_m3_1 [string tolower $name] $x_caps $y_cap w $cap_w l $cap_l
        pr::rect m3 [expr {$x_bottom - 0.3}] [expr {$y_strap - 0.3}] [expr {$x_caps + 1.0}] [expr {$y_strap + 0.3}]
        pr::via v2 $x_bottom $y_strap
        pr::rect m4 [expr {$x_top - 0.3}] [expr {$y_strap - 0.3}] [expr {$x_caps + 2.0}] [expr {$y_strap + 0.3}]
        pr::via v3 $x_top $y_strap
        pr::via v2 $x_top $y_strap
        pr::rect m3 [expr {$x_top - 0.3}] [expr {$y_strap - 0.3}] [expr {$x_top + 0.3}] [expr {$y_strap + 0.3}]
        dict lappend tracks $bottom $y_strap
        dict lappend tracks $top $y_strap
        set y_free [expr {$y_cap + $cap_l + 2.0}]
        set width  [expr {max($width, $x_caps + $cap_w + 3.0)}]
    }

    # --------------------------------------------------------------
    # Rails, trunks and pins
    # --------------------------------------------------------------

    set rail_y0 [expr {$well_y1 + 0.6}]
    set rail_y1 [expr {$rail_y0 + 1.2}]
    pr::rect m1 0 0 $width 1.0
    pr::rect m1 0 $rail_y0 $width $rail_y1
    dict set ports vss [list m1 0 0 $width 1.0]
    dict set ports vdd [list m1 0 $rail_y0 $width $rail_y1]

    # out and vcm run under the substrate row to the left edge
    set half [expr {$pin_track / 2.0}]
    foreach {net yp} [list out $y_out_pin vcm $y_vcm_pin] {
        set xt [dict get $trunk_x $net]
        pr::rect m3 0 [expr {$yp - $half}] [expr {$xt + $trunk_width}] [expr {$yp + $half}]
        pr::via v2 [expr {$xt + $trunk_width / 2.0}] $yp
        dict lappend tracks $net $yp
        dict set ports $net [list m3 0 [expr {$yp - $half}] 1.0 [expr {$yp + $half}]]
    }

    foreach net $trunk_nets {
        set xt [dict get $trunk_x $net]
        set xm [expr {$xt + $trunk_width / 2.0}]
        set ys [lsort -real [dict get $tracks $net]]
        set low  [expr {[lindex $ys 0] - 0.3}]
        set high [expr {[lindex $ys end] + 0.3}]
        switch $net {
            vss { set low 0.2; pr::via v1 $xm 0.5 }
            vdd { set high [expr {$rail_y1 - 0.2}]; pr::via v1 $xm [expr {($rail_y0 + $rail_y1) / 2.0}] }
            ib - settle {
                set low 0
                dict set ports $net [list m2 $xt 0 [expr {$xt + $trunk_width}] 1.0]
            }
        }
        pr::rect m2 $xt $low [expr {$xt + $trunk_width}] $high
    }

    # --------------------------------------------------------------
    # Port labels, in the order of the subcircuit
    # --------------------------------------------------------------

    foreach net {vdd vss vcm settle vp vn out ib} {
        lassign [dict get $ports $net] layer x0 y0 x1 y1
        pr::area $x0 $y0 $x1 $y1
        label $net c $layer
        port make
    }
    select top cell
    puts "afe_pr: [format %.1f $width] x [format %.1f $rail_y1] um"
    return $ports
}
