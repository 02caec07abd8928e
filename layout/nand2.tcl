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
# of a gate gets the same pitch so that the poly of each input runs straight
# from the nMOS rows to the pMOS rows.
proc nand2::effective_length {size} {
    set length 0.185
    foreach kind {nmos pmos} {
        set length [expr {max($length, [dict get $size $kind l])}]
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
proc nand2::gate {devices x0 side} {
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
    set n_pitch [expr {[nand2::row_height $n] + $draw::rule(diff_space)}]
    set p_pitch [expr {[nand2::row_height $p] + $draw::rule(diff_space)}]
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
    set b_pin [expr {$c + $lane_offset}]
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
# VINM) meet in the middle. Each half has a clock column outside and an input
# column inside, each device at its own size with a row for every finger:
#   pMOS   vdd | clk | y   | vin | vdd
#   nMOS   y   | clk | mid | vin | vss
# The input fingers' sources share the diffusion at the centre. A row with a
# finger of both columns shares their mid (or y) diffusion: where the fingers
# differ in width the narrower one's contact is left out, and the wider one's
# diffusion keeps the poly to diffusion spacing from the narrower gate.
# Positions across a half are distances u from x = 0, I0 at x = -u.
namespace eval nand2 {
    # VINP and VINM land this far either side of x = 0
    variable vin_pin 45
}

# Column positions and finger cells of one half. The clock columns of the
# nMOS and pMOS line up so that CLK's poly runs straight. When the pMOS needs
# the room, the nMOS clock column moves out with it and its mid is bridged on
# diffusion, or over a longer gap by a contact of its own and metal1. When the
# nMOS needs it, the pMOS input column moves out from the centre instead,
# which stretches only the shared VDD diffusion there and keeps y small.
proc nand2::half {prefix size} {
    set ruleset $sky130::ruleset
    set reach [draw::units [expr {[dict get $ruleset gate_to_diffcont] \
        + [dict get $ruleset contact_size] / 2.0 + [dict get $ruleset diff_surround]}]]
    set offset [draw::units [dict get $ruleset gate_to_diffcont]]
    set centre_contact [expr {($draw::rule(contact) + $draw::rule(mcon_space)) / 2}]

    # fingers on the grid, in 5 nm units
    set plan [dict create reach $reach]
    foreach kind {n p} {
        foreach column {clock input} key [list ${kind}mos_clk ${kind}mos_in] {
            set device [dict get $size $key]
            lassign [nand2::finger $prefix $key $device] width length
            dict set plan $kind ${column}_size [list $width $length]
            dict set plan $kind ${column}_w [draw::units $width]
            dict set plan $kind ${column}_l [draw::units $length]
            dict set plan $kind ${column}_rows [dict get $device nf]
        }
        set region [dict get $plan $kind]
        set narrow [expr {[dict get $region clock_w] <= [dict get $region input_w] ? "clock" : "input"}]
        dict set plan $kind narrow $narrow
        dict set plan $kind junction [expr {[dict get $region clock_w] == [dict get $region input_w] \
            ? $reach : $reach + $draw::rule(poly_diff)}]
    }

    # An odd input length loses its extra unit on the centre side.
    foreach kind {n p} {
        dict set plan $kind centre [expr {$centre_contact + $offset + [dict get $plan $kind input_l] % 2}]
    }

    # VIN's nMOS poly runs up past the foot of CLK's pMOS poly.
    set skew [expr {[dict get $plan n clock_l] - [dict get $plan p clock_l]}]
    set least [expr {$draw::rule(poly_space) + 1 - $skew / 2}]
    if {[dict get $plan n junction] < $least} {
        dict set plan n junction $least
    }

    # clock column centre, doubled to stay on the grid
    set doubled 0
    foreach kind {n p} {
        set region [dict get $plan $kind]
        set doubled [expr {max($doubled, 2 * ([dict get $region centre] + [dict get $region input_l] \
            + [dict get $region junction]) + [dict get $region clock_l])}]
    }
    foreach kind {n p} {
        set region [dict get $plan $kind]
        set clock_inner [expr {($doubled - [dict get $region clock_l] + 1) / 2}]
        dict set plan $kind clock_inner $clock_inner
        if {$kind eq "n"} {
            dict set plan n input_inner [dict get $region centre]
            dict set plan n junction [expr {$clock_inner - [dict get $region centre] - [dict get $region input_l]}]
        } else {
            dict set plan p input_inner [expr {$clock_inner - [dict get $region junction] \
                - [dict get $region input_l]}]
        }
    }
    set split [expr {[dict get $plan n junction] - 2 * $reach >= $draw::rule(diff_space)}]
    dict set plan n split $split

    # finger cells, a row at a time
    set n_rows [expr {max([dict get $plan n clock_rows], [dict get $plan n input_rows])}]
    set junction_style [dict create n [expr {$n_rows > 1 || $split ? "metal" : "plain"}] p metal]
    foreach kind {n p} {
        set region [dict get $plan $kind]
        set clock_rows [dict get $region clock_rows]
        set input_rows [dict get $region input_rows]
        set rows {}
        for {set row 0} {$row < max($clock_rows, $input_rows)} {incr row} {
            set shared [expr {$row < min($clock_rows, $input_rows) && !($kind eq "n" && $split)}]
            set entry [dict create]
            foreach column {clock input} letters {clk in} trim {west east} {
                if {$row >= [dict get $region ${column}_rows]} {
                    dict set entry $column {}
                    continue
                }
                set bare [expr {$shared && [dict get $region narrow] eq $column}]
                set junction [expr {$bare ? "bare" : [dict get $junction_style $kind]}]
                set name ${prefix}_${kind}${letters}[expr {$bare ? "_bare" : ""}]
                if {![info exists cells($name)]} {
                    lassign [dict get $region ${column}_size] width length
                    set sides [expr {$column eq "clock" ? [list metal $junction] : [list $junction metal]}]
                    set cells($name) [draw::finger $name ${kind}fet $width $length {*}$sides $trim \
                        [expr {$kind eq "n" ? "bottom" : "top"}]]
                    lassign [dict get $cells($name) gate] gate_x1 gate_x2
                    lassign [dict get $cells($name) diff] diff_x1 - diff_x2
                    if {$gate_x2 - $gate_x1 != [dict get $region ${column}_l]
                            || $diff_x2 - $gate_x2 < $reach || $gate_x1 - $diff_x1 < $reach} {
                        error "device generator drew $name other than planned"
                    }
                }
                dict set entry $column $cells($name)
            }
            lappend rows $entry
        }
        dict set plan $kind rows $rows
    }

    # rows: nMOS down from y = 0, pMOS up from the channel
    foreach kind {n p} {
        set region [dict get $plan $kind]
        set edge [expr {$kind eq "n" ? 0 : $nand2::channel}]
        set rows {}
        foreach row [dict get $region rows] {
            set height 0
            foreach column {clock input} {
                if {[dict get $row $column] ne {}} {
                    set height [expr {max($height, [dict get $region ${column}_w])}]
                }
            }
            if {$kind eq "n"} {
                dict set row top $edge
                dict set row bottom [expr {$edge - $height}]
                set edge [expr {$edge - $height - $draw::rule(diff_space)}]
            } else {
                dict set row bottom $edge
                dict set row top [expr {$edge + $height}]
                set edge [expr {$edge + $height + $draw::rule(diff_space)}]
            }
            lappend rows $row
        }
        dict set plan $kind rows $rows
    }
    return $plan
}

# rectangle of a half, from u1 to u2 across it
proc nand2::span {side layer u1 y1 u2 y2} {
    draw::rect $layer [expr {$side * $u1}] $y1 [expr {$side * $u2}] $y2
}

# metal1 strap over contacts given by their u ranges
proc nand2::strap {side spans y1 y2} {
    set us [concat {*}$spans]
    set margin [expr {($draw::rule(m1_contact) - $draw::rule(contact)) / 2}]
    set u1 [expr {[tcl::mathfunc::min {*}$us] - $margin}]
    set u2 [expr {[tcl::mathfunc::max {*}$us] + $margin}]
    nand2::span $side m1 $u1 $y1 $u2 $y2
    return [list $u1 $u2]
}

# Draw one half into the edit cell, side -1 for I0 on the left and 1 for I1,
# and return its pins, the outer edges of its centre straps and its centre
# sources. Straps run over the metal1 of the contacts they join, which
# overhangs a finger of odd width by one unit away from the channel.
proc nand2::half_draw {plan side} {
    variable pad_a_y
    variable pad_b_y
    variable channel
    variable jog_y1
    variable jog_y2
    variable lane_offset
    variable vin_pin

    set orientation [expr {$side < 0 ? {} : {h}}]
    set half_pad [expr {$draw::rule(poly_pad) / 2}]
    set half_contact [expr {$draw::rule(contact) / 2}]

    # fingers, with the u ranges of their contacts and the y ranges of their metal1
    set outer 0
    foreach kind {n p} {
        set region [dict get $plan $kind]
        foreach key {outer clock_junction input_junction centre} {
            set spans($kind.$key) {}
            set ends($kind.$key) {}
        }
        set sources($kind) {}
        set bridges($kind) {}
        foreach row [dict get $region rows] {
            foreach column {clock input} outer_side {west east} junction_side {east west} {
                set cell [dict get $row $column]
                if {$cell eq {}} { continue }
                set reference [expr {[dict get $region ${column}_inner] + [lindex [dict get $cell gate] 1]}]
                lassign [dict get $cell diff] diff_x1 diff_y1 diff_x2 diff_y2
                if {$kind eq "n"} {
                    set y2 [dict get $row top]
                    set y1 [expr {$y2 - [dict get $region ${column}_w]}]
                    set y [expr {$y2 - $diff_y2}]
                } else {
                    set y1 [dict get $row bottom]
                    set y2 [expr {$y1 + [dict get $region ${column}_w]}]
                    set y [expr {$y1 - $diff_y1}]
                }
                getcell [dict get $cell name] {*}$orientation child 0 0 parent \
                    [expr {$side * $reference}]i ${y}i
                set outer [expr {max($outer, $reference - $diff_x1)}]
                lassign [dict get $cell metal] metal_y1 metal_y2
                set metal [list [expr {$y + $metal_y1}] [expr {$y + $metal_y2}]]

                set contact {}
                foreach x [lreverse [dict get $cell $outer_side]] {
                    lappend contact [expr {$reference - $x}]
                }
                set key [expr {$column eq "clock" ? "outer" : "centre"}]
                lappend spans($kind.$key) $contact
                lappend ends($kind.$key) {*}$metal
                if {$column eq "input"} {
                    lappend sources($kind) [list [expr {$reference - $diff_x2}] $y1 $y2]
                }
                if {[dict get $cell $junction_side] ne {}} {
                    set contact {}
                    foreach x [lreverse [dict get $cell $junction_side]] {
                        lappend contact [expr {$reference - $x}]
                    }
                    lappend spans($kind.${column}_junction) $contact
                    lappend ends($kind.${column}_junction) {*}$metal
                }
                if {[string match *_bare [dict get $cell name]]} {
                    lappend bridges($kind) [list $y1 $y2]
                }
            }
        }
    }
    foreach key [array names ends] {
        if {$ends($key) ne {}} {
            set metal_range($key) [list [tcl::mathfunc::min {*}$ends($key)] [tcl::mathfunc::max {*}$ends($key)]]
        }
    }
    set n [dict get $plan n]
    set p [dict get $plan p]
    set n_bottom [dict get [lindex [dict get $n rows] end] bottom]
    set p_top [dict get [lindex [dict get $p rows] end] top]

    # Where the nMOS junction has grown apart, a strip at the narrower
    # finger's width bridges the two diffusions.
    set u1 [expr {[dict get $n input_inner] + [dict get $n input_l] + [dict get $plan reach]}]
    set u2 [expr {[dict get $n clock_inner] - [dict get $plan reach]}]
    if {$u1 < $u2} {
        foreach bridge $bridges(n) {
            nand2::span $side ndiff $u1 [lindex $bridge 0] $u2 [lindex $bridge 1]
        }
    }

    # poly columns: between rows, then through the channel to the pads
    foreach kind {n p} {
        set region [dict get $plan $kind]
        foreach column {clock input} {
            set u1 [dict get $region ${column}_inner]
            set u2 [expr {$u1 + [dict get $region ${column}_l]}]
            set width [dict get $region ${column}_w]
            set previous {}
            foreach row [dict get $region rows] {
                if {[dict get $row $column] eq {}} { continue }
                if {$kind eq "n"} {
                    set here [dict get $row top]
                    if {$previous ne {}} {
                        nand2::span $side poly $u1 $here $u2 [expr {$previous - $width}]
                    }
                } else {
                    set here [dict get $row bottom]
                    if {$previous ne {}} {
                        nand2::span $side poly $u1 [expr {$previous + $width}] $u2 $here
                    }
                }
                set previous $here
            }
            set ${kind}_${column}1 $u1
            set ${kind}_${column}2 $u2
        }
    }
    nand2::span $side poly $n_clock1 0 $n_clock2 $pad_a_y
    nand2::span $side poly $p_clock1 $pad_a_y $p_clock2 $channel
    nand2::span $side poly $n_input1 0 $n_input2 $pad_b_y

    # CLK's pad moves out and VIN's in where their centres would crowd the
    # other column's poly, and VIN's pad stays clear of its mirror image.
    set clock_pad [expr {max(($n_clock1 + $n_clock2) / 2, $n_input2 + $draw::rule(poly_space) + $half_pad)}]
    set input_pad [expr {min(($n_input1 + $n_input2) / 2, $p_clock1 - $draw::rule(poly_space) - $half_pad)}]
    set input_pad [expr {max($input_pad, $draw::rule(poly_space) / 2 + $half_pad)}]
    draw::poly_pad [expr {$side * $clock_pad}] $pad_a_y
    draw::poly_pad [expr {$side * $input_pad}] $pad_b_y

    # VIN's pad widens to a bar over the top of its nMOS poly, and out to its
    # pMOS gate where the two would meet over less than the poly width. The
    # bar is then filled up to the gate wherever the two face each other.
    set bar_u1 [expr {min($input_pad - $half_pad, $n_input1)}]
    set bar_u2 [expr {max($input_pad + $half_pad, $n_input2)}]
    if {min($bar_u2, $p_input2) - max($bar_u1, $p_input1) < $draw::rule(poly_width)} {
        set bar_u1 [expr {min($bar_u1, $p_input1)}]
        set bar_u2 [expr {max($bar_u2, $p_input2)}]
    }
    nand2::span $side poly $bar_u1 [expr {$pad_b_y - $half_pad}] $bar_u2 [expr {$pad_b_y + $half_pad}]
    nand2::span $side poly [expr {max($bar_u1, $p_input1)}] $pad_b_y [expr {min($bar_u2, $p_input2)}] $channel

    # nMOS straps: y and mid
    lassign [nand2::strap $side $spans(n.outer) [lindex $metal_range(n.outer) 0] 0] y_u1 y_u2
    set y_u [expr {($y_u1 + $y_u2) / 2}]
    if {[dict get $n split]} {
        set clock_mid [nand2::strap $side $spans(n.clock_junction) [lindex $metal_range(n.clock_junction) 0] 0]
        set input_mid [nand2::strap $side $spans(n.input_junction) [lindex $metal_range(n.input_junction) 0] 0]
        nand2::span $side m1 [lindex $input_mid 1] -$draw::rule(m1_contact) [lindex $clock_mid 0] 0
    } elseif {[llength [dict get $n rows]] > 1} {
        set mid_bottom 0
        foreach key {n.clock_junction n.input_junction} {
            if {[info exists metal_range($key)]} {
                set mid_bottom [expr {min($mid_bottom, [lindex $metal_range($key) 0])}]
            }
        }
        nand2::strap $side [concat $spans(n.clock_junction) $spans(n.input_junction)] $mid_bottom 0
    }

    # pMOS straps: vdd, y, and the output jog across the channel to the nMOS y
    set vdd [nand2::strap $side $spans(p.outer) $channel [expr {max($p_top, [lindex $metal_range(p.outer) 1])}]]
    set y_top $channel
    foreach key {p.clock_junction p.input_junction} {
        if {[info exists metal_range($key)]} {
            set y_top [expr {max($y_top, [lindex $metal_range($key) 1])}]
        }
    }
    lassign [nand2::strap $side [concat $spans(p.clock_junction) $spans(p.input_junction)] \
        $jog_y1 $y_top] jog_u1 jog_u2
    nand2::span $side m1 $jog_u1 $jog_y1 $y_u2 $jog_y2
    nand2::span $side m1 $y_u1 0 $y_u2 $jog_y2

    # input landings, li from each pad out to an mcon
    set a_pin [expr {$y_u + $lane_offset}]
    foreach pad [list $clock_pad $input_pad] pin [list $a_pin $vin_pin] pad_y [list $pad_a_y $pad_b_y] {
        set u1 [expr {min($pad - $half_pad, $pin - $half_contact)}]
        set u2 [expr {max($pad + $half_pad, $pin + $half_contact)}]
        nand2::span $side li $u1 [expr {$pad_y - $half_contact}] $u2 [expr {$pad_y + $half_contact}]
        draw::mcon [expr {$side * $pin}] $pad_y
        draw::centred m1 [expr {$side * $pin}] $pad_y $draw::rule(via1) $draw::rule(landing)
    }

    set well_bottom $channel
    foreach row [dict get $p rows] {
        foreach column {clock input} {
            set cell [dict get $row $column]
            if {$cell eq {}} { continue }
            set offset [expr {[lindex [dict get $cell well] 1] - [lindex [dict get $cell diff] 1]}]
            set well_bottom [expr {min($well_bottom, [dict get $row bottom] + $offset)}]
        }
    }
    set margin [expr {($draw::rule(m1_contact) - $draw::rule(contact)) / 2}]
    set centre_straps [list [tcl::mathfunc::max {*}[concat {*}$spans(n.centre)]] \
        [tcl::mathfunc::max {*}[concat {*}$spans(p.centre)]]]
    return [dict create \
        clk [list [expr {$side * $a_pin}] $pad_a_y] \
        vin [list [expr {$side * $vin_pin}] $pad_b_y] \
        y [list [expr {$side * $y_u}] [lindex $metal_range(n.outer) 0] $jog_y2] \
        vdd [expr {$side * (([lindex $vdd 0] + [lindex $vdd 1]) / 2)}] \
        vss_strap [expr {[lindex $centre_straps 0] + $margin}] \
        vdd_strap [expr {[lindex $centre_straps 1] + $margin}] \
        vss_bottom [expr {min($n_bottom, [lindex $metal_range(n.centre) 0])}] \
        vdd_top [expr {max($p_top, [lindex $metal_range(p.centre) 1])}] \
        n_sources $sources(n) p_sources $sources(p) \
        n_bottom $n_bottom p_top $p_top well_bottom $well_bottom \
        extent [expr {max($outer, $a_pin + $draw::rule(via1) / 2, [lindex $vdd 1])}]]
}

proc nand2::pair {name left_size right_size} {
    # Every finger cell is drawn before the pair cell is opened for editing.
    set left [nand2::half ${name}_left $left_size]
    set right [nand2::half ${name}_right $right_size]

    load $name -silent
    set left_pins [nand2::half_draw $left -1]
    set right_pins [nand2::half_draw $right 1]

    # shared source and supply diffusion, wherever rows of the two sides meet
    foreach kind {n p} diffusion {ndiff pdiff} {
        foreach source [dict get $left_pins ${kind}_sources] {
            lassign $source left_u left_y1 left_y2
            foreach other [dict get $right_pins ${kind}_sources] {
                lassign $other right_u right_y1 right_y2
                set y1 [expr {max($left_y1, $right_y1)}]
                set y2 [expr {min($left_y2, $right_y2)}]
                if {$y1 < $y2} {
                    draw::rect $diffusion -$left_u $y1 $right_u $y2
                }
            }
        }
    }

    # one metal1 strap over both source contacts
    set n_bottom [expr {min([dict get $left_pins n_bottom], [dict get $right_pins n_bottom])}]
    set p_top [expr {max([dict get $left_pins p_top], [dict get $right_pins p_top])}]
    set vss_half [expr {max([dict get $left_pins vss_strap], [dict get $right_pins vss_strap])}]
    set vdd_half [expr {max([dict get $left_pins vdd_strap], [dict get $right_pins vdd_strap])}]
    set vss_bottom [expr {min([dict get $left_pins vss_bottom], [dict get $right_pins vss_bottom])}]
    set vdd_top [expr {max([dict get $left_pins vdd_top], [dict get $right_pins vdd_top])}]
    draw::rect m1 -$vss_half $vss_bottom $vss_half 0
    draw::rect m1 -$vdd_half $nand2::channel $vdd_half $vdd_top

    set pins [dict create \
        clk_left [dict get $left_pins clk] clk_right [dict get $right_pins clk] \
        vinp [dict get $left_pins vin] vinm [dict get $right_pins vin] \
        a [dict get $left_pins y] b [dict get $right_pins y] \
        vss [list 0 $n_bottom $vss_half] \
        vdd [list [dict get $left_pins vdd] [dict get $right_pins vdd] 0 $p_top $vdd_half] \
        n_bottom $n_bottom p_top $p_top \
        well_bottom [expr {min([dict get $left_pins well_bottom], [dict get $right_pins well_bottom])}] \
        extent [list [expr {-[dict get $left_pins extent]}] [dict get $right_pins extent]]]
    return [dict create name $name pins $pins]
}
