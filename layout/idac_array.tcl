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
# meets its own bias track; no vias inside, so metal2 stays free for routing
load idac_unit -silent
box values 0 0 0 0
magic::gencell sg13g2::sg13_lv_pmos m1 w $w1 l $l1 nf 1 m 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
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

# unit pitch: the lines cell0 to cell18 take slots 0 to 18, cellm slot 20 and
# celll slot 22, each between two vdd shield tracks
set track_pitch 0.5
set track_width 0.24
set tracks 24
set mirror_slot 20
set lfp_slot 22
set shield_slots {19 21 23}
set bus_pitch 0.6
set rail 0.3
set device_gap 0.6
set source_width [expr {[lindex $shape(source,pdiff) 2] - [lindex $shape(source,pdiff) 0]}]
set cascode_width [expr {[lindex $shape(cascode,pdiff) 2] - [lindex $shape(cascode,pdiff) 0]}]
set content [expr {$source_width + $device_gap + $cascode_width}]
set unit_width [snap_up [expr {max($content + 1.6, $tracks * $track_pitch + 0.6)}] 0.05]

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
set top [expr {max([lindex $at(source,pdiff) 3], [lindex $at(cascode,pdiff) 3])}]
set unit_height [snap_up [expr {max($top + 0.45, $source_gate_y + 0.15 + 0.4)}] 0.05]

# the output stub runs between the two bias tracks, on the cascode's drain or
# on a metal1 extension of it above a narrow cascode
lassign $at(cascode,pdiffc) cx0 cy0 cx1 cy1
set stub_low [expr {max($cascode_gate_y + 0.51, $cy0 + 0.15)}]
set stub_high [expr {$source_gate_y - 0.51}]
if {$stub_high < $stub_low - 1e-6} {fail "no room for the output stub between the bias tracks"}
set stub_y [snap [expr {min(($stub_low + $stub_high) / 2.0, max($stub_low, ($cy0 + $cy1) / 2.0))}]]
set drain_x [snap [expr {$cx1 - 0.08}]]

# vdd shields: metal3 over the whole row but for a channel that takes the stubs,
# and metal2 between the bias tracks under that channel. The 0.25 um gaps keep
# the wide-metal spacing (0.24 um) of a shield that runs alongside.
set shield_gap 0.25
set pad_half 0.25
set channel_low [expr {$stub_y - 0.15 - $shield_gap}]
set channel_high [expr {$stub_y + 0.15 + $shield_gap}]
set under_low [expr {$cascode_gate_y + 0.15 + $shield_gap}]
set under_high [expr {$source_gate_y - 0.15 - $shield_gap}]
if {$under_high < $under_low + 0.2} {fail "no room for the metal2 shield between the bias tracks"}

# the metal2 shield's via1 lands on the source's rail strap with a metal1 endcap
set shield_via_low [expr {max($under_low + 0.1, 0.2 + 0.15)}]
set shield_via_high [expr {min($under_high - 0.1, [lindex $at(source,pdiffc) 3] - 0.15)}]
if {$shield_via_high < $shield_via_low} {fail "no room for the metal2 shield's via on the source"}
set shield_via_y [snap [expr {($shield_via_low + $shield_via_high) / 2.0}]]

# the mirror's track lies 0.42 um right of the drain, the LFP line's two slots
# further, and every other line's track left of the drain, so no stub of cell0 to
# cell18 passes under cellm or celll and no via2 meets a via3. On a narrow unit
# the first tracks of a column lie over the column to its left.
set first_track [snap [expr {$drain_x + 0.42 - $mirror_slot * $track_pitch}]]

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
set strap_x(vdd) -3.0
set strap_x(vbp) -3.9
set strap_x(vcas) -4.8
set bus_y [expr {$height + $well_margin + $ring_gap + $ring_width + 1.15}]
set mirror_bus_y [expr {-$well_margin - $ring_gap - $ring_width - 1.15}]
set lfp_bus_y [expr {$mirror_bus_y - $bus_pitch}]

load idac_array -silent

