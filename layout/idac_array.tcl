set map_file layout/idac_array.map
set unit_netlist build/cells/idac_unit.spice
set out_dir build/layout

# repeatable names for the generated device cells
random seed 1
drc off
units microns

proc fail {message} {
    puts stderr "idac_array.tcl: $message"
    exit 1
}

proc snap {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc snap_up {value step} {
    format %.3f [expr {ceil($value / $step - 1e-9) * $step}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

# square cut of a via or contact, drawn 0.2 um as Magic expects, with its metals around it
proc via {layer x y {below {}} {above {}}} {
    foreach metal [list $below $above] {
        if {$metal ne ""} {rect $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]}
    }
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc microns {text} {
    if {![regexp {^([0-9.eE+-]+)(u|n)?$} $text -> number suffix]} {fail "size $text is not a number"}
    if {$suffix eq "n"} {return [expr {$number * 1e-3}]}
    return $number
}

# w and l of a device line of the unit's netlist
proc device_size {netlist name} {
    if {[catch {open $netlist} handle]} {fail "cannot read $netlist"}
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        if {[lindex $line 0] ne $name} continue
        if {![regexp {\mw=(\S+)} $line -> w] || ![regexp {\ml=(\S+)} $line -> l]} {fail "$name has no w or l"}
        return [list [microns $w] [microns $l]]
    }
    fail "$name not found in $netlist"
}

# array map, top row first
proc read_map {path} {
    if {[catch {open $path} handle]} {fail "cannot read $path"}
    set text [read $handle]
    close $handle
    set known {d b0 b1 b2 b3 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 m l}
    set rows {}
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line "#"] 0]]
        if {$line eq ""} continue
        foreach token $line {
            if {[lsearch -exact $known $token] < 0} {fail "unknown token $token in $path"}
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {fail "$path has no rows"}
    set width [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $width} {fail "$path is not rectangular"}
    }
    if {$width % 2 == 0 || [llength $rows] % 2 == 0} {fail "$path must have odd rows and columns"}
    set ring [concat [lindex $rows 0] [lindex $rows end]]
    foreach row $rows {lappend ring [lindex $row 0] [lindex $row end]}
    if {[lsort -unique $ring] ne "d"} {fail "the outer ring of $path must be dummies"}
    foreach token [lrange $known 1 end] {
        if {[lsearch -exact [concat {*}$rows] $token] < 0} {fail "$path has no unit of $token"}
    }
    return $rows
}

# cell line of a map token: cell0 to cell18, then cellm and celll; -1 for a dummy
proc line_index {token} {
    switch -regexp -matchvar match -- $token {
        {^b([0-3])$} {return [lindex $match 1]}
        {^s([0-9]+)$} {return [expr {3 + [lindex $match 1]}]}
        {^m$} {return 19}
        {^l$} {return 20}
    }
    return -1
}

proc layer_bbox {cell layer} {
    load $cell -silent
    select top cell
    box values {*}[box values]
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    if {[llength $bbox] != 4} {fail "$cell has no $layer"}
    return $bbox
}

proc shift {bbox dx dy} {
    lassign $bbox x0 y0 x1 y1
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}

proc centre_x {bbox} {expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}}
proc centre_y {bbox} {expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}}

set rows [read_map $map_file]
lassign [device_size $unit_netlist xm1] w1 l1
lassign [device_size $unit_netlist xm2] w2 l2

# devices: the source's gate contact faces up, the cascode's down, so each gate
# meets its own bias track; no vias inside, so metal2 stays free for routing.
# The source's gate contact covers only a fifth of its gate, because the
# extraction couples a contact's metal1 to the vss plane through the shields above it.
load idac_unit -silent
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_pmos m1 w $w1 l $l1 nf 1 m 1 topc 1 botc 0 polycov 20 viasrc 0 viadrn 0 viagate 0
set source_cell [cellname list children idac_unit]
select cell m1
delete
magic::gencell sg13g2::sg13_lv_pmos m2 w $w2 l $l2 nf 1 m 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
set cascode_cell [lindex [lsearch -inline -all -not -exact [cellname list children idac_unit] $source_cell] 0]
select cell m2
delete

foreach {name cell} [list source $source_cell cascode $cascode_cell] {
    load $cell -silent
    select top cell
    set outline($name) [box values]
    foreach layer {pmos pdiff pdiffc polycont} {
        set shape($name,$layer) [layer_bbox $cell $layer]
    }
}

