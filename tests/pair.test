package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen pair.tcl]
source [file join $root tests cases pairs.tcl]

testConstraint magic [llength [info commands ::magic::load]]

proc fresh_folder {label} {
    set folder [file join $::root build test $label]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Returns the error of a draw that must be refused, or what went wrong instead.
proc refused {label params} {
    set folder [fresh_folder $label]
    set code [catch {cuarel::pair::draw $params $folder} message]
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

proc name_of {params} {
    dict get [cuarel::pair::check $params] name
}

proc spice_count {text prefix} {
    llength [regexp -all -inline -line "^$prefix\\d+ " $text]
}

# BAD PARAMETERS
test bad-width {w below the device minimum} -body {
    refused bad-width {w 0.3}
} -result {pair: w 0.3 um is below the nfet_01v8_lvt minimum of 0.42 um}

test bad-length {l below the device minimum} -body {
    refused bad-length {l 0.1}
} -result {pair: l 0.1 um is below the nfet_01v8_lvt minimum of 0.15 um}

test bad-fingers-six {six fingers cannot share drains} -body {
    refused bad-fingers-six {nf 6}
} -result {pair: nf per device must be a multiple of 4 (got 6)}

test bad-fingers-two {two fingers cannot share drains} -body {
    refused bad-fingers-two {nf 2}
} -result {pair: nf per device must be a multiple of 4 (got 2)}

test bad-grid {w off the 5 nm grid} -body {
    refused bad-grid {w 0.4213}
} -result {pair: w: 0.4213 um is off the 5 nm grid}

test bad-device {unknown device} -body {
    refused bad-device {device nokit}
} -result {pair: unknown device nokit (known: nfet_01v8_lvt, nfet_01v8, pfet_01v8)}

test bad-style {unknown style} -body {
    refused bad-style {style ring}
} -result {pair: style must be id or cc (got ring)}

test bad-dummies {no dummies} -body {
    refused bad-dummies {nd 0}
} -result {pair: nd, dummy fingers at each row end, must be 1 to 4 (got 0)}

test bad-fingers-fraction {non-integer finger count} -body {
    refused bad-fingers-fraction {nf 4.5}
} -result {pair: nf must be a decimal integer (got 4.5)}

test bad-name {name that does not match the parameters} -body {
    refused bad-name {w 0.42 nf 4 name pair_id_nlvt_w0p42_l0p15_nf8_d1}
} -result {pair: name pair_id_nlvt_w0p42_l0p15_nf8_d1 does not match the parameters (pair_id_nlvt_w0p42_l0p15_nf4_d1)}

test bad-key {misspelt parameter} -body {
    refused bad-key {width 1}
} -result {pair: unknown parameter width}

# LIMITS
test limit-width {minimum w} -body {
    name_of {w 0.42}
} -result pair_id_nlvt_w0p42_l0p15_nf4_d1

test limit-length {minimum l} -body {
    name_of {w 1 l 0.15}
} -result pair_id_nlvt_w1p00_l0p15_nf4_d1

test limit-fingers {fewest fingers} -body {
    name_of {w 1 nf 4}
} -result pair_id_nlvt_w1p00_l0p15_nf4_d1

test limit-dummies-fewest {one dummy per row end} -body {
    name_of {w 1 nd 1}
} -result pair_id_nlvt_w1p00_l0p15_nf4_d1

test limit-dummies-most {four dummies per row end} -body {
    name_of {w 1 nd 4}
} -result pair_id_nlvt_w1p00_l0p15_nf4_d4

test limit-dummies-past {five dummies per row end} -body {
    name_of {w 1 nd 5}
} -returnCodes error -result {pair: nd, dummy fingers at each row end, must be 1 to 4 (got 5)}

# NAMES
test name-interdigitated-lvt {interdigitated, low threshold} -body {
    name_of {style id device nfet_01v8_lvt w 0.42 l 0.15 nf 4 nd 1}
} -result pair_id_nlvt_w0p42_l0p15_nf4_d1

test name-interdigitated-standard {interdigitated, standard threshold} -body {
    name_of {style id device nfet_01v8 w 4 l 1 nf 12 nd 2}
} -result pair_id_n_w4p00_l1p00_nf12_d2

test name-centroid-lvt {common centroid, low threshold} -body {
    name_of {style cc device nfet_01v8_lvt w 4 l 0.5 nf 8 nd 3}
} -result pair_cc_nlvt_w4p00_l0p50_nf8_d3

test name-centroid-standard {common centroid, standard threshold} -body {
    name_of {style cc device nfet_01v8 w 0.42 l 0.3 nf 16 nd 4}
} -result pair_cc_n_w0p42_l0p30_nf16_d4

test name-fine-step {a width on the 5 nm step keeps its third decimal} -body {
    name_of {w 0.425}
} -result pair_id_nlvt_w0p425_l0p15_nf4_d1

test name-given {a matching name is accepted} -body {
    name_of {w 0.42 name pair_id_nlvt_w0p42_l0p15_nf4_d1}
} -result pair_id_nlvt_w0p42_l0p15_nf4_d1

# BODY TIES
test ring-pfet-bare {a pfet pair without its n-well ring} -body {
    refused ring-pfet-bare {device pfet_01v8}
} -result {pair: ring none is not allowed for pfet_01v8 (allowed: n)}

test ring-pfet-ptap {a pfet pair in a ptap ring} -body {
    refused ring-pfet-ptap {device pfet_01v8 ring p}
} -result {pair: ring p is not allowed for pfet_01v8 (allowed: n)}

test ring-nfet-ntap {an nfet pair in an n-well ring} -body {
    refused ring-nfet-ntap {ring n}
} -result {pair: ring n is not allowed for nfet_01v8_lvt (allowed: none, p)}

test ring-unknown {a ring kind that does not exist} -body {
    refused ring-unknown {ring x}
} -result {pair: ring x is not allowed for nfet_01v8_lvt (allowed: none, p)}

test name-ring-nfet {a ringed nfet pair carries _rp} -body {
    name_of {style cc device nfet_01v8_lvt w 2 l 0.3 nf 8 nd 1 ring p}
} -result pair_cc_nlvt_w2p00_l0p30_nf8_d1_rp

test name-ring-pfet {a pfet pair carries _rn} -body {
    name_of {style id device pfet_01v8 w 0.42 l 0.15 nf 4 nd 1 ring n}
} -result pair_id_p_w0p42_l0p15_nf4_d1_rn

# NETLIST
test spice-interdigitated {finger order and nets of one instance} -body {
    set file [open [file join $root tests cases pair_id_nlvt_w0p42_l0p15_nf4_d1.spice]]
    set expected [read $file]
    close $file
    expr {[cuarel::pair::spice {style id device nfet_01v8_lvt w 0.42 l 0.15 nf 4 nd 1}] eq $expected}
} -result 1

test spice-pfet {a pfet pair uses the pfet model on every finger} -body {
    set text [cuarel::pair::spice {style id device pfet_01v8 w 1 l 0.15 nf 4 nd 1 ring n}]
    list [regexp -all -line {^X\S+ .* B sky130_fd_pr__pfet_01v8 W=1 L=0.15$} $text] \
        [regexp -all -line {nfet} $text]
} -result {10 0}

test spice-centroid {device counts over two rows} -body {
    set text [cuarel::pair::spice {style cc device nfet_01v8 w 1 l 0.3 nf 8 nd 3}]
    list [spice_count $text XA] [spice_count $text XB] [spice_count $text XD]
} -result {8 8 12}

test spice-centroid-nets {every finger of a device on its own nets} -body {
    set text [cuarel::pair::spice {style cc device nfet_01v8 w 1 l 0.3 nf 8 nd 3}]
    list [regexp -all -line {^XA\d+ DA GA S B } $text] \
        [regexp -all -line {^XB\d+ DB GB S B } $text] \
        [regexp -all -line {^XD\d+ S S S B } $text]
} -result {8 8 12}

# LAYOUT
proc draw_good {label} {
    set folder [fresh_folder $label]
    set name [cuarel::pair::draw {style cc device nfet_01v8_lvt w 0.42 l 0.15 nf 4 nd 1} $folder]
    file join $folder $name.mag
}

proc ports_of {path} {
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

test draw-saved {a good draw saves the cell} -constraints magic -body {
    file exists [draw_good draw-saved]
} -cleanup {
    file delete -force [file join $root build test draw-saved]
} -result 1

test draw-ports {the saved cell has the six ports in order} -constraints magic -body {
    ports_of [draw_good draw-ports]
} -cleanup {
    file delete -force [file join $root build test draw-ports]
} -result {DA DB GA GB S B}

test draw-ports-ring {a ringed pfet pair keeps the six ports in order} -constraints magic -body {
    set folder [fresh_folder draw-ports-ring]
    set name [cuarel::pair::draw {style id device pfet_01v8 w 0.42 l 0.15 nf 4 nd 1 ring n} $folder]
    ports_of [file join $folder $name.mag]
} -cleanup {
    file delete -force [file join $root build test draw-ports-ring]
} -result {DA DB GA GB S B}

# SWEEP
test sweep-check {every instance of the sweep passes check} -body {
    lmap params $pairs {
        if {[catch {cuarel::pair::check $params} message]} {list $params $message} continue
    }
} -result {}

test sweep-names {sweep names are unique} -body {
    set names [lmap params $pairs {name_of $params}]
    lmap name [lsort -unique $names] {
        if {[llength [lsearch -all -exact $names $name]] > 1} {set name} continue
    }
} -result {}

# NUMBERS TCL WOULD READ IN ANOTHER WAY
test bad-fingers-octal {a leading zero is refused, not read as octal} -body {
    refused bad-fingers-octal {nf 010}
} -result {pair: nf must be a decimal integer (got 010)}

test bad-fingers-hex {a hexadecimal count is refused} -body {
    refused bad-fingers-hex {nf 0x8}
} -result {pair: nf must be a decimal integer (got 0x8)}

test bad-odd-list {a parameter without a value} -body {
    refused bad-odd-list {nd 1 nf 4 w 1 l 0.15 extra}
} -result {pair: parameters must be a list of key value pairs (got nd 1 nf 4 w 1 l 0.15 extra)}

cleanupTests
