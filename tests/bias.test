package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root blocks bias.tcl]

testConstraint magic [llength [info commands ::magic::load]]

proc bias_folder {label} {
    set folder [file join $::root build test $label]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Returns the error of a draw that must be refused, or what went wrong instead.
proc bias_refused {label params} {
    set folder [bias_folder $label]
    set code [catch {cuarel::bias::draw $params $folder} message]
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

proc bias_lines {text pattern} {
    regexp -all -line $pattern $text
}

# Devices of a SPICE view counted by model, W and L: a sorted list of {model W L count}
proc bias_sizes {text} {
    set count [dict create]
    foreach {- model w l} [regexp -all -inline -line {^X\S+ \S+ \S+ \S+ \S+ (\S+) (W=\S+) (L=\S+)$} $text] {
        dict incr count [list $model $w $l]
    }
    lsort [lmap {key value} $count {list {*}$key $value}]
}

# Port labels of a saved cell in port order, as {name layer}
proc bias_ports_of {path} {
    set file [open $path]
    set ports {}
    foreach line [split [read $file] \n] {
        switch [lindex $line 0] {
            rlabel - flabel {set label [list [lindex $line end] [lindex $line 1]]}
            port {dict set ports [lindex $line 1] $label}
        }
    }
    close $file
    lmap index [lsort -integer [dict keys $ports]] {dict get $ports $index}
}

# Rectangles of one layer in a saved cell
proc bias_rects {path layer} {
    set file [open $path]
    set section {}
    set rects {}
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} continue
        if {$section eq $layer && [lindex $line 0] eq "rect"} {
            lappend rects [lrange $line 1 4]
        }
    }
    close $file
    return $rects
}

# Labels of a saved cell as {name layer x y}, centred
proc bias_labels_of {path} {
    set file [open $path]
    set labels {}
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "rlabel"} {
            lassign [lrange $line 2 5] x1 y1 x2 y2
            lappend labels [list [lindex $line end] [lindex $line 1] [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        }
    }
    close $file
    return $labels
}

# PARAMETERS
test bias-bad-key {misspelt parameter} -body {
    bias_refused bias-bad-key {diode_width 0.42}
} -result {bias: unknown parameter diode_width}

test bias-bad-odd-list {a parameter without a value} -body {
    bias_refused bias-bad-odd-list {decap_w}
} -result {bias: parameters must be a list of key value pairs (got decap_w)}

test bias-bad-rows {a diode that is not a whole number of rows} -body {
    bias_refused bias-bad-rows {diode_units 12}
} -result {bias: a diode of 12 units is not a whole number of rows of 8 units}

test bias-bad-units {no decoupling units} -body {
    bias_refused bias-bad-units {decap_units 0}
} -result {bias: decap_units must be a positive integer (got 0)}

test bias-bad-decap-rows {a capacitor that is not a whole number of rows} -body {
    bias_refused bias-bad-decap-rows {decap_units 10}
} -result {bias: a capacitor of 10 units is not a whole number of rows of 3 units}

# PRIMITIVES
test bias-bad-switch-nf {the switches fail the mirror's own check} -body {
    bias_refused bias-bad-switch-nf {switch_nf 6}
} -result {bias: series: nf per unit must be 1, 2 or a positive multiple of 4 (got 6)}

test bias-bad-lower-w {the divider's lower diode below the kit minimum} -body {
    bias_refused bias-bad-lower-w {lower_w 0.41}
} -result {bias: lower: w 0.41 um is below the nfet_01v8_lvt minimum of 0.42 um}

test bias-bad-decap-row {a capacitor row longer than one mirror row} -body {
    bias_refused bias-bad-decap-row {decap_units 21 decap_row_units 21}
} -result {bias: decap: 0 bits with base 21 and nf 4 need 84 fingers, more than the 80 of one row}

test bias-bad-off-grid {a length off the 5 nm grid} -body {
    bias_refused bias-bad-off-grid {upper_l 0.502}
} -result {bias: upper: l: 0.502 um is off the 5 nm grid}

# The diode must be the OTA tail's unit, so that NB sets every tail by the unit ratio.
test bias-diode-tail-cell {the diode rows are OTA1's tail rows} -body {
    set diode [dict get [cuarel::bias::parts [cuarel::bias::check {}]] diode]
    set tail [dict get [cuarel::ota::parts [cuarel::ota::check {name cuarel_ota1}]] tail]
    list [dict get [cuarel::bias::check {}] rows] \
        [expr {[dict get [cuarel::mirror::check $diode] name] eq [dict get [cuarel::mirror::check $tail] name]}]
} -result {2 1}

# NETLIST
# Fingers from the block's table, plus one dummy at each row end: diode 2 x (32 + 2),
# series 4 + 2, off switches 8 + 2, inverter 4 + 2 a side, divider 4 + 2 a diode,
# decoupling 3 x (12 + 2).
test bias-spice-sizes {devices by model, W and L} -body {
    bias_sizes [cuarel::bias::spice {}]
} -result [lsort {
    {sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 68}
    {sky130_fd_pr__nfet_01v8 W=2 L=0.15 16}
    {sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 6}
    {sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 6}
    {sky130_fd_pr__nfet_01v8_lvt W=5.5 L=0.5 6}
    {sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 6}
    {sky130_fd_pr__nfet_01v8_lvt W=5 L=4 42}
}]

