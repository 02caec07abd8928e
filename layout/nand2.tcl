# NAND2 cells and the interdigitated input pair

namespace eval nand2 {
    # The channel runs from the nMOS rows, whose top is y = 0, to the pMOS rows.
    # Gate pads keep the generator's distances: 0.275 um from ndiff for the
    # poly contact to diffusion spacing, 0.32 um from pdiff for its psdm.
    variable pad_a_y 55
    variable pad_b_y [expr {55 + $draw::rule(poly_pad) + $draw::rule(poly_space)}]
    variable channel [expr {$pad_b_y + 64}]
    variable jog_y1 $draw::rule(m1_space)
    variable jog_y2 [expr {$draw::rule(m1_space) + $draw::rule(contact)}]
    variable lane_offset [expr {$draw::rule(via1) + $draw::rule(m1_space)}]
}

# The generator stretches fingers under 0.185 um to a longer pitch. Every row
# of a gate, and both halves of the pair, get the same pitch so that the poly
# of each input runs straight from the nMOS rows to the pMOS rows.
proc nand2::effective_length {args} {
    set length 0.185
    foreach size $args {
        foreach kind {nmos pmos} {
            set length [expr {max($length, [dict get $size $kind l])}]
        }
    }
    return $length
}

# finger width and length on the 5 nm grid
proc nand2::finger {prefix kind device} {
    set finger [expr {[dict get $device w] / [dict get $device nf]}]
    set length [dict get $device l]
    set finger_grid [expr {round($finger * 200.0) / 200.0}]
    set length_grid [expr {round($length * 200.0) / 200.0}]
    if {abs($finger_grid - $finger) > 1e-9 || abs($length_grid - $length) > 1e-9} {
        puts stderr "warning: $prefix $kind drawn with fingers of w=$finger_grid l=$length_grid um on the 5 nm grid"
    }
    return [list $finger_grid $length_grid]
}

# generator cells for one gate, an nMOS and a pMOS row
proc nand2::devices {prefix size effective_length} {
    lassign [nand2::finger $prefix nmos [dict get $size nmos]] n_width n_length
    lassign [nand2::finger $prefix pmos [dict get $size pmos]] p_width p_length
    set n [draw::device_row ${prefix}_nrow nfet $n_width $n_length \
        $effective_length [expr {[dict get $size nmos nf] > 1}]]
    set p [draw::device_row ${prefix}_prow pfet $p_width $p_length $effective_length 1]
    if {[dict get $n contact] != [dict get $p contact]} {
        error "nMOS and pMOS rows of $prefix have different gate pitch"
    }
    return [dict create n $n p $p size $size]
}

proc nand2::row_height {row} {
    lassign [dict get $row diff] - y1 - y2
    return [expr {$y2 - $y1}]
}

# rectangle in a gate's own coordinates
proc nand2::rect {x0 side layer x1 y1 x2 y2} {
    draw::rect $layer [expr {$x0 + $side * $x1}] $y1 [expr {$x0 + $side * $x2}] $y2
}