# unit pitch: cell0 to cell18 take slots 0 to 18, then vss and vdd, cellm two slots on,
# celll two further and a last vdd track. cellm has no track beside it: at slow its
# replica holds it only 0.7 of the way to vdd, so all its capacitance reaches the diode.
# 26 slots fit the 12.6 um unit only on a 0.48 um pitch.
set track_pitch 0.48
set track_width 0.24
set tracks 26
set mirror_slot 22
set lfp_slot 24
set vss_slots {19}
set vdd_slots {20 25}
set bus_pitch 0.6
set rail 0.3
set device_gap 0.6
set source_width [expr {[lindex $shape(source,pdiff) 2] - [lindex $shape(source,pdiff) 0]}]
set cascode_width [expr {[lindex $shape(cascode,pdiff) 2] - [lindex $shape(cascode,pdiff) 0]}]
set content [expr {$source_width + $device_gap + $cascode_width}]
set unit_width [snap_up [expr {max($content + 1.6, $tracks * $track_pitch + 0.12)}] 0.05]

# placement of both devices in the unit: channels on one centre line, as low as
# the cascode's gate contact (0.3 um above the rail) and the source's diffusion allow
set gate_to_channel [expr {[centre_y $shape(cascode,pmos)] - [centre_y $shape(cascode,polycont)]}]
set source_half [expr {([lindex $shape(source,pdiff) 3] - [lindex $shape(source,pdiff) 1]) / 2.0}]
set channel_y [snap [expr {max(0.75 + $gate_to_channel, $rail + 0.5 + $source_half)}]]
set cascode_gate_y [snap [expr {$channel_y - $gate_to_channel}]]
set cascode_x [snap [expr {($unit_width - $content) / 2.0 + $source_width + $device_gap - [lindex $shape(cascode,pdiff) 0] + [lindex $outline(cascode) 0]}]]
set cascode_y [snap [expr {$channel_y - [centre_y $shape(cascode,pmos)] + [lindex $outline(cascode) 1]}]]
set source_x [snap [expr {($unit_width - $content) / 2.0 - [lindex $shape(source,pdiff) 0] + [lindex $outline(source) 0]}]]

# a narrow pair leaves too little room between the bias tracks, so the source is raised
set source_gate_offset [expr {[centre_y $shape(source,polycont)] - [centre_y $shape(source,pmos)]}]
set source_channel_y [snap_up [expr {max($channel_y, $cascode_gate_y + 1.02 - $source_gate_offset)}] 0.005]
set source_y [snap [expr {$source_channel_y - [centre_y $shape(source,pmos)] + [lindex $outline(source) 1]}]]

foreach name {source cascode} {
    set dx [expr {[set ${name}_x] - [lindex $outline($name) 0]}]
    set dy [expr {[set ${name}_y] - [lindex $outline($name) 1]}]
    foreach layer {pmos pdiff pdiffc polycont} {
        set at($name,$layer) [shift $shape($name,$layer) $dx $dy]
    }
}
set source_gate_y [centre_y $at(source,polycont)]
set source_gate_x [centre_x $at(source,polycont)]
set cascode_gate_x [centre_x $at(cascode,polycont)]

# spacing beside a wide plane: 0.24 um, and 0.6 um where a plane runs beside a
# line for 10 um or more
set gap 0.24
set long_gap 0.6
set pad_half 0.25
set shield_gap 0.25
set stub_clear [expr {0.15 + $shield_gap}]
set notch_half [expr {0.15 + $gap}]
set strip_half 0.35
set strip_clear [expr {$strip_half + $gap}]
set landing_half 0.25
set pad_clear 0.5
set landing_clear [expr {$landing_half + $gap}]

# the shield band must reach above a stub by the pad's clearance and 0.2 um of
# metal, and hold the band's via2 above the vss strip's hole
lassign $at(cascode,pdiffc) cx0 cy0 cx1 cy1
set stub_low [expr {max($cascode_gate_y + 0.51, $cy0 + 0.15)}]
set band_above [expr {max(0.15 + $pad_clear + 0.2, $strip_clear + 0.3)}]

# the vbp track's centre lies 0.03 um and the band's top 0.43 um below the row's top
set top [expr {max([lindex $at(source,pdiff) 3], [lindex $at(cascode,pdiff) 3])}]
set unit_height [snap_up [expr {max($top + 0.45, $source_gate_y + 0.15 + 0.4, $stub_low + $band_above + 0.43)}] 0.05]

