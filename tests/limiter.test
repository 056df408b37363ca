package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root blocks limiter.tcl]

testConstraint magic [llength [info commands ::magic::load]]

proc limiter_folder {label} {
    set folder [file join $::root build test $label]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Returns the error of a draw that must be refused, or what went wrong instead.
proc limiter_refused {label params} {
    set folder [limiter_folder $label]
    set code [catch {cuarel::limiter::draw $params $folder} message]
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

proc limiter_lines {text pattern} {
    regexp -all -line $pattern $text
}

# The default limiter, drawn once a session for the layout tests
proc limiter_cell {} {
    if {![info exists ::limiter_path]} {
        set folder [limiter_folder limiter-draw]
        set ::limiter_path [file join $folder [cuarel::limiter::draw {} $folder].mag]
    }
    return $::limiter_path
}

proc limiter_uses {path} {
    set file [open $path]
    set uses {}
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "use"} {
            lappend uses [lindex $line 1]
        }
    }
    close $file
    return $uses
}

# Rectangles of a .mag file by layer, and its port labels as {index name layer x y}
proc limiter_read {path} {
    set file [open $path]
    set rects [dict create]
    set labels {}
    set layer ""
    foreach line [split [read $file] \n] {
        switch -regexp -matchvar match -- $line {
            {^<< (\S+) >>$} {set layer [lindex $match 1]}
            {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} {dict lappend rects $layer [lrange $match 1 end]}
            {^[rf]label (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} {
                lassign $match - type x1 y1 x2 y2 name
                set label [list $name $type [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
            }
            {^port (\d+) } {lappend labels [list [lindex $line 1] {*}$label]}
        }
    }
    close $file
    list $rects [lsort -integer -index 0 $labels]
}

# PARAMETERS
test limiter-bad-key {misspelt parameter} -body {
    limiter_refused limiter-bad-key {pair_width 1}
} -result {limiter: unknown parameter pair_width}

test limiter-bad-output-l {output mirror shorter than the kit allows} -body {
    limiter_refused limiter-bad-output-l {output_l 0.1}
} -result {limiter: output: l 0.1 um is below the nfet_01v8_lvt minimum of 0.15 um}

test limiter-bad-tail-w {tail row narrower than the kit allows} -body {
    limiter_refused limiter-bad-tail-w {tail_w 0.3}
} -result {limiter: tail: w 0.3 um is below the nfet_01v8_lvt minimum of 0.42 um}

test limiter-bad-rows {a tail between whole rows} -body {
    limiter_refused limiter-bad-rows {tail_units 20}
} -result {limiter: a tail of 20 units is not a whole number of rows of 8 units}

test limiter-bad-rectifier {rectifier row longer than the mirror draws} -body {
    limiter_refused limiter-bad-rectifier {rectifier_nf 8}
} -result {limiter: rectifier: 4 bits with base 1 and nf 8 need 136 fingers, more than the 80 of one row}

test limiter-bad-name {capitals in the name} -body {
    limiter_refused limiter-bad-name {name cuarel_Limiter}
} -result {limiter: name must be cuarel_ and lower-case letters, digits or _ (got cuarel_Limiter)}

test limiter-rows {32 tail and 24 reference units make four and three rows} -body {
    set p [cuarel::limiter::check {}]
    list [dict get $p tail_rows] [dict get $p reference_rows]
} -result {4 3}

# NETLIST
test limiter-spice-ports {the subcircuit lists the ports in order} -body {
    lindex [split [cuarel::limiter::spice {}] \n] 0
} -result {.subckt cuarel_limiter IN VCM NB VDD VSS}

# Pair 2 x 4 + 2, seven rows of 8 x 4 + 2, output (1 + 1) x 4 + 2, source (1 + 1 + 1) x 8 + 2,
# two rectifiers of (1 + 15 + 1) x 4 + 2 fingers
test limiter-spice-sizes {devices per model and size, dummies included} -body {
    set text [cuarel::limiter::spice {}]
    list [limiter_lines $text {^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__nfet_01v8_lvt W=3.75 L=0.35$}] \
        [limiter_lines $text {^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5$}] \
        [limiter_lines $text {^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__nfet_01v8_lvt W=1 L=0.18$}] \
        [limiter_lines $text {^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8 W=4 L=0.5$}] \
        [limiter_lines $text {^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__pfet_01v8 W=0.42 L=0.18$}] \
        [limiter_lines $text {^X}]
} -result {10 238 10 26 140 424}

test limiter-spice-nets {active fingers of each part on the limiter's nets} -body {
    set text [cuarel::limiter::spice {}]
    list [limiter_lines $text {^XPAIR_A\d+ D1 IN T VSS }] \
        [limiter_lines $text {^XPAIR_B\d+ D2 VCM T VSS }] \
        [limiter_lines $text {^XTAIL\d_DBASE_\d+ T NB VSS VSS }] \
        [limiter_lines $text {^XREFERENCE\d_DBASE_\d+ PB NB VSS VSS }] \
        [limiter_lines $text {^XSOURCE_IN_\d+ PB PB VDD VDD }] \
        [limiter_lines $text {^XSOURCE_D0_\d+ D1 PB VDD VDD }] \
        [limiter_lines $text {^XSOURCE_DBASE_\d+ D2 PB VDD VDD }] \
        [limiter_lines $text {^XRECTIFIER1_IN_\d+ D1 D1 VDD VDD }] \
        [limiter_lines $text {^XRECTIFIER1_D\S+ Y D1 VDD VDD }] \
        [limiter_lines $text {^XRECTIFIER2_IN_\d+ D2 D2 VDD VDD }] \
        [limiter_lines $text {^XRECTIFIER2_D\S+ IN D2 VDD VDD }] \
        [limiter_lines $text {^XOUTPUT_IN_\d+ Y Y VSS VSS }] \
        [limiter_lines $text {^XOUTPUT_D0_\d+ IN Y VSS VSS }]
} -result {4 4 128 96 8 8 8 4 64 4 64 4 4}

test limiter-spice-dummies {dummies tied off on the source net of their row} -body {
    set text [cuarel::limiter::spice {}]
    list [limiter_lines $text {^XPAIR_D\d+ T T T VSS }] \
        [limiter_lines $text {^X(TAIL|REFERENCE)\d_DUMMY_\d+ VSS VSS VSS VSS }] \
        [limiter_lines $text {^XOUTPUT_DUMMY_\d+ VSS VSS VSS VSS }] \
        [limiter_lines $text {^X(SOURCE|RECTIFIER\d)_DUMMY_\d+ VDD VDD VDD VDD }]
} -result {2 14 2 6}

# The probe's schematic gives each device once with m=; the view gives every finger.
test limiter-spice-schematic {active fingers against the multipliers of the probe's schematic} -body {
    set file [open [file join $root analysis limiter cuarel_limiter.spice]]
    set expected [dict create]
    foreach line [split [read $file] \n] {
        if {[regexp {^X\S+ (.*) m=(\d+)$} $line -> device m]} {
            dict incr expected $device $m
        }
    }
    close $file
    set found [dict create]
    foreach line [split [cuarel::limiter::spice {}] \n] {
        if {[regexp {^X\S+ ((\S+) (\S+) (\S+) \S+ .*)$} $line -> device d g s] && !($d eq $g && $g eq $s)} {
            dict incr found $device
        }
    }
    expr {[lsort -stride 2 $found] eq [lsort -stride 2 $expected] ? "equal" : $found}
} -result equal

test limiter-spice-flat {every line a finger, without m=} -body {
    set text [cuarel::limiter::spice {}]
    list [llength [split [string trimright $text \n] \n]] [string first m= [string tolower $text]]
} -result {426 -1}

# LAYOUT
test limiter-draw-saved {a good draw saves the cell and every cell it places} -constraints magic -body {
    set path [limiter_cell]
    set missing [lmap cell [limiter_uses $path] {
        if {[file exists [file join [file dirname $path] $cell.mag]]} continue
        set cell
    }]
    list [file tail $path] [llength [limiter_uses $path]] $missing
} -result {cuarel_limiter.mag 12 {}}

test limiter-draw-ports {ports in order, each labelled on metal3} -constraints magic -body {
    lassign [limiter_read [limiter_cell]] rects labels
    lmap label $labels {lrange $label 1 2}
} -result {{IN metal3} {VCM metal3} {NB metal3} {VDD metal3} {VSS metal3}}

# The level above extends each port column straight down, past everything of the block.
test limiter-draw-columns {port columns reach the lowest metal3, and no metal4 or above} -constraints magic -body {
    lassign [limiter_read [limiter_cell]] rects labels
    set third [concat [dict get $rects metal3] [dict get $rects via2]]
    set lowest [tcl::mathfunc::min {*}[lmap rect $third {lindex $rect 1}]]
    set short {}
    foreach label $labels {
        lassign $label - name - x
        set ends [lmap rect [dict get $rects metal3] {
            lassign $rect x1 y1 x2
            if {$x1 > $x || $x2 < $x} continue
            set y1
        }]
        if {[tcl::mathfunc::min {*}$ends] != $lowest} {
            lappend short $name
        }
    }
    set upper [lsort -unique [concat {*}[lmap path [glob [file join [file dirname [limiter_cell]] *.mag]] {
        lassign [limiter_read $path] layers
        lsearch -all -inline -regexp [dict keys $layers] {^(metal[45]|via[34]|m[45]contact)$}
    }]]]
    list $short $upper
} -result {{} {}}

test limiter-draw-drc {Magic's DRC finds no error} -constraints magic -body {
    ::magic::load [file rootname [file tail [limiter_cell]]] -silent
    select top cell
    drc catchup
    set errors [drc listall count total]
    select clear
    set errors
} -result 0

file delete -force [file join $root build test limiter-draw]
cleanupTests
