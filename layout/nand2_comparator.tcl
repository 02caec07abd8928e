# Layout generator for the eight-NAND2 comparator

set layout_dir [file dirname [file normalize [info script]]]
set root [file dirname $layout_dir]

namespace eval comparator {
    # metal2 tracks over the nMOS rows, top first, in 5 nm units
    variable track_top -40
    variable track_pitch 84
    variable tracks {ef_high ef_low ab clk clkn cd out_high out_low}

    # via2 of a crossover, either side of x = 0
    variable crossover 96

    # row ends, taps and rails
    variable margin 40
    variable tap_height 82
    variable rail_height 96
}

proc comparator::track_y {track} {
    variable tracks
    variable track_top
    variable track_pitch
    set index [lsearch -exact $tracks $track]
    if {$index < 0} { error "unknown track $track" }
    return [expr {$track_top - $index * $track_pitch}]
}

# pin of a placed instance in top-level coordinates
proc comparator::place_pin {kind pin x0 side} {
    switch $kind {
        lane {
            lassign $pin x y
            return [list lane [expr {$x0 + $side * $x}] $y]
        }
        strap {
            lassign $pin x bottom top
            return [list strap [expr {$x0 + $side * $x}] $bottom $top]
        }
    }
}

# metal1 from a pin to a track, with the via1 onto it
proc comparator::drop {pin y} {
    set half [expr {$draw::rule(via1) / 2}]
    set reach [expr {$half + $draw::rule(via1_extend)}]
    lassign $pin kind x
    switch $kind {
        lane {
            set pin_y [lindex $pin 2]
            draw::rect m1 [expr {$x - $half}] [expr {min($y - $reach, $pin_y)}] \
                [expr {$x + $half}] [expr {max($y + $reach, $pin_y)}]
        }
        strap {
            lassign $pin - - bottom top
            draw::rect m1 [expr {$x - $half}] [expr {min($y - $reach, $bottom)}] \
                [expr {$x + $half}] [expr {min(max($y + $reach, $bottom), $top)}]
        }
    }
    draw::via1 $x $y
    return $x
}

# metal2 track between two via centres
proc comparator::track {y x1 x2} {
    set reach [expr {$draw::rule(via1) / 2 + $draw::rule(via1_extend)}]
    comparator::span $y [expr {min($x1, $x2) - $reach}] [expr {max($x1, $x2) + $reach}]
}