# vbp runs along the top edge of the row, clear of the cascode's drain, and reaches
# the source's gate contact through a metal1 riser; vcas stays on the cascode's gate contact
set vbp_via_y [snap [expr {$unit_height - 0.33}]]
set vbp_track_y [snap [expr {$vbp_via_y + 0.3}]]

# metal2 vdd shield band between the bias tracks, over n1, the source's gate and the
# top of the cascode's drain
set shield_low [expr {$cascode_gate_y + 0.15 + $shield_gap}]
set shield_high [expr {$vbp_track_y - 0.15 - $shield_gap}]

# The output stub runs along the middle of the band, so the holes of the metal3
# plane around the stubs lie over the band and away from the vbp tracks. It lands
# on the cascode's drain or on a metal1 extension of it above a narrow cascode.
set stub_y [snap [expr {min(max(($shield_low + $shield_high) / 2.0, $stub_low), $shield_high - $band_above)}]]
set drain_x [snap [expr {$cx1 - 0.08}]]
if {$stub_y < $stub_low - 1e-6} {fail "no room for the output stub in the shield band"}

# every piece of the shield meets the metal3 plane through a via2 above the vss
# strip, and the rail through a via1 on the source's rail strap where no mirror or
# LFP stub passes over from the column to the left
set shield_via_low [expr {max($shield_low + 0.1, 0.35)}]
set shield_via_high [expr {min($shield_high - 0.1, [lindex $at(source,pdiffc) 3] - 0.15)}]
if {$shield_via_high < $shield_via_low} {fail "no room for the metal2 shield's via on the source"}
set shield_via_y [snap [expr {($shield_via_low + $shield_via_high) / 2.0}]]
set shield_up_y [snap_up [expr {$stub_y + $strip_clear + 0.15}] 0.005]
if {$shield_up_y > $shield_high - 0.15} {fail "no room for the metal2 shield's via to the vdd plane"}

# ties between the planes, half a row away from the stubs
set tie_y [snap [expr {$stub_y + $unit_height / 2.0}]]

# cell18's track lies just left of the drain, so every stub of cell0 to cell18 runs
# left from the drain and the mirror's and LFP line's run right. On a narrow unit the
# first tracks of a column lie over the column to its left.
set first_track [snap [expr {$drain_x - 0.1 - 18 * $track_pitch}]]

proc slot_x {slot} {
    global first_track track_pitch
    expr {$first_track + $slot * $track_pitch}
}

# metal4 vdd under cellm and celll, with the vss plane a long gap away on both sides
set zone_left [expr {[slot_x 20] - 0.15}]
# the zone ends under celll's left edge, where the cell0 stubs of the next column
# leave room for it, and the gap beyond lies under celll and its vdd track
set zone_right [expr {[slot_x 23] + 0.35}]
set plane_end [expr {$zone_left - $long_gap}]

puts "idac_array.tcl: source w $w1 l $l1, cascode w $w2 l $l2, unit $unit_width x $unit_height um"

# unit cell
load idac_unit -silent
box values [snap $source_x] [snap $source_y] [snap $source_x] [snap $source_y]
getcell $source_cell
identify m1
box values [snap $cascode_x] [snap $cascode_y] [snap $cascode_x] [snap $cascode_y]
getcell $cascode_cell
identify m2

# n-well, and the row's vdd rail over the well ties
rect nwell 0 0 $unit_width $unit_height
rect metal1 0 0 $unit_width $rail
rect nsd 0.4 0 [expr {$unit_width - 0.4}] $rail
rect nsc 0.47 0.07 [expr {$unit_width - 0.47}] 0.23

# source to the rail
lassign $at(source,pdiffc) sx0 sy0 sx1 sy1
rect metal1 [expr {$sx0 - 0.05}] 0.2 [expr {$sx0 + 0.21}] [expr {$sy0 + 0.1}]

# n1, from the source's drain to the cascode's source, no taller than either contact
# so that it keeps clear of the gate contacts of a narrow device
set jumper_low [expr {max($channel_y - 0.15, $sy0, $cy0)}]
set jumper_high [expr {min($channel_y + 0.15, $sy1, $cy1)}]
if {$jumper_high < $jumper_low + 0.16} {
    set jumper_low [expr {max($channel_y - 0.15, $cy0)}]
    set jumper_high [expr {min($channel_y + 0.15, $cy1)}]
    rect metal1 [expr {$sx1 - 0.21}] $jumper_low [expr {$sx1 + 0.05}] [expr {$sy0 + 0.1}]
}
rect metal1 [expr {$sx1 - 0.21}] $jumper_low [expr {$cx0 + 0.21}] $jumper_high

