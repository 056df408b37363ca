package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen mirror.tcl]

# Text of one view that gen/sweep.tcl writes from the swept lists and the case files given
proc sweep_view {label view args} {
    set folder [file join $::root build test $label]
    file delete -force $folder
    exec tclsh [file join $::root gen sweep.tcl] $folder {*}$args
    set file [open [file join $folder $view]]
    set text [read $file]
    close $file
    file delete -force $folder
    return $text
}

# Sourced in a procedure, so that the global lists of the other test files stay as they are.
proc sweep_mirrors {file} {
    source $file
    return $mirrors
}

# Faults of each mirror's part of the current testbench; empty when every instance has
# its cell's ports, its gate on the biased diode and its segments on the checked sources.
proc sweep_mirror_faults {text mirrors} {
    set faults {}
    set index 0
    foreach params $mirrors {
        incr index
        set p [cuarel::mirror::check $params]
        set name [dict get $p name]
        set ports [lrange [lindex [split [cuarel::mirror::spice $params] \n] 0] 2 end]
        set rail [expr {[string index [dict get $p device] 0] eq "p" ? "nvdd" : "0"}]
        if {![regexp -line "^X$index (.*) (\\S+)\$" $text -> nets cell]} {
            lappend faults "$name: no instance X$index"
            continue
        }
        if {$cell ne $name} {
            lappend faults "$name: X$index is an instance of $cell"
        }
        if {[llength $nets] != [llength $ports]} {
            lappend faults "$name: [llength $nets] nets for the ports $ports"
            continue
        }
        set pins [dict create {*}[concat {*}[lmap port $ports net $nets {list $port $net}]]]

        # supply and gate bias
        foreach port {S B} {
            if {[dict get $pins $port] ne $rail} {
                lappend faults "$name: $port on [dict get $pins $port], not $rail"
            }
        }
        if {![regexp -line "^I$index (\\S+) (\\S+) " $text -> from to]} {
            lappend faults "$name: no current source I$index"
            continue
        }
        set bias [expr {$from eq $rail || $from eq "0" ? $to : $from}]
        set gate [dict get $pins [cuarel::mirror::gate $p]]
        if {$gate ne $bias} {
            lappend faults "$name: gate on $gate, current into $bias"
        }
        if {![dict get $p diode]} {
            set model [dict get $cuarel::pair::devices [dict get $p device] model]
            set w [cuarel::geom::um [cuarel::geom::units [dict get $p w]]]
            set l [cuarel::geom::um [cuarel::geom::units [dict get $p l]]]
            set fingers [regexp -all -line "^X\\S+ $bias $bias $rail $rail $model W=$w L=$l\$" $text]
            if {$fingers != [dict get $p nf]} {
                lappend faults "$name: $fingers diode fingers on $bias, not [dict get $p nf]"
            }
        }

        # segment drains
        foreach segment [cuarel::mirror::segments $p] {
            lassign $segment net weight
            if {$net eq "IN"} continue
            set drain [dict get $pins $net]
            if {![regexp -line "^V${index}_$net (\\S+) (\\S+) 0\$" $text -> plus minus]
                    || $drain ni [list $plus $minus]} {
                lappend faults "$name: segment $net on $drain, not on V${index}_$net"
            }
        }
    }
    return $faults
}

# MIRROR CURRENT TESTBENCH
test sweep-mirror-swept {every swept mirror's instance in the current testbench} -body {
    sweep_mirror_faults [sweep_view sweep-mirror-swept mirror.sp] \
        [sweep_mirrors [file join $root tests cases mirrors.tcl]]
} -result {}

test sweep-mirror-nodiode-cases {the case file holds only rows without a diode} -body {
    lsort -unique [lmap params [sweep_mirrors [file join $root tests cases mirrors_nodiode.tcl]] {
        dict get [cuarel::mirror::check $params] diode
    }]
} -result 0

test sweep-mirror-nodiode {rows without a diode: every port, gate on a diode of the row's unit} -body {
    set cases [file join $root tests cases mirrors_nodiode.tcl]
    sweep_mirror_faults [sweep_view sweep-mirror-nodiode mirror.sp $cases] [sweep_mirrors $cases]
} -result {}

# CASE FILES
test sweep-cases-keep {a case file of mirrors leaves the pair testbench as swept} -body {
    expr {[sweep_view sweep-cases-keep pair.sp [file join $root tests cases mirrors_nodiode.tcl]]
        eq [sweep_view sweep-cases-keep pair.sp]}
} -result 1

cleanupTests
