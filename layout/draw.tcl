# Drawing helpers, in Magic internal units of 5 nm

namespace eval draw {
    variable rule
    array set rule {
        contact        34
        mcon_space     38
        poly_pad       66
        poly_space     42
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

# bounding box of one layer in the edit cell, or {} if it has none
proc draw::extent {layer} {
    select clear
    box values -100000i -100000i 100000i 100000i
    select area $layer
    set area [select bbox]
    select clear
    if {[llength $area] != 4 || [lindex $area 0] >= [lindex $area 2]} {
        return {}
    }
    return $area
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