# drain extension up to the output stub
if {$stub_y + 0.15 > $cy1} {
    rect metal1 [expr {$cx1 - 0.21}] [expr {$cy1 - 0.1}] [expr {$cx1 + 0.05}] [expr {$stub_y + 0.15}]
}

# array
set columns [llength [lindex $rows 0]]
set row_count [llength $rows]
set width [expr {$columns * $unit_width}]
set height [expr {$row_count * $unit_height}]
set well_margin 0.6
set ring_gap 1.2
set ring_width 0.4

# bias straps over the dummy column, vbp's 8.1 um inside the well, and bias tracks
# only over rows of live units, so no vbp metal has the substrate within the
# extraction's 8 um side halo
set strap_x(vcas) 6.6
set strap_x(vbp) 7.5
set strap_low [expr {$unit_height + $cascode_gate_y - 0.15}]
set strap_high [expr {($row_count - 2) * $unit_height + $vbp_track_y + 0.15}]
set track_right [expr {($columns - 1) * $unit_width}]
set bus_y [expr {$height + $well_margin + $ring_gap + $ring_width + 1.15}]
set mirror_bus_y [expr {-$well_margin - $ring_gap - $ring_width - 1.15}]
set lfp_bus_y [expr {$mirror_bus_y - $bus_pitch}]

# extents of the planes
set first_column_x $unit_width
set last_column_x [expr {($columns - 2) * $unit_width}]
set plane_left [expr {$first_column_x + [slot_x 0] - 0.7}]
set plane_right [expr {$last_column_x + [slot_x 25] + 0.6}]
set plane_top [expr {$bus_y - 0.15 - $long_gap}]
set plate_top [expr {-$long_gap}]
set bus_left [expr {$first_column_x + [slot_x $mirror_slot] - 0.15}]
set bus_right [expr {$last_column_x + [slot_x $lfp_slot] + 0.15}]
set bus_hole_low [expr {$lfp_bus_y - 0.15 - $long_gap}]
set bus_hole_high [expr {$mirror_bus_y + 0.15 + $long_gap}]
set plate_bottom [expr {$bus_hole_low - 0.6}]
set plate_tie_y [expr {($plate_top + $bus_hole_high) / 2.0}]

proc clear {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    erase $layer
}

proc track {layer x y0 y1} {
    global track_width
    rect $layer [expr {$x - $track_width / 2.0}] $y0 [expr {$x + $track_width / 2.0}] $y1
}

# horizontal extent of a cell line's stub on metal4, at least 0.6 um for the minimum area
proc jog_extent {track_x} {
    global drain_x
    set x0 [expr {min($drain_x, $track_x) - 0.15}]
    set x1 [expr {max($drain_x, $track_x, $x0 + 0.45) + 0.15}]
    list $x0 $x1
}

load idac_array -silent

# units per the map
for {set row 0} {$row < $row_count} {incr row} {
    set y [expr {($row_count - 1 - $row) * $unit_height}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $unit_width}]
        box values [snap $x] [snap $y] [snap $x] [snap $y]
        getcell idac_unit
        identify unit_${row}_$column
        set slot [line_index [lindex $rows $row $column]]
        if {$slot == 19} {set slot $mirror_slot}
        if {$slot == 20} {set slot $lfp_slot}
        set unit_slot($row,$column) $slot
    }
}

# Each line runs only in the columns that hold its units and only as far as its
# farthest unit: cell0 to cell18 down from their buses above the array to their
# lowest unit, cellm and celll up from theirs below it to their topmost unit.
# A line's capacitance slows its settling and, on cellm, carries the supply into the diode.
for {set slot 0} {$slot < $tracks} {incr slot} {
    set first_column($slot) -1
    set last_column($slot) -1
}
for {set column 0} {$column < $columns} {incr column} {
    for {set slot 0} {$slot < $tracks} {incr slot} {set reach($column,$slot) -1}
    for {set row 0} {$row < $row_count} {incr row} {
        set slot $unit_slot($row,$column)
        if {$slot < 0} continue
        set y [expr {($row_count - 1 - $row) * $unit_height}]
        if {$slot < 19} {
            set end [expr {$y + $stub_y - 0.15}]
            if {$reach($column,$slot) < 0 || $end < $reach($column,$slot)} {set reach($column,$slot) $end}
        } else {
            set end [expr {$y + $stub_y + $landing_half}]
            if {$end > $reach($column,$slot)} {set reach($column,$slot) $end}
        }
        if {$first_column($slot) < 0} {set first_column($slot) $column}
        if {$column < $first_column($slot)} {set first_column($slot) $column}
        if {$column > $last_column($slot)} {set last_column($slot) $column}
    }
    set zone_top($column) [expr {max($reach($column,$mirror_slot), $reach($column,$lfp_slot)) + 0.6}]
}