# Draw one NAND2 into the edit cell with its own x = 0 at x0, mirrored when
# side is -1, and return its pins. Input a is the left gate column and b the
# right one; a gate with nf fingers has nf rows, each drawn as
#   pMOS   vdd | a | y   | b | vdd
#   nMOS   y   | a | mid | b | vss
# so the output jogs across the channel from the pMOS middle to the nMOS left.
proc nand2::gate {devices x0 side args} {
    variable pad_a_y
    variable pad_b_y
    variable channel
    variable jog_y1
    variable jog_y2
    variable lane_offset

    set n [dict get $devices n]
    set p [dict get $devices p]
    set size [dict get $devices size]
    set n_rows [dict get $size nmos nf]
    set p_rows [dict get $size pmos nf]
    set c [dict get $n contact]
    set options [dict merge [dict create \
        n_pitch [expr {[nand2::row_height $n] + $draw::rule(diff_space)}] \
        p_pitch [expr {[nand2::row_height $p] + $draw::rule(diff_space)}] \
        b_pin [expr {$c + $lane_offset}]] $args]
    set n_pitch [dict get $options n_pitch]
    set p_pitch [dict get $options p_pitch]
    set orientation [expr {$side > 0 ? {} : {h}}]
    set half_m1 [expr {$draw::rule(m1_contact) / 2}]

    # rows
    set n_tops {}
    for {set row 0} {$row < $n_rows} {incr row} {
        set top [expr {-$row * $n_pitch}]
        lappend n_tops $top
        lassign [dict get $n diff] - - - diff_top
        getcell [dict get $n name] {*}$orientation child 0 0 parent ${x0}i [expr {$top - $diff_top}]i
    }
    set n_bottom [expr {[lindex $n_tops end] - [nand2::row_height $n]}]
    set p_bottoms {}
    for {set row 0} {$row < $p_rows} {incr row} {
        set bottom [expr {$channel + $row * $p_pitch}]
        lappend p_bottoms $bottom
        lassign [dict get $p diff] - diff_bottom
        getcell [dict get $p name] {*}$orientation child 0 0 parent ${x0}i [expr {$bottom - $diff_bottom}]i
    }
    set p_top [expr {[lindex $p_bottoms end] + [nand2::row_height $p]}]
    set well_bottom [expr {$channel + [lindex [dict get $p well] 1] - [lindex [dict get $p diff] 1]}]

    # gate columns
    foreach gate {gate_a gate_b} pad_y [list $pad_a_y $pad_b_y] {
        lassign [dict get $n $gate] nx1 nx2
        lassign [dict get $p $gate] px1 px2
        for {set row 0} {$row < $n_rows - 1} {incr row} {
            set y1 [expr {[lindex $n_tops $row] - [nand2::row_height $n]}]
            nand2::rect $x0 $side poly $nx1 $y1 $nx2 [lindex $n_tops [expr {$row + 1}]]
        }
        for {set row 0} {$row < $p_rows - 1} {incr row} {
            set y1 [expr {[lindex $p_bottoms $row] + [nand2::row_height $p]}]
            nand2::rect $x0 $side poly $px1 $y1 $px2 [lindex $p_bottoms [expr {$row + 1}]]
        }
        nand2::rect $x0 $side poly $nx1 0 $nx2 $pad_y
        nand2::rect $x0 $side poly $px1 $pad_y $px2 $channel
        set centre [expr {($nx1 + $nx2) / 2}]
        draw::poly_pad [expr {$x0 + $side * $centre}] $pad_y
        dict set centres $gate $centre
    }

    # nMOS straps: y, mid, vss
    foreach x [list -$c 0 $c] {
        if {$x == 0 && $n_rows == 1} { continue }
        nand2::rect $x0 $side m1 [expr {$x - $half_m1}] $n_bottom [expr {$x + $half_m1}] 0
    }

    # pMOS straps: vdd, y, vdd
    foreach x [list -$c 0 $c] {
        nand2::rect $x0 $side m1 [expr {$x - $half_m1}] $channel [expr {$x + $half_m1}] $p_top
    }

    # output jog
    nand2::rect $x0 $side m1 -$half_m1 $jog_y1 $half_m1 $channel
    nand2::rect $x0 $side m1 [expr {-$c - $half_m1}] $jog_y1 $half_m1 $jog_y2
    nand2::rect $x0 $side m1 [expr {-$c - $half_m1}] 0 [expr {-$c + $half_m1}] $jog_y2

    # input landings, li from each pad out to an mcon
    set a_pin [expr {-$c - $lane_offset}]
    set b_pin [dict get $options b_pin]
    set half_pad [expr {$draw::rule(poly_pad) / 2}]
    set half_contact [expr {$draw::rule(contact) / 2}]
    foreach gate {gate_a gate_b} pin [list $a_pin $b_pin] pad_y [list $pad_a_y $pad_b_y] {
        set centre [dict get $centres $gate]
        set x1 [expr {min($centre - $half_pad, $pin - $half_contact)}]
        set x2 [expr {max($centre + $half_pad, $pin + $half_contact)}]
        nand2::rect $x0 $side li $x1 [expr {$pad_y - $half_contact}] $x2 [expr {$pad_y + $half_contact}]
        set x [expr {$x0 + $side * $pin}]
        draw::mcon $x $pad_y
        draw::centred m1 $x $pad_y $draw::rule(via1) $draw::rule(landing)
    }

    set lane_edge [expr {$c + $lane_offset + $draw::rule(via1) / 2}]
    return [dict create \
        a [list [expr {$x0 + $side * $a_pin}] $pad_a_y] \
        b [list [expr {$x0 + $side * $b_pin}] $pad_b_y] \
        y [list [expr {$x0 - $side * $c}] $n_bottom $jog_y2] \
        vss [list [expr {$x0 + $side * $c}] $n_bottom] \
        vdd [list [expr {$x0 - $side * $c}] [expr {$x0 + $side * $c}] $p_top] \
        n_bottom $n_bottom p_top $p_top n_tops $n_tops p_bottoms $p_bottoms \
        well_bottom $well_bottom \
        extent [list [expr {$x0 - $lane_edge}] [expr {$x0 + $lane_edge}]]]
}

