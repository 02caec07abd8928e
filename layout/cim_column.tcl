# Layout generator for the read-out column

package require json

set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]

namespace eval column {
    # capacitor to unrelated metal3, 1.34 um in Magic's rules (capm.11)
    variable capm_to_m3 268

    # taps and rails
    variable edge 20
    variable tap_width 82
    variable rail_width 102
    variable tap_space 54
    variable ndiff_to_nwell 68
    variable well_enclosure 36

    # metal1 as the device generator draws it: source/drain columns and gate pads
    variable column_half 23
    variable pad_half_width 29
    variable pad_half_height 23

    # routing
    variable lane_half 33
    variable lane_pitch 140
    variable bar_inset 70
    variable plate_overhang 40
    variable strap_half 52
    variable via3 64
}

# Sizes from column.json

proc column::read {path} {
    if {![file readable $path]} {
        error "size file $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[catch {json::json2dict $text} data]} {
        error "size file $path is not valid JSON: $data"
    }
    foreach key {cell grid_um rows ports capacitor row_driver switch switch_driver} {
        if {![dict exists $data $key]} {
            error "size file $path has no \"$key\""
        }
    }

    set grid [dict get $data grid_um]
    if {![string is double -strict $grid] || abs($grid - 0.005) > 1e-9} {
        error "size file $path: grid_um must be 0.005, the unit the layout is drawn in"
    }
    set rows [dict get $data rows]
    if {![string is integer -strict $rows] || $rows < 1} {
        error "size file $path: rows must be a positive whole number, not $rows"
    }
    set expected [list COL VRST RST]
    for {set row 0} {$row < $rows} {incr row} {
        lappend expected ROW$row
    }
    lappend expected VDD VSS
    if {[dict get $data ports] ne $expected} {
        error "size file $path: ports must be \"$expected\" for $rows rows"
    }
    set sizes [dict create cell [dict get $data cell] rows $rows ports $expected]

    set capacitor [dict get $data capacitor]
    if {[catch {dict get $capacitor model} model] || $model ne "cap_mim_m3_1"} {
        error "size file $path: the capacitor model must be cap_mim_m3_1"
    }
    foreach key {w l} {
        if {[catch {dict get $capacitor $key} value] || ![string is double -strict $value]} {
            error "size file $path: the capacitor needs a number for \"$key\""
        }
        if {$value < 2.0 - 1e-9 || $value > 30.0 + 1e-9} {
            error "size file $path: capacitor $key $value um is outside 2 to 30 um"
        }
        dict set sizes capacitor $key [expr {double($value)}]
    }

    foreach {group kind model} {
        row_driver nmos nfet_01v8       row_driver pmos pfet_01v8
        switch nmos nfet_01v8_lvt       switch pmos pfet_01v8_lvt
        switch_driver nmos nfet_01v8    switch_driver pmos pfet_01v8
    } {
        if {[catch {dict get $data $group $kind} entry]} {
            error "size file $path has no $group $kind entry"
        }
        if {[catch {dict get $entry model} found] || $found ne $model} {
            error "size file $path: the $group $kind model must be $model"
        }
        set size [sizing::device $path "$group $kind" $entry]
        dict set size model $model
        dict set sizes $group $kind $size
    }

    # what the floorplan can draw
    foreach {group kind} {row_driver nmos row_driver pmos switch_driver nmos} {
        if {[dict get $sizes $group $kind nf] != 1} {
            error "size file $path: $group $kind must have nf 1"
        }
    }
    foreach group {switch switch_driver} {
        if {[dict get $sizes $group pmos nf] % 2} {
            error "size file $path: $group pmos needs an even nf, since it is drawn in two halves"
        }
    }
    return $sizes
}

# Geometry helpers

# bounding box of one layer inside an area of the edit cell, or {}
proc column::extent {layer {area {-100000 -100000 100000 100000}}} {
    lassign $area x1 y1 x2 y2
    select clear
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    select area $layer
    set found [select bbox]
    select clear
    # an empty selection reports a unit box at the origin
    if {[llength $found] != 4 || $found eq {0 0 1 1} || [lindex $found 0] >= [lindex $found 2]} {
        return {}
    }
    return $found
}

proc column::via1 {x y} {
    set half [expr {$draw::rule(via1) / 2}]
    set long [expr {$half + $draw::rule(via1_extend)}]
    draw::rect m1 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    draw::rect m2 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    draw::via1 $x $y
}