# Metals are painted first, then the holes cut, then the wiring and every via, since
# an erase would also take the metal of a via already in place.

# bias tracks over the rows of live units, and the metal2 shield band of every row
for {set row 0} {$row < $row_count} {incr row} {
    set y [expr {$row * $unit_height}]
    if {$row > 0 && $row < $row_count - 1} {
        rect metal2 [expr {$strap_x(vbp) - 0.15}] [expr {$y + $vbp_track_y - 0.15}] $track_right [expr {$y + $vbp_track_y + 0.15}]
        rect metal2 [expr {$strap_x(vcas) - 0.15}] [expr {$y + $cascode_gate_y - 0.15}] $track_right [expr {$y + $cascode_gate_y + 0.15}]
    }
    rect metal2 0 [expr {$y + $shield_low}] $width [expr {$y + $shield_high}]
}

# vdd plane on metal3 over the bias tracks and under the mirror and LFP buses, with a slot for the straps
rect metal3 -$well_margin $plate_bottom [expr {$width + $well_margin}] [expr {$height + $well_margin}]
clear metal3 [expr {$strap_x(vcas) - 0.15 - $long_gap}] [expr {$strap_low - $long_gap}] \
    [expr {$strap_x(vbp) + 0.15 + $long_gap}] [expr {$strap_high + $long_gap}]

# vss plane on metal4 under the cell lines, with vdd under cellm and celll and under their buses
rect metal4 $plane_left 0 $plane_right $plane_top
for {set column 1} {$column < $columns - 1} {incr column} {
    if {$zone_top($column) < 0} continue
    set x [expr {$column * $unit_width}]
    clear metal4 [expr {$x + $zone_left - $long_gap}] -0.1 [expr {$x + $zone_right + $long_gap}] [expr {$zone_top($column) + $long_gap}]
    rect metal4 [expr {$x + $zone_left}] $plate_top [expr {$x + $zone_right}] $zone_top($column)
}
rect metal4 [expr {$bus_left - $long_gap - 0.6}] $plate_bottom [expr {$bus_right + $long_gap + 0.6}] $plate_top
clear metal4 [expr {$bus_left - $long_gap}] $bus_hole_low [expr {$bus_right + $long_gap}] $bus_hole_high

# holes around each live unit's drain pad, stubs and vias
for {set row 0} {$row < $row_count} {incr row} {
    set y [expr {($row_count - 1 - $row) * $unit_height}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $unit_width}]
        set slot $unit_slot($row,$column)
        if {$slot < 0} continue
        clear metal2 [expr {$x + $drain_x - $pad_half - $pad_clear}] [expr {$y + $shield_low}] \
            [expr {$x + $drain_x + $pad_half + $pad_clear}] [expr {$y + $stub_y + 0.15 + $pad_clear}]
        clear metal2 [expr {$x + $source_gate_x - 0.15 - $shield_gap}] [expr {$y + $vbp_via_y - 0.15 - $shield_gap}] \
            [expr {$x + $source_gate_x + 0.15 + $shield_gap}] [expr {$y + $shield_high}]
        set track_x [slot_x $slot]
        if {$slot < 19} {
            # cell line: a channel in the vss plane for the stub, a vss strip under it
            lassign [jog_extent $track_x] jog_x0 jog_x1
            set strip_x0 [expr {$jog_x0 - $gap - 0.3}]
            clear metal4 [expr {$x + $jog_x0 - $gap}] [expr {$y + $stub_y - $notch_half}] \
                [expr {$x + max($plane_end, $jog_x1 + $gap)}] [expr {$y + $stub_y + $notch_half}]
            clear metal3 [expr {$x + $strip_x0 - $gap}] [expr {$y + $stub_y - $strip_clear}] \
                [expr {$x + $drain_x + $pad_half + $pad_clear}] [expr {$y + $stub_y + $strip_clear}]
        } else {
            # mirror or LFP line: a channel in the shield band, landings in the vdd planes
            clear metal2 [expr {$x + $drain_x - $pad_half - $shield_gap}] [expr {$y + $shield_low}] \
                [expr {$x + $track_x + 0.15 + $shield_gap}] [expr {$y + $stub_y + $stub_clear}]
            clear metal3 [expr {$x + $track_x - 0.15 - $gap}] [expr {$y + $stub_y - $landing_clear}] \
                [expr {$x + $track_x + 0.15 + $gap}] [expr {$y + $stub_y + $landing_clear}]
            if {$slot == $mirror_slot} {
                # up to where the LFP line's landing would clear, so no sliver is left between them
                set notch [list [expr {$x + $zone_left}] [expr {$x + [slot_x $lfp_slot] - 0.15 - $gap}]]
            } else {
                set notch [list [expr {$x + $track_x - 0.15 - $gap}] [expr {$x + $zone_right}]]
            }
            clear metal4 [lindex $notch 0] [expr {$y + $stub_y - $landing_clear}] [lindex $notch 1] [expr {$y + $stub_y + $landing_clear}]
        }
    }
}