proc comparator::span {y x1 x2} {
    set half [expr {$draw::rule(via1) / 2}]
    draw::rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# net on one track, from pin to pin
proc comparator::route {track pins} {
    set y [comparator::track_y $track]
    set xs {}
    foreach pin $pins {
        lappend xs [comparator::drop $pin $y]
    }
    comparator::track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    return $y
}

# Cross-coupled pair that swaps tracks at x = 0, so that each net spends half
# its length on either track. The net that starts on the upper track steps down
# on metal2; the other climbs over it on metal3.
proc comparator::crossover {high low upper_track lower_track} {
    variable crossover
    set y_high [comparator::track_y $upper_track]
    set y_low [comparator::track_y $lower_track]
    set half [expr {$draw::rule(via1) / 2}]
    set end [expr {$half + $draw::rule(via1_extend)}]
    set reach [expr {$draw::rule(via2) / 2 + $draw::rule(via2_extend)}]

    # upper net: left on the upper track, right on the lower one
    set left {}
    foreach pin [dict get $high left] { lappend left [comparator::drop $pin $y_high] }
    set right {}
    foreach pin [dict get $high right] { lappend right [comparator::drop $pin $y_low] }
    comparator::span $y_high [expr {[tcl::mathfunc::min {*}$left] - $end}] $half
    draw::rect m2 -$half [expr {$y_low - $half}] $half [expr {$y_high + $half}]
    comparator::span $y_low -$half [expr {[tcl::mathfunc::max {*}$right] + $end}]

    # lower net: left on the lower track, right on the upper one
    set left {}
    foreach pin [dict get $low left] { lappend left [comparator::drop $pin $y_low] }
    set right {}
    foreach pin [dict get $low right] { lappend right [comparator::drop $pin $y_high] }
    comparator::span $y_low [expr {[tcl::mathfunc::min {*}$left] - $end}] [expr {-$crossover + $reach}]
    comparator::span $y_high [expr {$crossover - $reach}] [expr {[tcl::mathfunc::max {*}$right] + $end}]
    draw::via2 -$crossover $y_low
    draw::via2 $crossover $y_high
    set m3 [expr {$draw::rule(via2) / 2 + $draw::rule(m3_margin)}]
    draw::rect m3 [expr {-$crossover - $m3}] [expr {$y_low - $m3}] \
        [expr {$crossover + $m3}] [expr {$y_high + $m3}]
}

# port label on a rectangle of the top cell
proc comparator::label_port {name index layer x1 y1 x2 y2 {use signal}} {
    draw::rect $layer $x1 $y1 $x2 $y2
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    label $name c $layer
    port make $index
    port use $use
    port class [expr {$use eq "signal" ? ($name in {OUTP OUTM} ? "output" : "input") : "bidirectional"}]
}

proc comparator::build {sizes} {
    variable margin
    variable tap_height
    variable rail_height

    # input pair, I0 and I1 each from its own entry
    set i0 [dict get $sizes I0]
    set i1 [dict get $sizes I1]
    if {$i0 ne $i1} {
        puts stderr "warning: I0 and I1 differ in size, so the layout is not symmetric"
    }
    set pair [nand2::pair nand2_i01 $i0 $i1]

    # the other gates, one cell per equal pair
    foreach {left right} {I2 I3 I4 I5 I6 I7} {
        set name nand2_[string tolower $left][string index $right 1]
        if {[dict get $sizes $left] ne [dict get $sizes $right]} {
            puts stderr "warning: $left and $right differ in size, so the layout is not symmetric"
            set cell($left) [nand2::cell nand2_[string tolower $left] [dict get $sizes $left]]
            set cell($right) [nand2::cell nand2_[string tolower $right] [dict get $sizes $right]]
        } else {
            set cell($left) [nand2::cell $name [dict get $sizes $left]]
            set cell($right) $cell($left)
        }
    }

    # One row mirrored about x = 0, I6 I4 I2 I0|I1 I3 I5 I7, with the P side
    # on the left. The right-hand cells are flipped copies of the left ones.
    load nand2_comparator -silent
    getcell nand2_i01 child 0 0 parent 0i 0i
    set pair_pins [dict get $pair pins]
    set edge [expr {-[lindex [dict get $pair_pins extent] 0]}]
    foreach {left right} {I2 I3 I4 I5 I6 I7} {
        set half_width [expr {max([lindex [dict get $cell($left) pins extent] 1], \
            [lindex [dict get $cell($right) pins extent] 1])}]
        set x [expr {$edge + $draw::rule(m1_space) + $half_width}]
        getcell [dict get $cell($left) name] child 0 0 parent -${x}i 0i
        getcell [dict get $cell($right) name] h child 0 0 parent ${x}i 0i
        set place($left) [list -$x 1]
        set place($right) [list $x -1]
        set edge [expr {$x + $half_width}]
    }

    # pins in top-level coordinates
    foreach gate {I2 I3 I4 I5 I6 I7} {
        lassign $place($gate) x0 side
        set pins [dict get $cell($gate) pins]
        foreach input {a b} {
            set pin($gate.$input) [comparator::place_pin lane [dict get $pins $input] $x0 $side]
        }
        set pin($gate.y) [comparator::place_pin strap [dict get $pins y] $x0 $side]
    }
    foreach {key name kind} {clk_left I0.a lane clk_right I1.a lane a I0.y strap b I1.y strap} {
        set pin($name) [comparator::place_pin $kind [dict get $pair_pins $key] 0 1]
    }

    # nets
    set y_clk [comparator::route clk [list $pin(I0.a) $pin(I1.a)]]
    comparator::route ab [list $pin(I0.y) $pin(I2.a)]
    comparator::route ab [list $pin(I1.y) $pin(I3.a)]
    comparator::route cd [list $pin(I2.y) $pin(I4.a) $pin(I6.a)]
    comparator::route cd [list $pin(I3.y) $pin(I5.a) $pin(I7.a)]
    set y_clkn [comparator::route clkn [list $pin(I4.b) $pin(I5.b)]]

    # Which net of a pair climbs onto metal3 moves the trip point of the
    # extracted netlist a little. This choice gave the smaller offset.
    comparator::crossover \
        [dict create left [list $pin(I4.y)] right [list $pin(I3.b)]] \
        [dict create left [list $pin(I2.b)] right [list $pin(I5.y)]] ef_high ef_low
    comparator::crossover \
        [dict create left [list $pin(I6.y)] right [list $pin(I7.b)]] \
        [dict create left [list $pin(I6.b)] right [list $pin(I7.y)]] out_high out_low

    # extent of the row
    set x_right [expr {$edge + $margin}]
    set x_left -$x_right
    set n_bottom [dict get $pair_pins n_bottom]
    set p_top [dict get $pair_pins p_top]
    set well_bottom [dict get $pair_pins well_bottom]
    foreach gate {I2 I3 I4 I5 I6 I7} {
        set n_bottom [expr {min($n_bottom, [dict get $cell($gate) pins n_bottom])}]
        set p_top [expr {max($p_top, [dict get $cell($gate) pins p_top])}]
        set well_bottom [expr {min($well_bottom, [dict get $cell($gate) pins well_bottom])}]
    }
    set lowest [expr {min($n_bottom, [comparator::track_y out_low] - $draw::rule(via1))}]

    # VSS tap and rail
    set tap_top [expr {$lowest - $draw::rule(diff_space)}]
    set vss_y [expr {$tap_top - $tap_height / 2}]
    comparator::tap psd psc [expr {$x_left + $margin}] [expr {$x_right - $margin}] $vss_y
    set vss_rail [list [expr {$vss_y - $rail_height / 2}] [expr {$vss_y + $rail_height / 2}]]
    draw::rect m1 $x_left [lindex $vss_rail 0] $x_right [lindex $vss_rail 1]

    # VDD tap, rail and n-well
    set tap_bottom [expr {$p_top + $draw::rule(diff_space)}]
    set vdd_y [expr {$tap_bottom + $tap_height / 2}]
    comparator::tap nsd nsc [expr {$x_left + $margin}] [expr {$x_right - $margin}] $vdd_y
    set vdd_rail [list [expr {$vdd_y - $rail_height / 2}] [expr {$vdd_y + $rail_height / 2}]]
    draw::rect m1 $x_left [lindex $vdd_rail 0] $x_right [lindex $vdd_rail 1]
    draw::rect nwell $x_left $well_bottom $x_right \
        [expr {$tap_bottom + $tap_height + $draw::rule(well_margin)}]

    # supply straps
    set half [expr {$draw::rule(m1_contact) / 2}]
    lassign [dict get $pair_pins vss] x bottom width
    draw::rect m1 -$width [lindex $vss_rail 1] $width $bottom
    lassign [dict get $pair_pins vdd] outer_left outer_right - top width
    draw::rect m1 -$width $top $width [lindex $vdd_rail 0]
    foreach x [list $outer_left $outer_right] {
        draw::rect m1 [expr {$x - $half}] $top [expr {$x + $half}] [lindex $vdd_rail 0]
    }
    foreach gate {I2 I3 I4 I5 I6 I7} {
        lassign $place($gate) x0 side
        set pins [dict get $cell($gate) pins]
        lassign [dict get $pins vss] x bottom
        set x [expr {$x0 + $side * $x}]
        draw::rect m1 [expr {$x - $half}] [lindex $vss_rail 1] [expr {$x + $half}] $bottom
        lassign [dict get $pins vdd] left right top
        foreach x [list $left $right] {
            set x [expr {$x0 + $side * $x}]
            draw::rect m1 [expr {$x - $half}] $top [expr {$x + $half}] [lindex $vdd_rail 0]
        }
    }

    # ports
    set half_via [expr {$draw::rule(via1) / 2}]
    set half_landing [expr {$draw::rule(landing) / 2}]
    foreach {name index} {VINP 1 VINM 2} key {vinp vinm} {
        lassign [dict get $pair_pins $key] x y
        draw::via1 $x $y
        comparator::label_port $name $index m2 [expr {$x - $half_via}] [expr {$y - $half_landing}] \
            [expr {$x + $half_via}] [expr {$y + $half_landing}]
    }
    comparator::label_port CLK 3 m2 -$half_via [expr {$y_clk - $half_via}] $half_via [expr {$y_clk + $half_via}]
    comparator::label_port CLKN 4 m2 -$half_via [expr {$y_clkn - $half_via}] $half_via [expr {$y_clkn + $half_via}]
    foreach {name index gate track} {OUTP 5 I6 out_high OUTM 6 I7 out_high} {
        set x [lindex $pin($gate.y) 1]
        set y [comparator::track_y $track]
        comparator::label_port $name $index m2 [expr {$x - $half_via}] [expr {$y - $half_via}] \
            [expr {$x + $half_via}] [expr {$y + $half_via}]
    }
    comparator::label_port VDD 7 m1 $x_left [lindex $vdd_rail 0] $x_right [lindex $vdd_rail 1] power
    comparator::label_port VSS 8 m1 $x_left [lindex $vss_rail 0] $x_right [lindex $vss_rail 1] ground
}

# tap row with its contacts, li and mcons, for a metal1 rail on top
proc comparator::tap {diffusion contact x1 x2 y} {
    variable tap_height
    set half_tap [expr {$tap_height / 2}]
    set half_contact [expr {$draw::rule(contact) / 2}]
    set inset 24
    set overhang 16
    draw::rect $diffusion $x1 [expr {$y - $half_tap}] $x2 [expr {$y + $half_tap}]
    draw::rect $contact [expr {$x1 + $inset}] [expr {$y - $half_contact}] \
        [expr {$x2 - $inset}] [expr {$y + $half_contact}]
    draw::rect li [expr {$x1 + $inset - $overhang}] [expr {$y - $half_contact}] \
        [expr {$x2 - $inset + $overhang}] [expr {$y + $half_contact}]
    draw::rect mcon [expr {$x1 + $inset}] [expr {$y - $half_contact}] \
        [expr {$x2 - $inset}] [expr {$y + $half_contact}]
}

proc comparator::main {root} {
    # Old results go first, so that a failed run leaves no GDS behind and
    # every cell is created afresh rather than read from an old .mag file.
    set out [file join $root build layout]
    file mkdir $out
    foreach stale [glob -nocomplain -directory $out *.mag *.gds] {
        file delete $stale
    }

    set sizes [sizing::read [file join $root designs nand2_comparator sizing.json]]
    cd $out

    comparator::build $sizes
    load nand2_comparator
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    gds write nand2_comparator.gds
    puts [format "nand2_comparator: %.3f x %.3f um = %.1f um2" $width $height [expr {$width * $height}]]
}

if {[catch {
    foreach part {sizing draw nand2} {
        source [file join $layout_dir $part.tcl]
    }
    comparator::main $root
} message]} {
    puts stderr "nand2_comparator layout failed: $message"
    exit 1
}
quit -noprompt
