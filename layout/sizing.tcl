# Device sizes from sizing.json

package require json

namespace eval sizing {}

# Read every gate's nmos and pmos entry, in um, checked for sense
proc sizing::read {path} {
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
        foreach kind {nmos pmos} {
            if {[catch {dict get $gates $gate $kind} entry]} {
                error "sizing file $path has no $gate $kind entry"
            }
            dict set sizes $gate $kind [sizing::device $path "$gate $kind" $entry]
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