proc column::via2 {x y} {
    variable lane_half
    draw::via2 $x $y
    draw::rect m3 [expr {$x - $lane_half}] [expr {$y - $lane_half}] [expr {$x + $lane_half}] [expr {$y + $lane_half}]
}

proc column::via3 {x y} {
    variable via3
    set half [expr {$via3 / 2}]
    draw::rect m3 [expr {$x - $half - 6}] [expr {$y - $half}] [expr {$x + $half + 6}] [expr {$y + $half}]
    draw::rect m4 [expr {$x - $half - 1}] [expr {$y - $half - 1}] [expr {$x + $half + 1}] [expr {$y + $half + 1}]
    draw::centred via3 $x $y $via3 $via3
}

# metal1 up to metal3 at one point
proc column::stack {x y} {
    column::via1 $x $y
    column::via2 $x $y
}

# vertical metal3 lane
proc column::lane {x y1 y2} {
    variable lane_half
    draw::rect m3 [expr {$x - $lane_half}] $y1 [expr {$x + $lane_half}] $y2
}

# Devices

# One transistor cell from Magic's generator, with no guard ring. Returns its
# diffusion and poly extents, the x of each source/drain column and, for each
# finger, the centre of its gate contact and the side it is on.
proc column::transistor {name size} {
    set model [dict get $size model]
    set kind [string range $model 0 3]
    set diffusion [expr {$kind eq "nfet" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "nfet" ? "ndc" : "pdc"}]
    set device sky130_fd_pr__$model
    set fingers [dict get $size nf]

    load $name -silent
    set parameters [dict merge [sky130::${device}_defaults] [dict create \
        w [expr {[dict get $size w] / $fingers}] l [dict get $size l] nf $fingers m 1 \
        guard 0 topc 1 botc 0 viasrc 100 viadrn 100 viagate 100]]
    sky130::${device}_draw $parameters

    set diff [column::extent $diffusion]
    set contacts [column::extent $contact]
    set poly [column::extent poly]
    if {$diff eq {} || $contacts eq {} || $poly eq {}} {
        error "device generator drew nothing usable for $name"
    }
    lassign $diff - bottom - top
    lassign $contacts left - right
    set half [expr {$draw::rule(contact) / 2}]
    set first [expr {$left + $half}]
    set pitch [expr {($right - $left - 2 * $half) / $fingers}]
    set columns {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend columns [expr {$first + $index * $pitch}]
    }

    # Closely spaced fingers get their gate contacts on alternate sides.
    set far 100000
    set gates {}
    for {set index 0} {$index < $fingers} {incr index} {
        set x [expr {$first + $index * $pitch + $pitch / 2}]
        set above [column::extent pc [list [expr {$x - 4}] $top [expr {$x + 4}] $far]]
        set below [column::extent pc [list [expr {$x - 4}] -$far [expr {$x + 4}] $bottom]]
        if {$above ne {}} {
            lassign $above - y1 - y2
            lappend gates [list $x [expr {($y1 + $y2) / 2}] top]
        } elseif {$below ne {}} {
            lassign $below - y1 - y2
            lappend gates [list $x [expr {($y1 + $y2) / 2}] bottom]
        } else {
            error "device $name has no gate contact on finger $index"
        }
    }
    return [dict create name $name diff $diff poly $poly columns $columns gates $gates]
}

# MIM capacitor with the generator's via3 and metal4 on the bottom plate
# taken off, so that only the top plate (COL) is on metal4. The bottom plate
# is reached from below through via2 instead.
proc column::capacitor {name size} {
    load $name -silent
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create \
        w [dict get $size w] l [dict get $size l] nx 1 ny 1]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters

    set cap [column::extent mimcap]
    set contact [column::extent mimcc]
    set plate [column::extent m3]
    if {$cap eq {} || $contact eq {} || $plate eq {}} {
        error "capacitor generator drew nothing usable for $name"
    }
    lassign $cap - - cap_right
    lassign $plate - plate_bottom plate_right plate_top
    box values ${cap_right}i ${plate_bottom}i ${plate_right}i ${plate_top}i
    erase via3
    erase m4
    draw::rect m3 {*}$plate

    # The generator's fixed bounding box becomes a boundary shape in the GDS,
    # one for every row once flattened.
    property FIXED_BBOX {}
    return [dict create name $name cap $cap contact $contact plate $plate]
}

