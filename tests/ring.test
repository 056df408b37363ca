package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen ring.tcl]
source [file join $root tests cases rings.tcl]

testConstraint magic [llength [info commands ::magic::load]]

proc ring_folder {label} {
    set folder [file join $::root build test $label]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Returns the error of a draw that must be refused, or what went wrong instead.
proc ring_refused {label params} {
    set folder [ring_folder $label]
    set code [catch {cuarel::ring::draw $params $folder} message]
    set cells [glob -nocomplain -tails -directory $folder *.mag]
    file delete -force $folder
    if {$code == 0} {
        return "drawn: $message"
    }
    if {[llength $cells]} {
        return "cells left: $cells"
    }
    return $message
}

proc ring_name {params} {
    dict get [cuarel::ring::check $params] name
}

# Magic types under the centre of each side of a drawn ring with opening w x h um, and
# under the centre of the opening. A contact stacked under mcon reads as the contact and
# viali, which stand for the tap, local interconnect and metal1 together.
proc ring_probe {params} {
    set folder [ring_folder ring-probe]
    set name [cuarel::ring::draw $params $folder]
    set p [cuarel::ring::check $params]
    set w [cuarel::geom::units [dict get $p w]]
    set h [cuarel::geom::units [dict get $p h]]
    set t [cuarel::ring::width]
    set half [expr {$t / 2}]
    set points [list \
        [expr {$w / 2}] [expr {-$half}] \
        [expr {$w / 2}] [expr {$h + $half}] \
        [expr {-$half}] [expr {$h / 2}] \
        [expr {$w + $half}] [expr {$h / 2}] \
        [expr {$w / 2}] [expr {$h / 2}]]
    set found {}
    foreach {x y} $points {
        box values ${x}i ${y}i [expr {$x + 1}]i [expr {$y + 1}]i
        select area
        set types [what -list]
        lappend found [lsort [lindex $types 0]]
    }
    select clear
    file delete -force $folder
    return $found
}

# BAD PARAMETERS
test ring-bad-kind {unknown kind} -body {
    ring_refused ring-bad-kind {kind x}
} -result {ring: kind must be p or n (got x)}

test ring-bad-key {misspelt parameter} -body {
    ring_refused ring-bad-key {width 2}
} -result {ring: unknown parameter width}

test ring-bad-grid {opening off the 5 nm grid} -body {
    ring_refused ring-bad-grid {w 1.0001}
} -result {ring: w: 1.0001 um is off the 5 nm grid}

test ring-bad-number {opening that is not a number} -body {
    ring_refused ring-bad-number {h Inf}
} -result {ring: h: not a plain number of micrometres (Inf)}

test ring-bad-odd-list {a parameter without a value} -body {
    ring_refused ring-bad-odd-list {kind p w}
} -result {ring: parameters must be a list of key value pairs (got kind p w)}

test ring-bad-name {name that does not match the parameters} -body {
    ring_refused ring-bad-name {kind n w 2 h 2 name ring_p_w2p00_h2p00}
} -result {ring: name ring_p_w2p00_h2p00 does not match the parameters (ring_n_w2p00_h2p00)}

# LIMITS
test ring-limit-opening {smallest opening} -body {
    ring_name {kind p w 0.5 h 0.5}
} -result ring_p_w0p50_h0p50

test ring-limit-width-past {width one grid step below the smallest opening} -body {
    ring_refused ring-limit-width-past {w 0.495}
} -result {ring: w 0.495 um is below the smallest opening of 0.5 um}

test ring-limit-height-past {height one grid step below the smallest opening} -body {
    ring_refused ring-limit-height-past {h 0.495}
} -result {ring: h 0.495 um is below the smallest opening of 0.5 um}

# NAMES AND NETLIST
test ring-name-n {an n-well ring} -body {
    ring_name {kind n w 12 h 3}
} -result ring_n_w12p00_h3p00

test ring-spice {one port, no device} -body {
    cuarel::ring::spice {kind p w 6 h 2.5}
} -result ".subckt ring_p_w6p00_h2p50 B\n.ends\n"

# LAYOUT
test ring-draw-p {tap, strap and contacts on every side, the opening left clear} -constraints magic -body {
    ring_probe {kind p w 3 h 2}
} -result [list {psubdiffcont viali} {psubdiffcont viali} {psubdiffcont viali} {psubdiffcont viali} {}]

test ring-draw-n {an n ring sits in an n-well that also covers the opening} -constraints magic -body {
    ring_probe {kind n w 3 h 2}
} -result [list {nsubdiffcont nwell viali} {nsubdiffcont nwell viali} {nsubdiffcont nwell viali} {nsubdiffcont nwell viali} nwell]

# SWEEP
test ring-sweep-check {every ring of the sweep passes check, with unique names} -body {
    set names [lmap params $rings {ring_name $params}]
    list [llength $names] [llength [lsort -unique $names]]
} -result {6 6}

cleanupTests