# unit wiring
for {set row 0} {$row < $row_count} {incr row} {
    set y [expr {($row_count - 1 - $row) * $unit_height}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $unit_width}]
        set slot $unit_slot($row,$column)
        if {$slot < 0} {
            # dummy: both gates and the output on vdd
            rect metal1 [expr {$x + $sx0 - 0.05}] [expr {$y + $sy1 - 0.1}] \
                [expr {$x + [lindex $at(source,polycont) 0] + 0.3}] [expr {$y + [lindex $at(source,polycont) 3]}]
            rect metal1 [expr {$x + $cascode_gate_x - 0.15}] [expr {$y + 0.2}] \
                [expr {$x + $cascode_gate_x + 0.15}] [expr {$y + [lindex $at(cascode,polycont) 1] + 0.05}]
            rect metal1 [expr {$x + [lindex $at(cascode,polycont) 2] - 0.3}] [expr {$y + [lindex $at(cascode,polycont) 1]}] \
                [expr {$x + $cx1 + 0.05}] [expr {$y + $cy0 + 0.1}]
            continue
        }

        # vbp riser from the gate contact to the track
        rect metal1 [expr {$x + $source_gate_x - 0.15}] [expr {$y + $source_gate_y}] \
            [expr {$x + $source_gate_x + 0.15}] [expr {$y + $vbp_via_y + 0.15}]
        rect metal2 [expr {$x + $source_gate_x - 0.15}] [expr {$y + $vbp_via_y - 0.15}] \
            [expr {$x + $source_gate_x + 0.15}] [expr {$y + $vbp_track_y}]

        set track_x [slot_x $slot]
        set stub_y0 [expr {$y + $stub_y - 0.15}]
        set stub_y1 [expr {$y + $stub_y + 0.15}]
        if {$slot < 19} {
            # drain up through metal2 and metal3 pads, then left on metal4 to the line
            lassign [jog_extent $track_x] jog_x0 jog_x1
            rect metal2 [expr {$x + $drain_x - $pad_half}] $stub_y0 [expr {$x + $drain_x + $pad_half}] $stub_y1
            rect metal3 [expr {$x + $drain_x - $pad_half}] $stub_y0 [expr {$x + $drain_x + $pad_half}] $stub_y1
            rect metal4 [expr {$x + $jog_x0}] $stub_y0 [expr {$x + $jog_x1}] $stub_y1
            rect metal3 [expr {$x + $jog_x0 - $gap - 0.3}] [expr {$y + $stub_y - $strip_half}] \
                [expr {$x + $drain_x - $pad_half - $gap}] [expr {$y + $stub_y + $strip_half}]
        } else {
            # drain right on metal2 under the vdd plane, then up through landings to the line
            rect metal2 [expr {$x + $drain_x - $pad_half}] $stub_y0 [expr {$x + $track_x + 0.15}] $stub_y1
            foreach layer {metal3 metal4} {
                rect $layer [expr {$x + $track_x - 0.15}] [expr {$y + $stub_y - $landing_half}] \
                    [expr {$x + $track_x + 0.15}] [expr {$y + $stub_y + $landing_half}]
            }
        }
    }
}

# n-well over the array
rect nwell -$well_margin -$well_margin [expr {$width + $well_margin}] [expr {$height + $well_margin}]

