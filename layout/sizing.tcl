# Device sizes from sizing.json

package require json

namespace eval sizing {
    # I0 and I1 size their four devices apart, the other gates one nMOS and one pMOS each
    variable split_gates {I0 I1}
    variable split_devices {nmos_clk nmos_in pmos_clk pmos_in}
}

# Read every gate's device entries, in um, checked for sense
proc sizing::read {path} {
    variable split_gates
    variable split_devices
    if {![file readable $path]} {
        error "sizing file $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[catch {json::json2dict $text} data]} {
        error "sizing file $path is not valid JSON: $data"
    }
    if {[catch {dict get $data gates} gates]} {
        error "sizing file $path has no \"gates\" object"
    }

    set sizes [dict create]
    foreach gate {I0 I1 I2 I3 I4 I5 I6 I7} {
        set kinds [expr {$gate in $split_gates ? $split_devices : {nmos pmos}}]
        foreach kind $kinds {
            if {[catch {dict get $gates $gate $kind} entry]} {
                error "sizing file $path has no $gate $kind entry"
            }
            dict set sizes $gate $kind [sizing::device $path "$gate $kind" $entry]
        }
    }

    # Both halves of the input pair need the same rows, because their input
    # rows meet at the centre line, where the two sides' sources share one
    # diffusion.
    foreach kind $split_devices {
        set left [dict get $sizes I0 $kind nf]
        set right [dict get $sizes I1 $kind nf]
        if {$left != $right} {
            error "sizing file $path: I0 and I1 need the same $kind finger count, not $left and $right"
        }
    }
    return $sizes
}

proc sizing::device {path where entry} {
    foreach key {w l nf} {
        if {[catch {dict get $entry $key} value] || ![string is double -strict $value]} {
            error "sizing file $path: $where needs a number for \"$key\""
        }
        set $key [expr {double($value)}]
    }
    if {$nf < 1 || $nf != int($nf)} {
        error "sizing file $path: $where nf must be a positive whole number, not $nf"
    }
    set nf [expr {int($nf)}]
    if {$w / $nf < 0.42 - 1e-9} {
        error "sizing file $path: $where finger width [format %.4g [expr {$w / $nf}]] um is under 0.42 um"
    }
    if {$l < 0.15 - 1e-9} {
        error "sizing file $path: $where length $l um is under 0.15 um"
    }

    return [dict create w $w l $l nf $nf]
}
