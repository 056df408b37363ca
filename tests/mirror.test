package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen mirror.tcl]
source [file join $root tests cases mirrors.tcl]

testConstraint magic [llength [info commands ::magic::load]]

proc mirror_folder {label} {
    set folder [file join $::root build test $label]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Returns the error of a draw that must be refused, or what went wrong instead.
proc mirror_refused {label params} {
    set folder [mirror_folder $label]
    set code [catch {cuarel::mirror::draw $params $folder} message]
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

proc mirror_name {params} {
    dict get [cuarel::mirror::check $params] name
}

# Segment weights by net, worked out apart from the generator
proc mirror_weights {p} {
    set weights {}
    if {[dict get $p diode]} {
        lappend weights IN 1
    }
    for {set bit 0} {$bit < [dict get $p bits]} {incr bit} {
        lappend weights D$bit [expr {1 << $bit}]
    }
    if {[dict get $p base] > 0} {
        lappend weights DBASE [dict get $p base]
    }
    return $weights
}

# Faults of the element pattern of one instance; empty when the pattern is right.
proc mirror_pattern_faults {params} {
    set p [cuarel::mirror::check $params]
    set nets [cuarel::mirror::elements $p]
    set count [llength $nets]
    set faults {}
    if {$nets ne [lreverse $nets]} {
        lappend faults "not mirror-symmetric: $nets"
    }
    set total 0
    foreach {net weight} [mirror_weights $p] {
        set indices [lsearch -all -exact $nets $net]
        set found [llength $indices]
        set expected [expr {$weight * [dict get $p nf] / 2}]
        incr total $expected
        if {$found != $expected} {
            lappend faults "$net has $found elements, not $expected"
        }
        # centroid in whole numbers: mean index = (count - 1) / 2
        set sum [tcl::mathop::+ 0 {*}$indices]
        if {2 * $sum != $found * ($count - 1)} {
            lappend faults "$net centroid at $sum/$found, not [expr {$count - 1}]/2"
        }
    }
    if {$count != $total} {
        lappend faults "$count elements, not $total"
    }
    if {[llength $faults]} {
        return [list $params $faults]
    }
    return {}
}

# Faults of the device counts of one spice view; empty when the counts are right.
proc mirror_spice_faults {params} {
    set p [cuarel::mirror::check $params]
    set text [cuarel::mirror::spice $params]
    set count [llength [cuarel::mirror::elements $p]]
    set nd [dict get $p nd]
    set gate [expr {[dict get $p diode] ? "IN" : "G"}]
    set faults {}
    set devices [regexp -all -line {^X} $text]
    if {$devices != 2 * $count + 2 * $nd} {
        lappend faults "$devices devices, not [expr {2 * $count + 2 * $nd}]"
    }
    set dummies [regexp -all -line {^XDUMMY_\d+ S S S B } $text]
    if {$dummies != 2 * $nd} {
        lappend faults "$dummies dummies, not [expr {2 * $nd}]"
    }
    foreach {net weight} [mirror_weights $p] {
        set found [regexp -all -line "^X${net}_\\d+ $net $gate S B " $text]
        set expected [expr {$weight * [dict get $p nf]}]
        if {$found != $expected} {
            lappend faults "$net has $found devices, not $expected"
        }
    }
    if {$gate eq "G" && [regexp -all -line {^X\S+ \S+ IN } $text]} {
        lappend faults "gate IN in a row without a diode"
    }
    if {[string first m= [string tolower $text]] >= 0} {
        lappend faults "multiplier m= in the netlist"
    }
    if {[llength $faults]} {
        return [list $params $faults]
    }
    return {}
}

# Parameter sets beyond the sweep: bits 1 to 4, base 0 to 3, nf 4 and 8
set mirror_extras {
    {bits 1 nf 4}
    {bits 2 base 1 nf 4}
    {bits 2 base 3 nf 4 nd 4}
    {bits 3 base 3 nf 4}
    {bits 4 base 2 nf 4}
    {bits 4 base 4 nf 4}
    {bits 1 base 3 nf 8}
    {bits 2 nf 8 nd 2}
    {bits 3 base 1 nf 8}
    {bits 3 base 2 nf 8}
}

# Rows without a diode, as in an OTA tail
set mirror_nodiodes {
    {device nfet_01v8_lvt w 0.42 l 0.5 nf 4 bits 0 base 8 diode 0 nd 1}
    {device nfet_01v8_lvt w 0.42 l 0.5 nf 4 bits 0 base 1 diode 0 nd 1}
    {bits 0 base 3 nf 8 diode 0}
    {bits 1 nf 4 diode 0}
    {bits 2 nf 4 diode 0}
    {bits 3 base 2 nf 4 diode 0 nd 2}
    {device pfet_01v8 bits 2 base 1 nf 4 diode 0}
    {bits 4 base 5 nf 4 diode 0}
    {device nfet_01v8_lvt w 1.68 l 0.5 nf 1 bits 0 base 8 diode 0 nd 1}
    {device nfet_01v8_lvt w 1.68 l 0.5 nf 1 bits 0 base 2 diode 0 nd 2}
    {device nfet_01v8_lvt w 0.84 l 0.5 nf 2 bits 0 base 1 diode 0 nd 1}
    {device nfet_01v8_lvt w 0.84 l 0.5 nf 2 bits 1 diode 0 nd 1}
    {device nfet_01v8_lvt w 0.84 l 0.5 nf 2 bits 0 base 5 diode 0 nd 1}
}

# ROW LIMIT
test mirror-bad-bits-row {a word far wider than one row} -body {
    mirror_refused mirror-bad-bits-row {bits 5}
} -result {mirror: 5 bits with base 0 and nf 4 need 128 fingers, more than the 80 of one row}

test mirror-bad-bits-past {four fingers past the row} -body {
    mirror_refused mirror-bad-bits-past {bits 4 nf 4 base 5}
} -result {mirror: 4 bits with base 5 and nf 4 need 84 fingers, more than the 80 of one row}

test mirror-limit-row {exactly one full row} -body {
    mirror_name {bits 4 base 4 nf 4}
} -result mirror_nlvt_w1p00_l0p50_nf4_b4_base4_d1

# UNIT SIZE
test mirror-bad-width {w below the device minimum} -body {
    mirror_refused mirror-bad-width {w 0.41}
} -result {mirror: w 0.41 um is below the nfet_01v8_lvt minimum of 0.42 um}

test mirror-bad-length {l below the device minimum} -body {
    mirror_refused mirror-bad-length {l 0.14}
} -result {mirror: l 0.14 um is below the nfet_01v8_lvt minimum of 0.15 um}

test mirror-bad-width-pfet {pfet w below its minimum} -body {
    mirror_refused mirror-bad-width-pfet {device pfet_01v8 w 0.41}
} -result {mirror: w 0.41 um is below the pfet_01v8 minimum of 0.42 um}

test mirror-limit-size {minimum w and l} -body {
    mirror_name {w 0.42 l 0.15}
} -result mirror_nlvt_w0p42_l0p15_nf4_b4_d1

# BAD PARAMETERS
test mirror-bad-device {unknown device} -body {
    mirror_refused mirror-bad-device {device nokit}
} -result {mirror: unknown device nokit (known: nfet_01v8_lvt, nfet_01v8, pfet_01v8)}

test mirror-bad-fingers-six {six fingers cannot split evenly about the centre} -body {
    mirror_refused mirror-bad-fingers-six {nf 6}
} -result {mirror: nf per unit must be 1, 2 or a positive multiple of 4 (got 6)}

test mirror-bad-fingers-three {three fingers, between the small units and the multiples of 4} -body {
    mirror_refused mirror-bad-fingers-three {bits 0 base 4 nf 3 diode 0}
} -result {mirror: nf per unit must be 1, 2 or a positive multiple of 4 (got 3)}

test mirror-bad-fingers-two {two fingers a unit cannot split a row of several segments about the centre} -body {
    mirror_refused mirror-bad-fingers-two {nf 2}
} -result {mirror: a unit of 2 fingers needs a row of one segment, since the fingers of each segment must split evenly about the centre}

test mirror-bad-fingers-one-segments {one finger a unit, a bit beside the base} -body {
    mirror_refused mirror-bad-fingers-one-segments {bits 1 base 8 nf 1 diode 0}
} -result {mirror: a unit of 1 fingers needs a row of one segment, since the fingers of each segment must split evenly about the centre}

test mirror-bad-fingers-odd {one finger a unit, an odd count of units} -body {
    mirror_refused mirror-bad-fingers-odd {bits 0 base 7 nf 1 diode 0}
} -result {mirror: a row of one segment needs an even finger count, two fingers to each drain strip (got 7)}

test mirror-bad-fingers-lone {a single finger has no drain strip to share} -body {
    mirror_refused mirror-bad-fingers-lone {bits 1 nf 1 diode 0}
} -result {mirror: a row of one segment needs an even finger count, two fingers to each drain strip (got 1)}

test mirror-bad-fingers-zero {no fingers} -body {
    mirror_refused mirror-bad-fingers-zero {nf 0}
} -result {mirror: nf per unit must be 1, 2 or a positive multiple of 4 (got 0)}

test mirror-bad-bits-zero {no bits} -body {
    mirror_refused mirror-bad-bits-zero {bits 0}
} -result {mirror: bits must be 1 to 16 (got 0)}

test mirror-bad-bits-wide {a word count refused before its finger count is worked out} -body {
    mirror_refused mirror-bad-bits-wide {bits 17}
} -result {mirror: bits must be 1 to 16 (got 17)}

test mirror-bad-dummies-none {no dummies} -body {
    mirror_refused mirror-bad-dummies-none {nd 0}
} -result {mirror: nd, dummy fingers at each row end, must be 1 to 4 (got 0)}

test mirror-bad-dummies-five {five dummies per row end} -body {
    mirror_refused mirror-bad-dummies-five {nd 5}
} -result {mirror: nd, dummy fingers at each row end, must be 1 to 4 (got 5)}

test mirror-bad-grid {w off the 5 nm grid} -body {
    mirror_refused mirror-bad-grid {w 0.4213}
} -result {mirror: w: 0.4213 um is off the 5 nm grid}

test mirror-bad-key {misspelt parameter} -body {
    mirror_refused mirror-bad-key {width 1}
} -result {mirror: unknown parameter width}

test mirror-bad-odd-list {a parameter without a value} -body {
    mirror_refused mirror-bad-odd-list {bits 4 nf}
} -result {mirror: parameters must be a list of key value pairs (got bits 4 nf)}

test mirror-bad-name {name that does not match the parameters} -body {
    mirror_refused mirror-bad-name {bits 3 name mirror_nlvt_w1p00_l0p50_nf4_b4_d1}
} -result {mirror: name mirror_nlvt_w1p00_l0p50_nf4_b4_d1 does not match the parameters (mirror_nlvt_w1p00_l0p50_nf4_b3_d1)}

# NUMBERS TCL WOULD READ IN ANOTHER WAY
test mirror-bad-base-octal {a leading zero is refused, not read as octal} -body {
    mirror_refused mirror-bad-base-octal {base 010}
} -result {mirror: base must be a decimal integer below 1000 (got 010)}

test mirror-bad-fingers-fraction {non-integer finger count} -body {
    mirror_refused mirror-bad-fingers-fraction {nf 1.5}
} -result {mirror: nf must be a decimal integer below 1000 (got 1.5)}

test mirror-bad-base-negative {negative base} -body {
    mirror_refused mirror-bad-base-negative {base -1}
} -result {mirror: base must be a decimal integer below 1000 (got -1)}

# NAMES
test mirror-name-defaults {the default instance} -body {
    mirror_name {}
} -result mirror_nlvt_w1p00_l0p50_nf4_b4_d1

test mirror-name-standard {standard threshold, eight fingers per unit} -body {
    mirror_name {device nfet_01v8 w 0.5 l 0.5 nf 8 bits 3 nd 1}
} -result mirror_n_w0p50_l0p50_nf8_b3_d1

test mirror-name-pfet-base {a pfet array with a base segment} -body {
    mirror_name {device pfet_01v8 w 2 l 1 nf 4 bits 4 base 1 nd 2}
} -result mirror_p_w2p00_l1p00_nf4_b4_base1_d2

test mirror-name-base-zero {base 0 leaves no base in the name} -body {
    mirror_name {bits 3 base 0}
} -result mirror_nlvt_w1p00_l0p50_nf4_b3_d1

test mirror-name-given {a matching name is accepted} -body {
    mirror_name {bits 3 name mirror_nlvt_w1p00_l0p50_nf4_b3_d1}
} -result mirror_nlvt_w1p00_l0p50_nf4_b3_d1

# PORTS
test mirror-ports-one-bit {one bit, no base} -body {
    cuarel::mirror::ports [cuarel::mirror::check {bits 1}]
} -result {IN D0 S B}

test mirror-ports-four-bits {four bits, no base} -body {
    cuarel::mirror::ports [cuarel::mirror::check {bits 4}]
} -result {IN D0 D1 D2 D3 S B}

test mirror-ports-base {DBASE after the bits} -body {
    cuarel::mirror::ports [cuarel::mirror::check {bits 3 base 2}]
} -result {IN D0 D1 D2 DBASE S B}

test mirror-spice-ports {the subcircuit lists the ports in order} -body {
    lindex [split [cuarel::mirror::spice {device pfet_01v8 w 2 l 1 nf 4 bits 4 base 1 nd 2}] \n] 0
} -result {.subckt mirror_p_w2p00_l1p00_nf4_b4_base1_d2 IN D0 D1 D2 D3 DBASE S B}

# FINGER PATTERN
test mirror-pattern-sweep {counts, symmetry and centroids of every swept instance} -body {
    lmap params $mirrors {mirror_pattern_faults $params}
} -result [lrepeat [llength $mirrors] {}]

test mirror-pattern-extra {counts, symmetry and centroids beyond the sweep} -body {
    lmap params $mirror_extras {mirror_pattern_faults $params}
} -result [lrepeat [llength $mirror_extras] {}]

# Mean squared slot distance from the centre of each segment's elements in one half
proc mirror_moments {params} {
    set nets [cuarel::mirror::elements [cuarel::mirror::check $params]]
    set half [lrange $nets [expr {[llength $nets] / 2}] end]
    set moments [dict create]
    set i 0
    foreach net $half {
        dict lappend moments $net [expr {($i + 0.5) ** 2}]
        incr i
    }
    dict map {net squares} $moments {expr {[tcl::mathop::+ {*}$squares] / [llength $squares]}}
}

# One slot further out moves a lone diode element's squared distance by 2i + 2, so no
# segment can be held closer to the diode than that step at the diode's outermost slot i.
test mirror-curved-gradient {every segment of two or more elements per half sits within one slot step of the diode} -body {
    set far {}
    foreach params [concat $mirrors $mirror_extras] {
        set p [cuarel::mirror::check $params]
        set nets [cuarel::mirror::elements $p]
        set half [lrange $nets [expr {[llength $nets] / 2}] end]
        set step [expr {2 * [lindex [lsearch -all -exact $half IN] end] + 2}]
        set moments [mirror_moments $params]
        foreach {net weight} [mirror_weights $p] {
            if {$weight * [dict get $p nf] / 4 < 2} continue
            if {abs([dict get $moments $net] - [dict get $moments IN]) > $step} {
                lappend far [list $params $net [dict get $moments $net] [dict get $moments IN] $step]
            }
        }
    }
    set far
} -result {}

test mirror-curved-gradient-small {the diode of a three-bit row sits in the slot nearest the row's mean squared distance} -body {
    mirror_moments {bits 3 nf 4}
} -result {D2 23.25 D1 22.25 D0 12.25 IN 20.25}

test mirror-fingers-ends {dummies at both row ends, two active fingers per element} -body {
    set p [cuarel::mirror::check {bits 2 nd 3}]
    set expected [lrepeat 3 {dummy S S S}]
    foreach net [cuarel::mirror::elements $p] {
        lappend expected [list active $net IN S] [list active $net IN S]
    }
    lappend expected {*}[lrepeat 3 {dummy S S S}]
    expr {[cuarel::mirror::fingers $p] eq $expected}
} -result 1

# NETLIST
test mirror-spice-hand {finger order and nets against the hand netlist} -body {
    set file [open [file join $root tests cases mirror_nlvt_w1p00_l0p50_nf4_b1_d1.spice]]
    set expected [read $file]
    close $file
    expr {[cuarel::mirror::spice {device nfet_01v8_lvt w 1 l 0.5 nf 4 bits 1 nd 1}] eq $expected}
} -result 1

test mirror-spice-sweep {device counts of every swept instance, without m=} -body {
    lmap params $mirrors {mirror_spice_faults $params}
} -result [lrepeat [llength $mirrors] {}]

test mirror-spice-extra {device counts beyond the sweep, without m=} -body {
    lmap params $mirror_extras {mirror_spice_faults $params}
} -result [lrepeat [llength $mirror_extras] {}]

test mirror-spice-pfet {a pfet array uses the pfet model on every finger} -body {
    set text [cuarel::mirror::spice {device pfet_01v8 w 1 l 0.5 nf 4 bits 3 nd 1}]
    list [regexp -all -line {^X\S+ .* B sky130_fd_pr__pfet_01v8 W=1 L=0.5$} $text] \
        [regexp -all -line {nfet} $text]
} -result {34 0}

# SWEEP
test mirror-sweep-check {every instance of the sweep passes check} -body {
    lmap params $mirrors {
        if {[catch {cuarel::mirror::check $params} message]} {list $params $message} continue
    }
} -result {}

test mirror-sweep-names {sweep names are unique} -body {
    set names [lmap params $mirrors {mirror_name $params}]
    lmap name [lsort -unique $names] {
        if {[llength [lsearch -all -exact $names $name]] > 1} {set name} continue
    }
} -result {}

# LAYOUT
proc mirror_ports_of {path} {
    set file [open $path]
    set ports {}
    foreach line [split [read $file] \n] {
        switch [lindex $line 0] {
            rlabel - flabel {set label [lindex $line end]}
            port {dict set ports [lindex $line 1] $label}
        }
    }
    close $file
    lmap index [lsort -integer [dict keys $ports]] {dict get $ports $index}
}

test mirror-draw-saved {a good draw saves the cell} -constraints magic -body {
    set folder [mirror_folder mirror-draw-saved]
    set name [cuarel::mirror::draw {device nfet_01v8_lvt w 0.42 l 0.15 nf 4 bits 1 nd 1} $folder]
    list $name [file exists [file join $folder $name.mag]]
} -cleanup {
    file delete -force [file join $root build test mirror-draw-saved]
} -result {mirror_nlvt_w0p42_l0p15_nf4_b1_d1 1}

test mirror-draw-ports {the saved cell has its ports in order} -constraints magic -body {
    set folder [mirror_folder mirror-draw-ports]
    set name [cuarel::mirror::draw {device nfet_01v8_lvt w 0.42 l 0.15 nf 4 bits 2 base 1 nd 1} $folder]
    mirror_ports_of [file join $folder $name.mag]
} -cleanup {
    file delete -force [file join $root build test mirror-draw-ports]
} -result {IN D0 D1 DBASE S B}

# ROWS WITHOUT A DIODE
test mirror-nodiode-name {an OTA tail row} -body {
    mirror_name {device nfet_01v8_lvt w 0.42 l 0.5 nf 4 bits 0 base 8 diode 0 nd 1}
} -result mirror_nlvt_w0p42_l0p50_nf4_b0_base8_nodiode_d1

test mirror-nodiode-name-bits {bits without a base} -body {
    mirror_name {bits 2 diode 0}
} -result mirror_nlvt_w1p00_l0p50_nf4_b2_nodiode_d1

test mirror-nodiode-ports-base {the base segment and the gate} -body {
    cuarel::mirror::ports [cuarel::mirror::check {bits 0 base 8 diode 0}]
} -result {DBASE G S B}

test mirror-nodiode-ports-bits {two bits and the gate} -body {
    cuarel::mirror::ports [cuarel::mirror::check {bits 2 diode 0}]
} -result {D0 D1 G S B}

test mirror-nodiode-spice-ports {the subcircuit lists G after the segments} -body {
    lindex [split [cuarel::mirror::spice {bits 1 base 2 diode 0}] \n] 0
} -result {.subckt mirror_nlvt_w1p00_l0p50_nf4_b1_base2_nodiode_d1 D0 DBASE G S B}

test mirror-nodiode-bad-diode {diode 2} -body {
    mirror_refused mirror-nodiode-bad-diode {diode 2}
} -result {mirror: diode must be 0 or 1 (got 2)}

test mirror-nodiode-bad-empty {no diode, no bits and no base} -body {
    mirror_refused mirror-nodiode-bad-empty {bits 0 base 0 diode 0}
} -result {mirror: a row without a diode needs bits or a base segment}

test mirror-nodiode-bad-bits {no bits beside a diode, even with a base} -body {
    mirror_refused mirror-nodiode-bad-bits {bits 0 base 8 diode 1}
} -result {mirror: bits must be 1 to 16 (got 0)}

test mirror-nodiode-limit-row {exactly one full row} -body {
    mirror_name {bits 0 base 20 nf 4 diode 0}
} -result mirror_nlvt_w1p00_l0p50_nf4_b0_base20_nodiode_d1

test mirror-nodiode-bad-row {four fingers past the row} -body {
    mirror_refused mirror-nodiode-bad-row {bits 0 base 21 nf 4 diode 0}
} -result {mirror: 0 bits with base 21 and nf 4 need 84 fingers, more than the 80 of one row}

test mirror-nodiode-pattern {counts, symmetry and centroids without a diode} -body {
    lmap params $mirror_nodiodes {mirror_pattern_faults $params}
} -result [lrepeat [llength $mirror_nodiodes] {}]

test mirror-nodiode-spice {device counts, every active gate on G, without m=} -body {
    lmap params $mirror_nodiodes {mirror_spice_faults $params}
} -result [lrepeat [llength $mirror_nodiodes] {}]

test mirror-nodiode-fingers {dummies at both row ends, every active finger on G} -body {
    set p [cuarel::mirror::check {bits 0 base 2 diode 0 nd 2}]
    set expected [lrepeat 2 {dummy S S S}]
    lappend expected {*}[lrepeat 8 {active DBASE G S}] {*}[lrepeat 2 {dummy S S S}]
    expr {[cuarel::mirror::fingers $p] eq $expected}
} -result 1

test mirror-nodiode-name-one {a tail row of units of one finger} -body {
    mirror_name {device nfet_01v8_lvt w 1.68 l 0.5 nf 1 bits 0 base 8 diode 0 nd 1}
} -result mirror_nlvt_w1p68_l0p50_nf1_b0_base8_nodiode_d1

test mirror-nodiode-fingers-one {units of one finger: two units to each drain strip} -body {
    set p [cuarel::mirror::check {w 1.68 nf 1 bits 0 base 4 diode 0 nd 1}]
    list [cuarel::mirror::elements $p] [cuarel::mirror::fingers $p]
} -result {{DBASE DBASE} {{dummy S S S} {active DBASE G S} {active DBASE G S} {active DBASE G S} {active DBASE G S} {dummy S S S}}}

test mirror-nodiode-fingers-two {a unit of two fingers is one element} -body {
    cuarel::mirror::elements [cuarel::mirror::check {w 0.84 nf 2 bits 0 base 3 diode 0}]
} -result {DBASE DBASE DBASE}

test mirror-nodiode-draw-one {a row of units of one finger is drawn with its ports} -constraints magic -body {
    set folder [mirror_folder mirror-nodiode-draw-one]
    set name [cuarel::mirror::draw {device nfet_01v8_lvt w 1.68 l 0.5 nf 1 bits 0 base 8 diode 0 nd 1} $folder]
    list $name [mirror_ports_of [file join $folder $name.mag]]
} -cleanup {
    file delete -force [file join $root build test mirror-nodiode-draw-one]
} -result {mirror_nlvt_w1p68_l0p50_nf1_b0_base8_nodiode_d1 {DBASE G S B}}

test mirror-nodiode-draw-ports {the saved cell has its ports in order} -constraints magic -body {
    set folder [mirror_folder mirror-nodiode-draw-ports]
    set name [cuarel::mirror::draw {device nfet_01v8_lvt w 0.42 l 0.15 nf 4 bits 0 base 2 diode 0 nd 1} $folder]
    list $name [mirror_ports_of [file join $folder $name.mag]]
} -cleanup {
    file delete -force [file join $root build test mirror-nodiode-draw-ports]
} -result {mirror_nlvt_w0p42_l0p15_nf4_b0_base2_nodiode_d1 {DBASE G S B}}

cleanupTests
