package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. gen geom.tcl]

# MICROMETRES TO UNITS
test units-fraction {0.42 um} -body {
    cuarel::geom::units 0.42
} -result 84

test units-whole {1 um} -body {
    cuarel::geom::units 1
} -result 200

test units-grid {one grid step} -body {
    cuarel::geom::units 0.005
} -result 1

test units-off-grid {a value between grid points} -body {
    cuarel::geom::units 0.0042
} -returnCodes error -result {value: 0.0042 um is off the 5 nm grid}

test units-text {a word} -body {
    cuarel::geom::units abc
} -returnCodes error -result {value: not a plain number of micrometres (abc)}

test units-empty {an empty value} -body {
    cuarel::geom::units ""
} -returnCodes error -result {value: not a plain number of micrometres ()}

test units-label {the caller's label leads the message} -body {
    cuarel::geom::units 0.0042 "pair: w"
} -returnCodes error -result {pair: w: 0.0042 um is off the 5 nm grid}

# ROUND TRIP
test um-format {shortest micrometre text} -body {
    lmap units {1 30 84 100 200 800 2000} {cuarel::geom::um $units}
} -result {0.005 0.15 0.42 0.5 1 4 10}

test round-trip-units {units survive um and back} -body {
    set lost {}
    for {set units 0} {$units <= 4000} {incr units} {
        if {[cuarel::geom::units [cuarel::geom::um $units]] != $units} {
            lappend lost $units
        }
    }
    set lost
} -result {}

test round-trip-um {micrometres survive units and back} -body {
    lmap um {0.005 0.15 0.42 0.425 1 2.5 4 17.005} {
        expr {[cuarel::geom::um [cuarel::geom::units $um]] eq $um}
    }
} -result {1 1 1 1 1 1 1 1}

# NUMBERS TCL WOULD READ IN ANOTHER WAY
test units-infinite {infinity is no size} -body {
    cuarel::geom::units Inf
} -returnCodes error -result {value: not a plain number of micrometres (Inf)}

test units-nan {NaN is no size} -body {
    cuarel::geom::units NaN
} -returnCodes error -result {value: not a plain number of micrometres (NaN)}

test units-huge {a value past any die} -body {
    cuarel::geom::units 1e400
} -returnCodes error -result {value: not a plain number of micrometres (1e400)}

# WIRES AND STACKS
test wire-diagonal {a wire along neither axis} -body {
    cuarel::geom::wire m2 34 0 0 100 50
} -returnCodes error -result {geom: wire from (0, 0) to (100, 50) is neither along x nor along y}

test wire-odd-width {an odd width puts the edges off the grid} -body {
    cuarel::geom::wire m2 35 0 0 100 0
} -returnCodes error -result {geom: wire width 35 is odd, so its edges would fall off the grid}

test stack-start-layer {a stack from local interconnect} -body {
    cuarel::geom::stack li 0 0
} -returnCodes error -result {geom: a stack starts on m1 or m2 (got li)}

test stack-start-top {a stack from metal3} -body {
    cuarel::geom::stack m3 0 0
} -returnCodes error -result {geom: a stack starts on m1 or m2 (got m3)}

# RING LIST
proc rings_file {text} {
    set folder [file join [file dirname [file dirname [file normalize [info script]]]] build test geom-rings]
    file mkdir $folder
    set out [open [file join $folder cell.rings] w]
    puts -nonewline $out $text
    close $out
    return $folder
}

test rings-read {a ring list back in internal units} -body {
    cuarel::geom::read_rings cell [rings_file "# list\nring TAIL1 p\ndevice TAIL1/d1 12.480 -0.210\nring LOAD n\n"]
} -cleanup {
    file delete -force [rings_file ""]
} -result {{TAIL1 p {{TAIL1/d1 2496 -42}}} {LOAD n {}}}

test rings-garbled {an unreadable line} -body {
    cuarel::geom::read_rings cell [rings_file "ring TAIL1 q\n"]
} -cleanup {
    file delete -force [rings_file ""]
} -returnCodes error -match glob -result {geom: unreadable line in */cell.rings: ring TAIL1 q}

test rings-missing {a placed cell without a ring list} -body {
    cuarel::geom::read_rings absent [rings_file ""]
} -cleanup {
    file delete -force [rings_file ""]
} -returnCodes error -match glob -result {geom: no ring list */absent.rings for the placed cell absent}

cleanupTests