# Instance of a transistor cell, optionally flipped upside down. Returns its
# diffusion, columns and gates in top-cell coordinates.
proc column::place {device x y {flip ""}} {
    getcell [dict get $device name] {*}$flip child 0 0 parent ${x}i ${y}i
    set sign [expr {$flip eq "v" ? -1 : 1}]
    lassign [dict get $device diff] x1 y1 x2 y2
    if {$sign < 0} {
        lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
    }
    set diff [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    set columns {}
    foreach column [dict get $device columns] {
        lappend columns [expr {$x + $column}]
    }
    set gates {}
    foreach gate [dict get $device gates] {
        lassign $gate gate_x gate_y side
        if {$sign < 0} {
            set side [expr {$side eq "top" ? "bottom" : "top"}]
        }
        lappend gates [list [expr {$x + $gate_x}] [expr {$y + $sign * $gate_y}] $side]
    }
    return [dict create diff $diff columns $columns gates $gates]
}

# metal1 of one source/drain column
proc column::column_metal {placed index} {
    variable column_half
    set x [lindex [dict get $placed columns] $index]
    lassign [dict get $placed diff] - y1 - y2
    return [list [expr {$x - $column_half}] $y1 [expr {$x + $column_half}] $y2]
}

# metal2 bar over some source/drain columns, with a via1 on each
proc column::bar {placed indices y x1 x2} {
    set half [expr {$draw::rule(via1) / 2}]
    foreach index $indices {
        column::via1 [lindex [dict get $placed columns] $index] $y
    }
    draw::rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Tap with one line of contacts along its length. The contacts can sit off
# centre (at), and mcon can be kept to a window where other metal1 passes
# over the tap.
proc column::tap {diffusion contact x1 y1 x2 y2 {at {}} {window {}}} {
    set inset 24
    set overhang 16
    set half [expr {$draw::rule(contact) / 2}]
    draw::rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {$at eq {} ? ($y1 + $y2) / 2 : $at}]
        set cut [list [expr {$x1 + $inset}] [expr {$y - $half}] [expr {$x2 - $inset}] [expr {$y + $half}]]
        set strip [list [expr {$x1 + $inset - $overhang}] [expr {$y - $half}] \
            [expr {$x2 - $inset + $overhang}] [expr {$y + $half}]]
    } else {
        set x [expr {$at eq {} ? ($x1 + $x2) / 2 : $at}]
        set cut [list [expr {$x - $half}] [expr {$y1 + $inset}] [expr {$x + $half}] [expr {$y2 - $inset}]]
        set strip [list [expr {$x - $half}] [expr {$y1 + $inset - $overhang}] \
            [expr {$x + $half}] [expr {$y2 - $inset + $overhang}]]
    }
    draw::rect $contact {*}$cut
    draw::rect li {*}$strip
    if {$window ne {}} {
        lassign $cut x1 y1 x2 y2
        lassign $window low high
        set cut [list $x1 [expr {max($y1, $low)}] $x2 [expr {min($y2, $high)}]]
    }
    draw::rect mcon {*}$cut
}