# NAND2 cell of its own, for I2 to I7
proc nand2::cell {name size} {
    set devices [nand2::devices $name $size [nand2::effective_length $size]]
    load $name -silent
    set pins [nand2::gate $devices 0 1]
    return [dict create name $name pins $pins devices $devices]
}

# I0 and I1 in one cell, mirrored about x = 0 so that their b inputs (VINP and
# VINM) meet in the middle. The input fingers of each row share one source
# diffusion, with a contact for each side so that both gate pads can sit at
# the same height. The two source contacts are held apart by the mcon spacing.
proc nand2::pair {name left_size right_size} {
    set length [nand2::effective_length $left_size $right_size]
    set left [nand2::devices ${name}_left $left_size $length]
    set right [nand2::devices ${name}_right $right_size $length]
    if {[dict get $left size nmos nf] != [dict get $right size nmos nf]
            || [dict get $left size pmos nf] != [dict get $right size pmos nf]} {
        error "the input pair needs equal finger counts on both sides"
    }
    set c [dict get $left n contact]
    if {$c != [dict get $right n contact]} {
        error "the input pair needs equal gate pitch on both sides"
    }

    # Rows of both sides share one pitch so that a resized side still lines up.
    set n_pitch [expr {max([nand2::row_height [dict get $left n]], [nand2::row_height [dict get $right n]]) \
        + $draw::rule(diff_space)}]
    set p_pitch [expr {max([nand2::row_height [dict get $left p]], [nand2::row_height [dict get $right p]]) \
        + $draw::rule(diff_space)}]

    set x0 [expr {$c + ($draw::rule(contact) + $draw::rule(mcon_space)) / 2}]
    set pin_offset 45
    set b_pin [expr {$x0 - $pin_offset}]

    load $name -silent
    set left_pins [nand2::gate $left -$x0 1 n_pitch $n_pitch p_pitch $p_pitch b_pin $b_pin]
    set right_pins [nand2::gate $right $x0 -1 n_pitch $n_pitch p_pitch $p_pitch b_pin $b_pin]

    # shared source and supply diffusion
    foreach kind {n p} {
        set height [expr {min([nand2::row_height [dict get $left $kind]], \
            [nand2::row_height [dict get $right $kind]])}]
        set x1 [expr {-$x0 + [lindex [dict get $left $kind diff] 2]}]
        set x2 [expr {$x0 - [lindex [dict get $right $kind diff] 2]}]
        if {$x1 >= $x2} { continue }
        if {$kind eq "n"} {
            foreach top [dict get $left_pins n_tops] {
                draw::rect ndiff $x1 [expr {$top - $height}] $x2 $top
            }
        } else {
            foreach bottom [dict get $left_pins p_bottoms] {
                draw::rect pdiff $x1 $bottom $x2 [expr {$bottom + $height}]
            }
        }
    }

    # one metal1 strap over both source contacts
    set half [expr {$x0 - $c + $draw::rule(m1_contact) / 2}]
    set n_bottom [expr {min([dict get $left_pins n_bottom], [dict get $right_pins n_bottom])}]
    set p_top [expr {max([dict get $left_pins p_top], [dict get $right_pins p_top])}]
    draw::rect m1 -$half $n_bottom $half 0
    draw::rect m1 -$half $nand2::channel $half $p_top

    set pins [dict create \
        clk_left [dict get $left_pins a] clk_right [dict get $right_pins a] \
        vinp [dict get $left_pins b] vinm [dict get $right_pins b] \
        a [dict get $left_pins y] b [dict get $right_pins y] \
        vss [list 0 $n_bottom $half] \
        vdd [list [lindex [dict get $left_pins vdd] 0] [lindex [dict get $right_pins vdd] 0] 0 $p_top $half] \
        n_bottom $n_bottom p_top $p_top \
        well_bottom [expr {min([dict get $left_pins well_bottom], [dict get $right_pins well_bottom])}] \
        extent [list [lindex [dict get $left_pins extent] 0] [lindex [dict get $right_pins extent] 1]]]
    return [dict create name $name pins $pins]
}
