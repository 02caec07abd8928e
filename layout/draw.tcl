# Drawing helpers, in Magic internal units of 5 nm

namespace eval draw {
    variable rule
    array set rule {
        contact        34
        mcon_space     38
        poly_pad       66
        poly_width     30
        poly_space     42
        poly_diff       15
        diff_space     56
        well_margin    36
        m1_space       28
        m1_contact     46
        via1           52
        via1_extend     6
        landing        70
        via2           56
        via2_extend     9
        m3_margin       5
    }
}

proc draw::units {um} {
    return [expr {int(round($um * 200.0))}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

# rectangle of even size centred on (x, y)
proc draw::centred {layer x y width height} {
    set half_width [expr {$width / 2}]
    set half_height [expr {$height / 2}]
    draw::rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# poly contact with its li stretched sideways
proc draw::poly_pad {x y} {
    variable rule
    draw::centred poly $x $y $rule(poly_pad) $rule(poly_pad)
    draw::centred pc $x $y $rule(contact) $rule(contact)
    draw::centred li $x $y $rule(poly_pad) $rule(contact)
}

proc draw::mcon {x y} {
    variable rule
    draw::centred mcon $x $y $rule(contact) $rule(contact)
}

proc draw::via1 {x y} {
    variable rule
    draw::centred via1 $x $y $rule(via1) $rule(via1)
}

# via2 with its metal2 landing stretched along x; metal3 is left to the caller
proc draw::via2 {x y} {
    variable rule
    set landing [expr {$rule(via2) + 2 * $rule(via2_extend)}]
    draw::centred m2 $x $y $landing $rule(via2)
    draw::centred via2 $x $y $rule(via2) $rule(via2)
}

# bounding box of one layer in the edit cell, or in an area of it, or {} if it has none
proc draw::extent {layer {area {-100000 -100000 100000 100000}}} {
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

# One row of a NAND2 from Magic's sky130 device generator: two fingers that
# share the middle diffusion. The outer contacts always carry metal1, the
# middle one only when middle_metal is set.
proc draw::device_row {name kind width length effective_length middle_metal} {
    set device sky130_fd_pr__${kind}_01v8
    set diffusion [expr {$kind eq "nfet" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "nfet" ? "ndc" : "pdc"}]

    # Gate contacts are drawn by the NAND2 itself, so the generator's own are
    # turned off, and min_allc 0 stops it from forcing them back on.
    load $name -silent
    set parameters [dict merge [sky130::${device}_defaults] [dict create \
        w $width l $length nf 2 m 1 guard 0 topc 0 botc 0 \
        min_allc 0 min_effl $effective_length \
        viasrc [expr {$middle_metal ? 100 : 0}] viadrn 100]]
    sky130::${device}_draw $parameters

    set diff [draw::extent $diffusion]
    set gates [draw::extent $kind]
    set contacts [draw::extent $contact]
    if {$diff eq {} || $gates eq {} || $contacts eq {}} {
        error "device generator drew nothing usable for $name"
    }
    lassign $contacts contact_x1 - contact_x2
    if {$contact_x1 != -$contact_x2} {
        error "device $name is not centred on its middle contact"
    }
    set l [draw::units $length]
    lassign $gates gate_x1 - gate_x2
    return [dict create name $name diff $diff well [draw::extent nwell] \
        gate_a [list $gate_x1 [expr {$gate_x1 + $l}]] \
        gate_b [list [expr {$gate_x2 - $l}] $gate_x2] \
        contact [expr {$contact_x2 - $draw::rule(contact) / 2}]]
}

# One finger from Magic's sky130 device generator, in a cell of its own with
# its gate contacts off. Each side's diffusion contact is "metal" (with mcon
# and metal1), "plain" (li only) or "bare", where the contact is taken out and
# the diffusion kept, for a junction whose contact the next finger carries.
# The generator centres the finger on the origin and rounds an odd number of
# 5 nm units up. Such a length loses one unit of gate on the side named by
# length_trim, and such a width one unit of diffusion at the edge named by
# width_trim. The li and metal1 on the contacts are left as drawn, because
# their enclosure of the contacts is at the minimum, so they overhang there.
proc draw::finger {name kind width length west east length_trim width_trim} {
    set device sky130_fd_pr__${kind}_01v8
    set diffusion [expr {$kind eq "nfet" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "nfet" ? "ndc" : "pdc"}]

    load $name -silent
    set parameters [dict merge [sky130::${device}_defaults] [dict create \
        w $width l $length nf 1 m 1 guard 0 topc 0 botc 0 min_allc 0 \
        viadrn [expr {$west eq "metal" ? 100 : 0}] \
        viasrc [expr {$east eq "metal" ? 100 : 0}]]]
    sky130::${device}_draw $parameters

    set diff [draw::extent $diffusion]
    set gate [draw::extent $kind]
    if {$diff eq {} || $gate eq {}} {
        error "device generator drew nothing usable for $name"
    }
    lassign $diff diff_x1 diff_y1 diff_x2 diff_y2
    lassign $gate gate_x1 - gate_x2

    # odd sizes
    set extra_width [expr {($diff_y2 - $diff_y1) - [draw::units $width]}]
    set extra_length [expr {($gate_x2 - $gate_x1) - [draw::units $length]}]
    if {$extra_width ni {0 1} || $extra_length ni {0 1}} {
        error "device generator drew $name at [expr {$gate_x2 - $gate_x1}] by [expr {$diff_y2 - $diff_y1}] units"
    }
    if {$extra_width} {
        set y [expr {$width_trim eq "top" ? $diff_y2 - 1 : $diff_y1}]
        box values ${diff_x1}i ${y}i ${diff_x2}i [expr {$y + 1}]i
        erase $diffusion
        if {$width_trim eq "top"} { incr diff_y2 -1 } else { incr diff_y1 }
    }
    if {$extra_length} {
        set x [expr {$length_trim eq "west" ? $gate_x1 : $gate_x2 - 1}]
        box values ${x}i -100000i [expr {$x + 1}]i 100000i
        erase poly
        if {$length_trim eq "west"} { incr gate_x1 } else { incr gate_x2 -1 }
    }

    # bare sides
    foreach side {west east} style [list $west $east] {
        if {$style ne "bare"} { continue }
        set x1 [expr {$side eq "west" ? $diff_x1 : $gate_x2}]
        set x2 [expr {$side eq "west" ? $gate_x1 : $diff_x2}]
        box values ${x1}i [expr {$diff_y1 - 100}]i ${x2}i [expr {$diff_y2 + 100}]i
        foreach layer [list $contact li mcon m1] {
            erase $layer
        }
        box values ${x1}i ${diff_y1}i ${x2}i ${diff_y2}i
        paint $diffusion
    }

    set contacts [dict create]
    foreach side {west east} x1 [list $diff_x1 $gate_x2] x2 [list $gate_x1 $diff_x2] {
        set found [draw::extent $contact [list $x1 $diff_y1 $x2 $diff_y2]]
        dict set contacts $side [expr {$found eq {} ? {} : [list [lindex $found 0] [lindex $found 2]]}]
    }
    lassign [draw::extent m1] - metal_y1 - metal_y2
    return [dict create name $name diff [list $diff_x1 $diff_y1 $diff_x2 $diff_y2] \
        gate [list $gate_x1 $gate_x2] well [draw::extent nwell] metal [list $metal_y1 $metal_y2] \
        west [dict get $contacts west] east [dict get $contacts east]]
}