# metal1 over a tap's contacts
proc column::tap_metal {x1 y1 x2 y2} {
    set margin [expr {$draw::rule(contact) / 2 + 12}]
    draw::rect m1 [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
}

proc column::label_port {name index layer x1 y1 x2 y2 {use signal} {class input}} {
    draw::rect $layer $x1 $y1 $x2 $y2
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    label $name c $layer
    port make $index
    port use $use
    port class $class
}

# Top cell

proc column::build {sizes} {
    variable capm_to_m3
    variable edge
    variable tap_width
    variable rail_width
    variable tap_space
    variable ndiff_to_nwell
    variable well_enclosure
    variable pad_half_width
    variable pad_half_height
    variable lane_half
    variable lane_pitch
    variable bar_inset
    variable plate_overhang
    variable strap_half

    set rows [dict get $sizes rows]
    set half_via [expr {$draw::rule(via1) / 2}]
    set spacing $draw::rule(m1_space)

    # generated cells, the pMOS of the switch and of its driver in two halves
    set row_nmos [column::transistor cim_row_nfet [dict get $sizes row_driver nmos]]
    set row_pmos [column::transistor cim_row_pfet [dict get $sizes row_driver pmos]]
    set capacitor [column::capacitor cim_capacitor [dict get $sizes capacitor]]
    set driver_nmos [column::transistor cim_driver_nfet [dict get $sizes switch_driver nmos]]
    set switch_nmos [column::transistor cim_switch_nfet [dict get $sizes switch nmos]]
    foreach {group name} {switch_driver cim_driver_pfet switch cim_switch_pfet} {
        set half [dict get $sizes $group pmos]
        dict set half w [expr {[dict get $half w] / 2}]
        dict set half nf [expr {[dict get $half nf] / 2}]
        set halves($group) [column::transistor $name $half]
    }
    set driver_pmos $halves(switch_driver)
    set switch_pmos $halves(switch)
    foreach device [list $row_nmos $row_pmos $driver_nmos $driver_pmos $switch_pmos] {
        foreach gate [dict get $device gates] {
            if {[lindex $gate 2] ne "top"} {
                error "[dict get $device name] has its gate contacts on both sides,\
                    which this floorplan cannot join"
            }
        }
    }

    load [dict get $sizes cell] -silent

    # Across a row: VSS rail on the p-tap, nMOS, n-well with the pMOS and the
    # VDD rail on the n-tap, then the capacitor.
    set ptap_left [expr {$edge + 10}]
    set ptap_right [expr {$ptap_left + $tap_width}]
    set vss_rail [list $edge [expr {$edge + $rail_width}]]
    lassign [dict get $row_nmos diff] nmos_x1 - nmos_x2
    lassign [dict get $row_pmos diff] pmos_x1 - pmos_x2
    set x_nmos [expr {$ptap_right + $tap_space - $nmos_x1}]
    set well_left [expr {$x_nmos + $nmos_x2 + $ndiff_to_nwell}]
    set x_pmos [expr {$well_left + $well_enclosure - $pmos_x1}]
    set ntap_left [expr {$x_pmos + $pmos_x2 + $tap_space}]
    set ntap_right [expr {$ntap_left + $tap_width}]
    set well_right [expr {$ntap_right + $well_enclosure}]
    set vdd_rail [list [expr {$ntap_left - 10}] [expr {$ntap_left - 10 + $rail_width}]]
    set x_middle [expr {($x_nmos + $x_pmos) / 2}]

    # The capacitor is flipped, so that the free end of its plate lies over
    # the driver and takes the bottom-plate via.
    lassign [dict get $capacitor cap] - cap_y1 - cap_y2
    lassign [dict get $capacitor plate] plate_x1 plate_y1 plate_x2 plate_y2
    lassign [dict get $capacitor contact] contact_x1 - contact_x2
    set x_cap [expr {$x_middle - $plate_overhang + $plate_x2}]
    set strap_x [expr {$x_cap - ($contact_x1 + $contact_x2) / 2}]

    # Row pitch from the capacitor: each plate keeps its distance from the
    # neighbouring capm.
    set pitch [expr {max($plate_y2 - $cap_y1, $cap_y2 - $plate_y1) + $capm_to_m3}]
    set pitch [expr {($pitch + 9) / 10 * 10}]
    set cap_y [expr {$pitch / 2 - ($cap_y1 + $cap_y2) / 2}]

    # row drivers with their gate contacts on one line, centred in the row
    set gate_nmos [lindex [dict get $row_nmos gates] 0 1]
    set pmos_shift [expr {$gate_nmos - [lindex [dict get $row_pmos gates] 0 1]}]
    set low [expr {min([lindex [dict get $row_nmos poly] 1], [lindex [dict get $row_pmos poly] 1] + $pmos_shift)}]
    set high [expr {$gate_nmos + $pad_half_height + 2 * $half_via}]
    set y_nmos [expr {($pitch - $low - $high) / 4 * 2}]

    # Rows, row 0 at the bottom
    set row_lines {}
    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$row * $pitch}]
        set nmos [column::place $row_nmos $x_nmos [expr {$base + $y_nmos}]]
        set pmos [column::place $row_pmos $x_pmos [expr {$base + $y_nmos + $pmos_shift}]]
        getcell [dict get $capacitor name] h child 0 0 parent ${x_cap}i [expr {$base + $cap_y}]i

        # supplies
        lassign [column::column_metal $nmos 0] x1 y1 - y2
        draw::rect m1 [lindex $vss_rail 1] $y1 $x1 $y2
        lassign [column::column_metal $pmos 1] - y1 x2 y2
        draw::rect m1 $x2 $y1 [lindex $vdd_rail 0] $y2

        # bottom plate: drains joined, then up to the plate
        lassign [column::column_metal $nmos 1] x1 nmos_y1 - nmos_y2
        lassign [column::column_metal $pmos 0] - pmos_y1 x2 pmos_y2
        set y1 [expr {max($nmos_y1, $pmos_y1)}]
        set y2 [expr {min($nmos_y2, $pmos_y2)}]
        draw::rect m1 $x1 $y1 $x2 $y2
        column::stack $x_middle [expr {($y1 + $y2) / 2}]

        # input: gates joined, metal2 out to the left edge
        lassign [lindex [dict get $nmos gates] 0] gate_left y
        set gate_right [lindex [dict get $pmos gates] 0 0]
        draw::rect m1 [expr {$gate_left - $pad_half_width}] [expr {$y - $pad_half_height}] \
            [expr {$gate_right + $pad_half_width}] [expr {$y + $pad_half_height}]
        set y [expr {$y + $draw::rule(via1_extend)}]
        column::via1 $x_middle $y
        draw::rect m2 0 [expr {$y - $half_via}] $x_middle [expr {$y + $half_via}]
        lappend row_lines $y
        column::label_port ROW$row [expr {$row + 4}] m2 0 [expr {$y - $half_via}] \
            [expr {2 * $half_via}] [expr {$y + $half_via}]
    }

    # Switch driver above the rows: the nMOS beside the pMOS, whose two
    # halves face each other across one row of gate contacts, and an n-tap
    # between the pMOS and the VDD rail.
    set driver_gate_nmos [lindex [dict get $driver_nmos gates] 0 1]
    set driver_gate_pmos [lindex [dict get $driver_pmos gates] 0 1]
    set y_driver [expr {($rows * $pitch + 160 - [lindex [dict get $driver_nmos poly] 1]) / 2 * 2}]
    set y_lower [expr {$y_driver + $driver_gate_nmos - $driver_gate_pmos}]
    set y_upper [expr {$y_lower + 2 * $driver_gate_pmos}]
    set pad_right [expr {[lindex [dict get $driver_pmos gates] end 0] + $pad_half_width}]
    set x_driver [expr {[lindex $vdd_rail 0] - $spacing - $pad_right}]
    if {$x_driver + [lindex [dict get $driver_pmos diff] 0] < $well_left + $well_enclosure} {
        error "the switch driver pMOS does not fit between the n-well edge and the VDD rail"
    }
    set driver_n [column::place $driver_nmos $x_nmos $y_driver]
    set driver_lower [column::place $driver_pmos $x_driver $y_lower]
    set driver_upper [column::place $driver_pmos $x_driver $y_upper v]
    lassign [dict get $driver_lower diff] - lower_bottom - -
    lassign [dict get $driver_upper diff] - - - upper_top

    # driver supplies: nMOS source to VSS, pMOS sources on the odd columns to VDD
    lassign [column::column_metal $driver_n 0] x1 y1 - y2
    draw::rect m1 [lindex $vss_rail 1] $y1 $x1 $y2
    foreach half [list $driver_lower $driver_upper] {
        for {set index 1} {$index < [llength [dict get $half columns]]} {incr index 2} {
            lassign [column::column_metal $half $index] - y1 x2 y2
            draw::rect m1 $x2 $y1 [lindex $vdd_rail 0] $y2
        }
    }

    # n-tap between the driver pMOS and the rail
    lassign [dict get $driver_lower diff] - - driver_right -
    set driver_tap [expr {$driver_right + $tap_space}]
    column::tap nsd nsc $driver_tap $lower_bottom [expr {$driver_tap + $tap_width}] $upper_top
    set driver_tap_x [expr {$driver_tap + $tap_width / 2}]
    column::tap_metal $driver_tap_x [expr {$lower_bottom + 24}] $driver_tap_x [expr {$upper_top - 24}]

    # RST from the nMOS gate along the pMOS gate row, and up on metal3
    lassign [lindex [dict get $driver_n gates] 0] x_rst y_rst
    draw::rect m1 [expr {$x_rst - $pad_half_width}] [expr {$y_rst - $pad_half_height}] \
        [expr {$x_driver + $pad_right}] [expr {$y_rst + $pad_half_height}]
    column::stack $x_rst $y_rst

    # RSTB: nMOS drain to the lower pMOS drain on metal1, to the upper on
    # metal2, then up on metal3
    lassign [column::column_metal $driver_n 1] x1 y1 - -
    lassign [column::column_metal $driver_lower 0] - pmos_y1 x2 -
    set y1 [expr {max($y1, $pmos_y1)}]
    draw::rect m1 $x1 $y1 $x2 [expr {$y1 + 2 * $half_via + 48}]
    set x_rstb [lindex [dict get $driver_lower columns] 0]
    set y_low [expr {$y1 + $half_via + 24}]
    set y_high [expr {$upper_top - $half_via - 24}]
    column::via1 $x_rstb $y_low
    column::via1 $x_rstb $y_high
    draw::rect m2 [expr {$x_rstb - $half_via}] $y_low [expr {$x_rstb + $half_via}] $y_high
    column::via2 $x_rstb $y_high

    # Switch pMOS in two halves about a row of RSTB gate contacts, its last
    # drain column under the COL strap, above an n-tap row shared with the
    # driver
    set columns [dict get $switch_pmos columns]
    set x_switch [expr {$strap_x - [lindex $columns end-[expr {[llength $columns] % 2}]]}]
    lassign [dict get $switch_pmos diff] pmos_x1 pmos_y1 pmos_x2 -
    set switch_gate [lindex [dict get $switch_pmos gates] 0 1]
    set poly_gap [expr {[lindex [dict get $driver_pmos poly] 1] - 50 + [lindex [dict get $switch_pmos poly] 1]}]
    set tap_low [expr {$upper_top + $tap_space}]
    set y_lower [expr {(max($tap_low + $tap_width + $tap_space - $pmos_y1, $y_upper - $poly_gap) + 1) / 2 * 2}]
    set y_upper [expr {$y_lower + 2 * $switch_gate}]
    set switch_lower [column::place $switch_pmos $x_switch $y_lower]
    set switch_upper [column::place $switch_pmos $x_switch $y_upper v]

    # The well's own taps run below, beside and above both halves, so that
    # no finger is more than a half's width from one.
    set diff_left [expr {$x_switch + $pmos_x1}]
    set diff_right [expr {$x_switch + $pmos_x2}]
    set diff_low [expr {$y_lower + $pmos_y1}]
    set diff_high [expr {$y_upper - $pmos_y1}]
    set tap_high [expr {$diff_high + $tap_space}]
    set tap_side [expr {$diff_right + $tap_space}]
    column::tap nsd nsc $diff_left $tap_low $diff_right [expr {$tap_low + $tap_width}]
    column::tap nsd nsc $diff_left $tap_high $diff_right [expr {$tap_high + $tap_width}]
    column::tap nsd nsc $tap_side $diff_low [expr {$tap_side + $tap_width}] $diff_high

    # The corners are filled, because a notch in the tap makes Magic's NSDM
    # clash with the PSDM of the pMOS cells.
    draw::rect nsd $diff_right $tap_low [expr {$tap_side + $tap_width}] [expr {$tap_low + $tap_width}]
    draw::rect nsd $diff_right $tap_high [expr {$tap_side + $tap_width}] [expr {$tap_high + $tap_width}]
    draw::rect nsd $tap_side $tap_low [expr {$tap_side + $tap_width}] [expr {$tap_high + $tap_width}]

    set ring_low [expr {$tap_low + $tap_width / 2}]
    set ring_high [expr {$tap_high + $tap_width / 2}]
    set ring_side [expr {$tap_side + $tap_width / 2}]
    column::tap_metal [expr {$diff_left + 24}] $ring_low $ring_side $ring_low
    column::tap_metal [expr {$diff_left + 24}] $ring_high $ring_side $ring_high
    column::tap_metal $ring_side $ring_low $ring_side $ring_high
    set switch_well [list [expr {$diff_left - $well_enclosure}] [expr {$tap_low - $well_enclosure}] \
        [expr {$tap_side + $tap_width + $well_enclosure}] [expr {$tap_high + $tap_width + $well_enclosure}]]

    set gates [dict get $switch_lower gates]
    set y_row [lindex $gates 0 1]
    draw::rect m1 [expr {[lindex $gates 0 0] - $pad_half_width}] [expr {$y_row - $half_via - 2}] \
        [expr {[lindex $gates end 0] + $pad_half_width}] [expr {$y_row + $half_via + 2}]
    column::stack $x_rstb $y_row
    column::lane $x_rstb $y_high $y_row

    # Switch nMOS above the n-well, its last drain column under the strap too
    set columns [dict get $switch_nmos columns]
    set x_switch [expr {$strap_x - [lindex $columns end-[expr {[llength $columns] % 2}]]}]
    lassign [dict get $switch_nmos diff] - nmos_y1 - -
    lassign [dict get $switch_nmos poly] - poly_low - poly_high
    set well_top [lindex $switch_well 3]
    set y_switch [expr {max($well_top + $ndiff_to_nwell + 20 - $nmos_y1, $well_top + 40 - $poly_low)}]
    set y_switch [expr {($y_switch + 1) / 2 * 2}]
    set switch_n [column::place $switch_nmos $x_switch $y_switch]

    # Source and drain bars, VRST on the even columns and COL on the odd
    # ones. VRST gathers on a metal3 lane, COL climbs to the strap.
    set x_vrst [expr {$x_rstb + $lane_pitch}]
    foreach {placed flipped} [list $switch_lower 0 $switch_upper 1 $switch_n 0] {
        lassign [dict get $placed diff] - y1 - y2
        set columns [dict get $placed columns]
        set even {}
        set odd {}
        for {set index 0} {$index < [llength $columns]} {incr index} {
            if {$index % 2} { lappend odd $index } else { lappend even $index }
        }
        set near [expr {$flipped ? $y2 - $bar_inset : $y1 + $bar_inset}]
        set far [expr {$flipped ? $y1 + $bar_inset : $y2 - $bar_inset}]
        set reach [expr {$half_via + $draw::rule(via1_extend)}]
        column::bar $placed $even $near [expr {min([lindex $columns 0], $x_vrst) - $reach}] \
            [expr {[lindex $columns end] + $reach}]
        column::via2 $x_vrst $near
        set x_drain [lindex $columns [lindex $odd end]]
        column::bar $placed $odd $far [expr {[lindex $columns [lindex $odd 0]] - $reach}] [expr {$x_drain + $reach}]
        column::via2 $x_drain $far
        column::via3 $x_drain $far
        # landing long enough for the metal3 minimum area
        draw::rect m3 [expr {$x_drain - 75}] [expr {$far - $lane_half}] [expr {$x_drain + 75}] [expr {$far + $lane_half}]
        lappend vrst_taps $near
        lappend col_taps $far
    }
    set vrst_y [tcl::mathfunc::max {*}$vrst_taps]
    column::lane $x_vrst [tcl::mathfunc::min {*}$vrst_taps] $vrst_y
    set col_y [tcl::mathfunc::max {*}$col_taps]

    # RST to both gate rows of the switch nMOS
    foreach side {bottom top} {
        set gates [lsearch -all -inline -index 2 [dict get $switch_n gates] $side]
        if {$gates eq {}} continue
        set y [lindex $gates 0 1]
        draw::rect m1 [expr {$x_rst - $half_via - 6}] [expr {$y - $half_via}] \
            [expr {[lindex $gates end 0] + $pad_half_width}] [expr {$y + $half_via}]
        column::stack $x_rst $y
        set rst_top $y
    }
    column::lane $x_rst $y_rst $rst_top

    # p-taps left, right and above the switch nMOS. The left one lies under
    # both RST rows, so it takes metal1 only between them.
    lassign [dict get $switch_n diff] n_left - n_right -
    set rst_low [lindex [lsearch -all -inline -index 2 [dict get $switch_n gates] bottom] 0 1]
    set strip_low [expr {$rst_top + 64}]
    set top [expr {$strip_low + $tap_width}]
    set tap_bottom [expr {$well_top + $tap_space / 2}]
    set left_x [expr {$n_left - $tap_space - $tap_width / 2}]
    set right_left [expr {$n_right + $tap_space}]
    set right_x [expr {$right_left + $tap_width / 2}]
    set window [list [expr {$rst_low + $half_via + 40}] [expr {$rst_top - $half_via - 40}]]
    column::tap psd psc $ptap_right $tap_bottom [expr {$n_left - $tap_space}] $strip_low $left_x $window
    column::tap psd psc $right_left $tap_bottom [expr {$right_left + $tap_width}] $strip_low
    column::tap psd psc $ptap_right $strip_low [expr {$right_left + $tap_width}] $top

    # li joins where the tap contacts meet, as li.3 forbids the narrow gaps
    set half_contact [expr {$draw::rule(contact) / 2}]
    set strip_y [expr {$strip_low + $tap_width / 2}]
    foreach x [list $left_x $right_x] {
        draw::rect li [expr {$x - $half_contact}] [expr {$strip_low - 24}] [expr {$x + $half_contact}] $strip_y
    }
    draw::rect li [expr {($ptap_left + $ptap_right) / 2 - $half_contact}] [expr {$strip_y - $half_contact}] \
        [expr {$ptap_right + 24}] [expr {$strip_y + $half_contact}]

    # metal1 to the VSS rail
    lassign $window low high
    draw::rect m1 [lindex $vss_rail 0] [expr {$low - 12}] [expr {$left_x + 29}] [expr {$high + 12}]
    column::tap_metal $right_x [expr {$tap_bottom + 24}] $right_x $strip_y
    draw::rect m1 [lindex $vss_rail 0] [expr {$strip_y - 29}] [expr {$right_x + 29}] [expr {$strip_y + 29}]

    # COL strap over the top plates, up to the switch
    draw::rect m4 [expr {$strap_x - $strap_half}] [expr {$cap_y - 100}] [expr {$strap_x + $strap_half}] \
        [expr {$col_y + 40}]

    # taps, rails and wells
    column::tap psd psc $ptap_left 0 $ptap_right $top
    draw::rect m1 [lindex $vss_rail 0] 0 [lindex $vss_rail 1] $top
    column::tap nsd nsc $ntap_left 40 $ntap_right [expr {$lower_bottom - $tap_space}]
    draw::rect nwell $well_left 0 $well_right [lindex $switch_well 1]
    draw::rect nwell $well_left [expr {$lower_bottom - $well_enclosure}] \
        [expr {$driver_tap + $tap_width + $well_enclosure}] [lindex $switch_well 1]
    draw::rect nwell {*}$switch_well

    # VDD rail widened up to the COL strap and doubled on metal2. Both stop
    # short of the strap, which would otherwise gain capacitance to VDD where
    # no bottom plate shields it.
    set plate_right [expr {$strap_x - $strap_half - 80}]
    draw::rect m1 [lindex $vdd_rail 0] 0 $plate_right [expr {$ring_low + 29}]
    set strap_top [expr {$ring_low - 29 - $spacing - 40}]
    draw::rect m2 [lindex $vdd_rail 0] 0 $plate_right $strap_top
    set step [expr {($plate_right - [lindex $vdd_rail 0] - 2 * $half_via - 20) / 3}]
    for {set y [expr {$pitch / 2}]} {$y < $strap_top - $half_via - 20} {incr y [expr {$pitch / 2}]} {
        for {set index 0} {$index < 4} {incr index} {
            draw::via1 [expr {[lindex $vdd_rail 0] + $half_via + 10 + $index * $step}] $y
        }
    }

    # VSS doubled on metal3 over its whole height, clear of the RST lane,
    # with a via stack between every two ROW lines
    set vss_x [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2}]
    draw::rect m3 [lindex $vss_rail 0] 0 [expr {$x_rst - $lane_half - 60}] $top
    set first [expr {[lindex $row_lines 0] - $pitch / 2}]
    for {set y [expr {max($first, 60)}]} {$y < $top - 60} {incr y $pitch} {
        column::stack $vss_x $y
    }

    # ports
    column::label_port COL 1 m4 [expr {$strap_x - $strap_half}] [expr {$col_y - $half_via}] \
        [expr {$strap_x + $strap_half}] [expr {$col_y + $half_via}] signal bidirectional
    column::label_port VRST 2 m3 [expr {$x_vrst - $lane_half}] [expr {$vrst_y - $lane_half}] \
        [expr {$x_vrst + $lane_half}] [expr {$vrst_y + $lane_half}]
    column::label_port RST 3 m3 [expr {$x_rst - $lane_half}] [expr {$rst_top - $lane_half}] \
        [expr {$x_rst + $lane_half}] [expr {$rst_top + $lane_half}]
    column::label_port VDD [expr {$rows + 4}] m1 [lindex $vdd_rail 0] 0 [lindex $vdd_rail 1] 200 \
        power bidirectional
    column::label_port VSS [expr {$rows + 5}] m1 [lindex $vss_rail 0] 0 [lindex $vss_rail 1] 200 \
        ground bidirectional
}

proc column::main {root} {
    # Old results go first, so that a failed run leaves no GDS behind and every
    # cell is created afresh. Only this generator's own go, because the
    # comparator's share the folder.
    set out [file join $root build layout]
    file mkdir $out
    foreach stale [glob -nocomplain -directory $out cim_*.mag cim_*.gds] {
        file delete $stale
    }
    set sizes [column::read [file join $root designs cim_column column.json]]
    set cell [dict get $sizes cell]
    file delete [file join $out $cell.mag] [file join $out $cell.gds]
    cd $out

    column::build $sizes
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    set cells [lsearch -all -inline -glob [cellname list allcells] cim_*]
    writeall force {*}[lsort -unique [concat $cells $cell]]
    gds write $cell.gds
    puts [format "%s: %.3f x %.3f um = %.1f um2" $cell $width $height [expr {$width * $height}]]
}

if {[catch {
    source [file join $layout_dir draw.tcl]
    source [file join $layout_dir sizing.tcl]
    column::main $root
} message]} {
    puts stderr "cim_column layout failed: $message"
    exit 1
}
quit -noprompt