# substrate ring
set ring_x0 [expr {-$well_margin - $ring_gap - $ring_width}]
set ring_y0 [expr {-$well_margin - $ring_gap - $ring_width}]
set ring_x1 [expr {$width + $well_margin + $ring_gap + $ring_width}]
set ring_y1 [expr {$height + $well_margin + $ring_gap + $ring_width}]
set inset [expr {($ring_width - 0.16) / 2.0}]
foreach {x0 y0 x1 y1} [list \
        $ring_x0 $ring_y0 $ring_x1 [expr {$ring_y0 + $ring_width}] \
        $ring_x0 [expr {$ring_y1 - $ring_width}] $ring_x1 $ring_y1 \
        $ring_x0 $ring_y0 [expr {$ring_x0 + $ring_width}] $ring_y1 \
        [expr {$ring_x1 - $ring_width}] $ring_y0 $ring_x1 $ring_y1] {
    rect psd $x0 $y0 $x1 $y1
    rect metal1 [expr {$x0 + $inset - 0.07}] [expr {$y0 + $inset - 0.07}] [expr {$x1 - $inset + 0.07}] [expr {$y1 - $inset + 0.07}]
    rect psc [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
}

# bias straps
foreach net {vbp vcas} {
    rect metal3 [expr {$strap_x($net) - 0.15}] $strap_low [expr {$strap_x($net) + 0.15}] $strap_high
}

# metal5 tracks over the inner columns: the lines where their units are, vss tracks
# in every column, vdd tracks beside cellm and celll
for {set column 1} {$column < $columns - 1} {incr column} {
    set x [expr {$column * $unit_width}]
    for {set slot 0} {$slot < 19} {incr slot} {
        if {$reach($column,$slot) < 0} continue
        track metal5 [expr {$x + [slot_x $slot]}] $reach($column,$slot) [expr {$bus_y + $slot * $bus_pitch + 0.15}]
    }
    foreach slot $vss_slots {
        track metal5 [expr {$x + [slot_x $slot]}] $unit_height [expr {$plane_top - 0.3}]
    }
    foreach {slot bus} [list $mirror_slot $mirror_bus_y $lfp_slot $lfp_bus_y] {
        if {$reach($column,$slot) > 0} {
            track metal5 [expr {$x + [slot_x $slot]}] [expr {$bus - 0.15}] $reach($column,$slot)
        }
    }
    if {$zone_top($column) > 0} {
        foreach slot $vdd_slots {
            track metal5 [expr {$x + [slot_x $slot]}] [expr {$plate_tie_y - 0.3}] [expr {$zone_top($column) - 0.3}]
            via via4 [expr {$x + [slot_x $slot]}] $plate_tie_y
        }
    }
}

# buses on metal4: cell0 to cell18 above the array, cellm and celll below it in the hole of the vdd plate
proc bus_y_of {slot} {
    global bus_y bus_pitch mirror_slot mirror_bus_y lfp_slot lfp_bus_y
    if {$slot == $mirror_slot} {return $mirror_bus_y}
    if {$slot == $lfp_slot} {return $lfp_bus_y}
    expr {$bus_y + $slot * $bus_pitch}
}
for {set slot 0} {$slot < $tracks} {incr slot} {
    if {$first_column($slot) < 0} continue
    set y [bus_y_of $slot]
    set x0 [expr {$first_column($slot) * $unit_width + [slot_x $slot] - 0.15}]
    set x1 [expr {max($last_column($slot) * $unit_width + [slot_x $slot] + 0.15, $x0 + 0.6)}]
    rect metal4 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# vias of the units
for {set row 0} {$row < $row_count} {incr row} {
    set y [expr {($row_count - 1 - $row) * $unit_height}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $unit_width}]
        if {$column == 0 || $unit_slot($row,[expr {$column - 1}]) < 19} {
            via via1 [expr {$x + $sx0 + 0.08}] [expr {$y + $shield_via_y}]
        }
        via via2 [expr {$x + $sx0 + 0.08}] [expr {$y + $shield_up_y}]
        set slot $unit_slot($row,$column)
        if {$slot < 0} continue
        via via1 [expr {$x + $source_gate_x}] [expr {$y + $vbp_via_y}] metal1
        via via1 [expr {$x + $cascode_gate_x}] [expr {$y + $cascode_gate_y}] metal1
        via via1 [expr {$x + $drain_x}] [expr {$y + $stub_y}] metal1
        set track_x [slot_x $slot]
        if {$slot < 19} {
            lassign [jog_extent $track_x] jog_x0 jog_x1
            via via2 [expr {$x + $drain_x}] [expr {$y + $stub_y}]
            via via3 [expr {$x + $drain_x}] [expr {$y + $stub_y}]
            via via4 [expr {$x + $track_x}] [expr {$y + $stub_y}]
            # the vss strip meets the plane beyond the end of the channel
            via via3 [expr {$x + $jog_x0 - $gap - 0.15}] [expr {$y + $stub_y}] {} metal4
        } else {
            foreach cut {via2 via3 via4} {
                via $cut [expr {$x + $track_x}] [expr {$y + $stub_y}]
            }
        }
    }
}