# units per the map, with their own wiring
for {set row 0} {$row < $row_count} {incr row} {
    set y [expr {($row_count - 1 - $row) * $unit_height}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $unit_width}]
        box values [snap $x] [snap $y] [snap $x] [snap $y]
        getcell idac_unit
        identify unit_${row}_$column
        set line [line_index [lindex $rows $row $column]]
        if {$line >= 0} {
            via via1 [expr {$x + $source_gate_x}] [expr {$y + $source_gate_y}] metal1
            via via1 [expr {$x + $cascode_gate_x}] [expr {$y + $cascode_gate_y}] metal1
            set slot $line
            if {$line == 19} {set slot $mirror_slot}
            if {$line == 20} {set slot $lfp_slot}
            set track_x [expr {$x + $first_track + $slot * $track_pitch}]
            # drain up to the metal3 stub in the shield's channel, then up to the line
            via via1 [expr {$x + $drain_x}] [expr {$y + $stub_y}] metal1
            rect metal2 [expr {$x + $drain_x - $pad_half}] [expr {$y + $stub_y - 0.15}] \
                [expr {$x + $drain_x + $pad_half}] [expr {$y + $stub_y + 0.15}]
            via via2 [expr {$x + $drain_x}] [expr {$y + $stub_y}]
            # at least 0.6 um long for the metal3 minimum area
            set stub_x0 [expr {min($x + $drain_x, $track_x) - 0.15}]
            set stub_x1 [expr {max($x + $drain_x, $track_x, $stub_x0 + 0.45) + 0.15}]
            rect metal3 $stub_x0 [expr {$y + $stub_y - 0.15}] $stub_x1 [expr {$y + $stub_y + 0.15}]
            via via3 $track_x [expr {$y + $stub_y}]
        } else {
            # dummy: both gates and the output on vdd
            rect metal1 [expr {$x + $sx0 - 0.05}] [expr {$y + $sy1 - 0.1}] \
                [expr {$x + [lindex $at(source,polycont) 0] + 0.3}] [expr {$y + [lindex $at(source,polycont) 3]}]
            rect metal1 [expr {$x + $cascode_gate_x - 0.15}] [expr {$y + 0.2}] \
                [expr {$x + $cascode_gate_x + 0.15}] [expr {$y + [lindex $at(cascode,polycont) 1] + 0.05}]
            rect metal1 [expr {$x + [lindex $at(cascode,polycont) 2] - 0.3}] [expr {$y + [lindex $at(cascode,polycont) 1]}] \
                [expr {$x + $cx1 + 0.05}] [expr {$y + $cy0 + 0.1}]
        }
    }

    # bias tracks and the rail's tap to the vdd strap
    rect metal2 [expr {$strap_x(vbp) - 0.15}] [expr {$y + $source_gate_y - 0.15}] $width [expr {$y + $source_gate_y + 0.15}]
    rect metal2 [expr {$strap_x(vcas) - 0.15}] [expr {$y + $cascode_gate_y - 0.15}] $width [expr {$y + $cascode_gate_y + 0.15}]
    via via2 $strap_x(vbp) [expr {$y + $source_gate_y}]
    via via2 $strap_x(vcas) [expr {$y + $cascode_gate_y}]
    rect metal1 -0.5 $y 0 [expr {$y + $rail}]
    via via1 -0.35 [expr {$y + $rail / 2.0}]
    rect metal2 [expr {$strap_x(vdd) - 0.15}] $y -0.2 [expr {$y + $rail}]
    via via2 $strap_x(vdd) [expr {$y + $rail / 2.0}]

    # metal2 shield of the row, one piece from drain pad to drain pad, each tied to a source
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $unit_width}]
        set x0 [expr {$column == 0 ? 0 : $x - $unit_width + $drain_x + $pad_half + $shield_gap}]
        rect metal2 $x0 [expr {$y + $under_low}] [expr {$x + $drain_x - $pad_half - $shield_gap}] [expr {$y + $under_high}]
        via via1 [expr {$x + $sx0 + 0.08}] [expr {$y + $shield_via_y}]
    }

    # metal3 shield of the row, joined to the vdd strap
    rect metal3 [expr {$strap_x(vdd) - 0.15}] $y $width [expr {$y + $channel_low}]
    rect metal3 [expr {$strap_x(vdd) - 0.15}] [expr {$y + $channel_high}] $width [expr {$y + $unit_height}]
}