test bias-spice-nets {active fingers on the block's nets} -body {
    set text [cuarel::bias::spice {}]
    list [bias_lines $text {^XDIODE[12]_DBASE_\d+ ICTRL ICTRL VSS VSS }] \
        [bias_lines $text {^XSERIES_DBASE_\d+ ICTRL EN NB VSS }] \
        [bias_lines $text {^XOFF_D0_\d+ ICTRL ENB VSS VSS }] \
        [bias_lines $text {^XOFF_DBASE_\d+ NB ENB VSS VSS }] \
        [bias_lines $text {^XINVN_DBASE_\d+ ENB EN VSS VSS }] \
        [bias_lines $text {^XINVP_DBASE_\d+ ENB EN VDD VDD }] \
        [bias_lines $text {^XUPPER_DBASE_\d+ VDD VDD VCM VSS }] \
        [bias_lines $text {^XLOWER_DBASE_\d+ VCM VCM VSS VSS }] \
        [bias_lines $text {^XDECAP[1-3]_DBASE_\d+ VSS VCM VSS VSS }]
} -result {64 4 4 4 4 4 4 4 36}

test bias-spice-ports {the subcircuit lists the ports in order} -body {
    lindex [split [cuarel::bias::spice {}] \n] 0
} -result {.subckt cuarel_bias ICTRL EN NB VCM VDD VSS}

test bias-spice-total {every line a finger, without m=} -body {
    set text [cuarel::bias::spice {}]
    list [bias_lines $text {^X}] [llength [split [string trimright $text \n] \n]] \
        [string first m= [string tolower $text]]
} -result {150 152 -1}

# LAYOUT
test bias-draw-ports {port labels on metal3 in port order} -constraints magic -body {
    set folder [bias_folder bias-draw-ports]
    set name [cuarel::bias::draw {} $folder]
    list $name [bias_ports_of [file join $folder $name.mag]]
} -cleanup {
    file delete -force [file join $root build test bias-draw-ports]
} -result {cuarel_bias {{ICTRL metal3} {EN metal3} {NB metal3} {VCM metal3} {VDD metal3} {VSS metal3}}}

# The level above extends every port column straight down, so each must reach the block's
# lowest metal3, and only the block itself may hold metal3.
test bias-draw-columns {every port column ends at the lowest metal3, none in the primitives, no metal4} -constraints magic -body {
    set folder [bias_folder bias-draw-columns]
    set name [cuarel::bias::draw {} $folder]
    set path [file join $folder $name.mag]
    set rects [bias_rects $path metal3]
    set lowest [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
    set ends {}
    foreach label [bias_labels_of $path] {
        lassign $label net layer x y
        if {$net ni $cuarel::bias::ports} continue
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2} {
                lappend ends $net [expr {$y1 == $lowest}] [expr {$x2 - $x1}]
            }
        }
    }
    set upper {}
    foreach cell [glob -directory $folder *.mag] {
        foreach layer {metal4 via3 metal5 via4} {
            if {[llength [bias_rects $cell $layer]]} {
                lappend upper [file tail $cell] $layer
            }
        }
        if {$cell ne $path && [llength [bias_rects $cell metal3]]} {
            lappend upper [file tail $cell] metal3
        }
    }
    list [lsort -stride 3 $ends] $upper
} -cleanup {
    file delete -force [file join $root build test bias-draw-columns]
} -result {{EN 1 80 ICTRL 1 80 NB 1 80 VCM 1 80 VDD 1 80 VSS 1 80} {}}

# The oscillator's floorplan leaves the block 65 um across and 45 um high.
test bias-draw-size {the block fits its place in the floorplan} -constraints magic -body {
    set folder [bias_folder bias-draw-size]
    set name [cuarel::bias::draw {} $folder]
    ::magic::load $name -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    list [expr {$x2 - $x1 <= [cuarel::geom::units 65]}] \
        [expr {$y2 - $y1 <= [cuarel::geom::units 45]}]
} -cleanup {
    file delete -force [file join $root build test bias-draw-size]
} -result {1 1}

test bias-draw-shared-row {a tail row that an OTA placed in the folder is not drawn again} -constraints magic -body {
    set folder [bias_folder bias-draw-shared-row]
    cuarel::ota::draw {name cuarel_ota_shared pair_w 0.42 pair_nf 4 load_w 0.5 load_nf 4 k 0.125} $folder
    set row [file join $folder mirror_nlvt_w0p42_l0p50_nf4_b0_base8_nodiode_d1.mag]
    set file [open $row]
    set before [read $file]
    close $file
    # Magic stamps a saved cell in seconds, so a second save would show.
    after 1100
    set name [cuarel::bias::draw {} $folder]
    set file [open $row]
    set after [read $file]
    close $file
    list [file exists [file join $folder $name.mag]] [expr {$before eq $after}]
} -cleanup {
    file delete -force [file join $root build test bias-draw-shared-row]
} -result {1 1}

test bias-draw-drc {Magic's DRC finds no error in the block} -constraints magic -body {
    set folder [bias_folder bias-draw-drc]
    set name [cuarel::bias::draw {} $folder]
    ::magic::load $name -silent
    select top cell
    drc catchup
    set errors [drc listall count total]
    select clear
    set errors
} -cleanup {
    file delete -force [file join $root build test bias-draw-drc]
} -result 0

cleanupTests