# ties of the planes and tracks in every row of the inner columns
for {set column 1} {$column < $columns - 1} {incr column} {
    set x [expr {$column * $unit_width}]
    for {set row 0} {$row < $row_count} {incr row} {
        set y [expr {$row * $unit_height + $tie_y}]
        if {$y + 0.3 < $zone_top($column)} {
            foreach slot {20} {
                via via3 [expr {$x + [slot_x $slot]}] $y
                via via4 [expr {$x + [slot_x $slot]}] $y
            }
        }
        if {$y > $unit_height + 0.3 && ($zone_top($column) < 0 || $y > $zone_top($column) + 0.9)} {
            foreach slot $vss_slots {
                via via4 [expr {$x + [slot_x $slot]}] $y metal4
            }
        }
    }
}

# bus vias
for {set column 1} {$column < $columns - 1} {incr column} {
    set x [expr {$column * $unit_width}]
    for {set slot 0} {$slot < $tracks} {incr slot} {
        if {$reach($column,$slot) < 0} continue
        via via4 [expr {$x + [slot_x $slot]}] [bus_y_of $slot]
    }
}

# bias straps to their tracks
for {set row 1} {$row < $row_count - 1} {incr row} {
    set y [expr {$row * $unit_height}]
    via via2 $strap_x(vbp) [expr {$y + $vbp_track_y}]
    via via2 $strap_x(vcas) [expr {$y + $cascode_gate_y}]
}

# the vss plane down to the substrate ring along the top
set ring_tie_y [expr {$ring_y1 - $ring_width / 2.0}]
for {set x [expr {$plane_left + 1.0}]} {$x < $plane_right - 1.0} {set x [expr {$x + 6.3}]} {
    foreach layer {metal2 metal3} {
        rect $layer [expr {$x - 0.25}] [expr {$ring_tie_y - 0.15}] [expr {$x + 0.25}] [expr {$ring_tie_y + 0.15}]
    }
    via via1 $x $ring_tie_y metal1
    via via2 $x $ring_tie_y
    via via3 $x $ring_tie_y {} metal4
}

# n1 of one mirror unit, one LFP line unit and one unit of segment 15, labelled
# for the benches' source-drain probes
foreach {token name} {m n1_mirror l n1_lfp s15 n1_array} {
    for {set row 0} {$row < $row_count} {incr row} {
        set column [lsearch -exact [lindex $rows $row] $token]
        if {$column < 0} continue
        set x [expr {$column * $unit_width}]
        set y [expr {($row_count - 1 - $row) * $unit_height}]
        rect metal1 [expr {$x + $sx1 - 0.21}] [expr {$y + $jumper_low}] [expr {$x + $cx0 + 0.21}] [expr {$y + $jumper_high}]
        label $name c metal1
        break
    }
}

# ports, in the schematic's order
proc port_label {name index layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    label $name c $layer
    port make $index
}
set names {vdd vss vbp vcas}
for {set line 0} {$line < 19} {incr line} {lappend names cell$line}
lappend names cellm celll
set index 1
foreach name $names {
    switch -glob -- $name {
        vss {
            port_label vss $index metal1 [expr {$ring_x0 + $inset}] [expr {$height / 2.0}] \
                [expr {$ring_x0 + $ring_width - $inset}] [expr {$height / 2.0 + 0.2}]
        }
        cell* {
            switch -- $name {
                cellm {set slot $mirror_slot}
                celll {set slot $lfp_slot}
                default {set slot [string range $name 4 end]}
            }
            set x [expr {$first_column($slot) * $unit_width + [slot_x $slot]}]
            set y [bus_y_of $slot]
            port_label $name $index metal4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        vdd {
            port_label vdd $index metal3 1.5 [expr {$height - 0.6}] 1.7 [expr {$height - 0.4}]
        }
        default {
            port_label $name $index metal3 [expr {$strap_x($name) - 0.1}] [expr {$strap_high - 0.6}] \
                [expr {$strap_x($name) + 0.1}] [expr {$strap_high - 0.4}]
        }
    }
    incr index
}

select top cell
puts "idac_array.tcl: [llength $rows] rows of [llength [lindex $rows 0]] units, array [box values]"
file mkdir $out_dir
gds write $out_dir/idac_array.gds
quit -noprompt