# n-well over the whole array
rect nwell -$well_margin -$well_margin [expr {$width + $well_margin}] [expr {$height + $well_margin}]

# substrate ring
set ring_x0 [expr {-$well_margin - $ring_gap - $ring_width}]
set ring_y0 $ring_x0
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

# supply and bias straps
foreach net {vdd vbp vcas} {
    rect metal3 [expr {$strap_x($net) - 0.15}] 0 [expr {$strap_x($net) + 0.15}] $height
}

# cell0 to cell18 over every inner column, joined by one bus each above the array
proc track {layer x y0 y1} {
    global track_width
    rect $layer [expr {$x - $track_width / 2.0}] $y0 [expr {$x + $track_width / 2.0}] $y1
}
set bus_top [expr {$bus_y + 18 * $bus_pitch + 0.15}]
for {set line 0} {$line < 19} {incr line} {
    set y [expr {$bus_y + $line * $bus_pitch}]
    set left [expr {$unit_width + $first_track + $line * $track_pitch}]
    set right [expr {($columns - 2) * $unit_width + $first_track + $line * $track_pitch}]
    rect metal5 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
    for {set column 1} {$column < $columns - 1} {incr column} {
        set x [expr {$column * $unit_width + $first_track + $line * $track_pitch}]
        track metal4 $x $unit_height $bus_top
        via via4 $x $y
    }
}

# cellm and celll run down to their own buses below the array, so that they
# cross no other line's bus, and between vdd tracks tied to the metal3 shield in
# every row. The celll tracks pass under the cellm bus, which is harmless because
# the two lines meet at the diode in the LFP range and celll is idle otherwise.
foreach {slot y} [list $mirror_slot $mirror_bus_y $lfp_slot $lfp_bus_y] {
    set left [expr {$unit_width + $first_track + $slot * $track_pitch}]
    set right [expr {($columns - 2) * $unit_width + $first_track + $slot * $track_pitch}]
    rect metal5 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
    for {set column 1} {$column < $columns - 1} {incr column} {
        set x [expr {$column * $unit_width + $first_track + $slot * $track_pitch}]
        track metal4 $x [expr {$y - 0.15}] [expr {$height - $unit_height}]
        via via4 $x $y
    }
}
for {set column 1} {$column < $columns - 1} {incr column} {
    foreach slot $shield_slots {
        set x [expr {$column * $unit_width + $first_track + $slot * $track_pitch}]
        track metal4 $x 0 $height
        for {set row 0} {$row < $row_count} {incr row} {
            via via3 $x [expr {$row * $unit_height + ($channel_high + $unit_height) / 2.0}]
        }
    }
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
            if {$name eq "cellm"} {
                set x [expr {$unit_width + $first_track + $mirror_slot * $track_pitch}]
                set y $mirror_bus_y
            } elseif {$name eq "celll"} {
                set x [expr {$unit_width + $first_track + $lfp_slot * $track_pitch}]
                set y $lfp_bus_y
            } else {
                set line [string range $name 4 end]
                set x [expr {$unit_width + $first_track + $line * $track_pitch}]
                set y [expr {$bus_y + $line * $bus_pitch}]
            }
            port_label $name $index metal5 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        default {
            port_label $name $index metal3 [expr {$strap_x($name) - 0.1}] [expr {$height - 0.6}] \
                [expr {$strap_x($name) + 0.1}] [expr {$height - 0.4}]
        }
    }
    incr index
}

select top cell
puts "idac_array.tcl: [llength $rows] rows of [llength [lindex $rows 0]] units, array [box values]"
file mkdir $out_dir
gds write $out_dir/idac_array.gds
quit -noprompt
