package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root blocks ota.tcl]
source [file join $root blocks otas.tcl]

testConstraint magic [llength [info commands ::magic::load]]

set ota1 [lindex $otas 0]
set ota4 [lindex $otas 2]

proc ota_folder {label} {
    set folder [file join $::root build test $label]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Returns the error of a draw that must be refused, or what went wrong instead.
proc ota_refused {label params} {
    set folder [ota_folder $label]
    set code [catch {cuarel::ota::draw $params $folder} message]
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

# Tail units, rows and units per row of a checked OTA
proc ota_tail {params} {
    set p [cuarel::ota::check $params]
    list [dict get $p units] [dict get $p rows] [dict get $p row]
}

proc ota_lines {text pattern} {
    regexp -all -line $pattern $text
}

proc ota_ports_of {path} {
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

proc ota_uses_of {path} {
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

# TAIL SIZE
test ota-bad-k-zero {no tail} -body {
    ota_refused ota-bad-k-zero {name cuarel_ota9 k 0}
} -result {ota: k, the tail against OTA1's, must be positive (got 0)}

test ota-bad-k-negative {negative tail} -body {
    ota_refused ota-bad-k-negative {name cuarel_ota9 k -1}
} -result {ota: k, the tail against OTA1's, must be positive (got -1)}

test ota-bad-k-text {k that is not a number} -body {
    ota_refused ota-bad-k-text {name cuarel_ota9 k half}
} -result {ota: k must be a number (got half)}

test ota-bad-k-infinite {infinity is no tail} -body {
    ota_refused ota-bad-k-infinite {name cuarel_ota9 k Inf}
} -result {ota: k must be a number (got Inf)}

test ota-bad-k-fraction {a tail between whole segments} -body {
    ota_refused ota-bad-k-fraction {name cuarel_ota9 k 0.01 tail_units 64}
} -result {ota: a tail of k x tail_units = 0.01 x 64 = 0.64 units is not a whole number of segments}

test ota-bad-rows {more units than one row, not a whole number of rows} -body {
    ota_refused ota-bad-rows {name cuarel_ota9 tail_units 12 row_units 8}
} -result {ota: a tail of 12 units is not a whole number of rows of 8 units}

test ota-bad-rows-past {one unit past a full row} -body {
    ota_refused ota-bad-rows-past {name cuarel_ota9 k 0.140625}
} -result {ota: a tail of 9 units is not a whole number of rows of 8 units}

test ota-bad-tail-units {no tail units} -body {
    ota_refused ota-bad-tail-units {name cuarel_ota9 tail_units 0}
} -result {ota: tail_units must be a positive integer (got 0)}

test ota-limit-one-unit {k making exactly one unit} -body {
    ota_tail {name cuarel_ota9 k 0.015625 tail_units 64}
} -result {1 1 1}

test ota-limit-one-row {as many units as one row} -body {
    ota_tail {name cuarel_ota9 k 0.125 tail_units 64 row_units 8}
} -result {8 1 8}

test ota-limit-two-rows {two full rows} -body {
    ota_tail {name cuarel_ota9 k 0.25 tail_units 64 row_units 8}
} -result {16 2 8}

test ota-tail-ota1 {OTA1's tail is eight rows of eight units} -body {
    ota_tail $ota1
} -result {64 8 8}

# DEVICES
test ota-bad-device {unknown device for the pair} -body {
    ota_refused ota-bad-device {name cuarel_ota9 pair_device nokit}
} -result {ota: unknown device nokit for the pair (known: nfet_01v8_lvt, nfet_01v8, pfet_01v8)}

test ota-bad-pair-pfet {a pfet pair} -body {
    ota_refused ota-bad-pair-pfet {name cuarel_ota9 pair_device pfet_01v8}
} -result {ota: the pair must be nfet_01v8_lvt or nfet_01v8 (got pfet_01v8)}

test ota-bad-load-nfet {an nfet load} -body {
    ota_refused ota-bad-load-nfet {name cuarel_ota9 load_device nfet_01v8}
} -result {ota: the load must be pfet_01v8 (got nfet_01v8)}

test ota-bad-tail-pfet {a pfet tail} -body {
    ota_refused ota-bad-tail-pfet {name cuarel_ota9 tail_device pfet_01v8}
} -result {ota: the tail must be nfet_01v8_lvt or nfet_01v8 (got pfet_01v8)}

# PRIMITIVES
test ota-bad-pair {the pair fails its own check} -body {
    ota_refused ota-bad-pair {name cuarel_ota9 pair_nf 6}
} -match glob -result {ota: pair: *nf per device must be a multiple of 4 (got 6)}

test ota-bad-load {the load fails its own check} -body {
    ota_refused ota-bad-load {name cuarel_ota9 load_w 0.41}
} -match glob -result {ota: load: *w 0.41 um is below the pfet_01v8 minimum of 0.42 um}

test ota-bad-tail-row {a tail row longer than the mirror draws} -body {
    ota_refused ota-bad-tail-row {name cuarel_ota9 tail_units 96 row_units 24}
} -match glob -result {ota: tail: *need 96 fingers, more than the 80 of one row}

# NAMES AND KEYS
test ota-bad-name-missing {no name} -body {
    ota_refused ota-bad-name-missing {k 1}
} -result {ota: a name is needed (cuarel_ota1, ...)}

test ota-bad-name-case {capitals in the name} -body {
    ota_refused ota-bad-name-case {name cuarel_OTA9}
} -result {ota: name must be cuarel_ and lower-case letters, digits or _ (got cuarel_OTA9)}

test ota-bad-name-path {a name that is a path} -body {
    ota_refused ota-bad-name-path {name ../cuarel_ota9}
} -result {ota: name must be cuarel_ and lower-case letters, digits or _ (got ../cuarel_ota9)}

test ota-bad-key {misspelt parameter} -body {
    ota_refused ota-bad-key {name cuarel_ota9 pair_width 1}
} -result {ota: unknown parameter pair_width}

test ota-bad-odd-list {a parameter without a value} -body {
    ota_refused ota-bad-odd-list {name cuarel_ota9 k}
} -result {ota: parameters must be a list of key value pairs (got name cuarel_ota9 k)}

# OTA LIST
test ota-list-check {every OTA of the list passes check, with unique names} -body {
    set names [lmap params $otas {dict get [cuarel::ota::check $params] name}]
    list [llength $names] [llength [lsort -unique $names]]
} -result {3 3}

# NETLIST
test ota-spice-hand {OTA4 finger by finger against the hand netlist} -body {
    set file [open [file join $root tests cases cuarel_ota4.spice]]
    set expected [read $file]
    close $file
    expr {[cuarel::ota::spice $ota4] eq $expected}
} -result 1

test ota-spice-ports {OTA1's subcircuit lists the ports in order} -body {
    lindex [split [cuarel::ota::spice $ota1] \n] 0
} -result {.subckt cuarel_ota1 INP INN OUT NB VDD VSS}

test ota-spice-tail {OTA1's tail: eight rows of 32 active fingers and two dummies} -body {
    set text [cuarel::ota::spice $ota1]
    set rows {}
    for {set r 1} {$r <= 8} {incr r} {
        lappend rows [list [ota_lines $text "^XTAIL${r}_DBASE_\\d+ TAIL NB VSS VSS "] \
            [ota_lines $text "^XTAIL${r}_DUMMY_\\d+ VSS VSS VSS VSS "]]
    }
    list $rows [ota_lines $text {^XTAIL9_}]
} -result [list [lrepeat 8 {32 2}] 0]

# The study sizes OTA1's pair as 8 fingers of 3.75 um per side (doc/sizing.md).
test ota-spice-pair {OTA1's pair: 8 fingers per side and two dummies on the tail} -body {
    set text [cuarel::ota::spice $ota1]
    list [ota_lines $text {^XPAIR_A\d+ D INP TAIL VSS }] \
        [ota_lines $text {^XPAIR_B\d+ OUT INN TAIL VSS }] \
        [ota_lines $text {^XPAIR_D\d+ TAIL TAIL TAIL VSS }]
} -result {8 8 2}

test ota-spice-load {OTA1's load: 16 fingers per side and two dummies on VDD} -body {
    set text [cuarel::ota::spice $ota1]
    list [ota_lines $text {^XLOAD_IN_\d+ D D VDD VDD }] \
        [ota_lines $text {^XLOAD_D0_\d+ OUT D VDD VDD }] \
        [ota_lines $text {^XLOAD_DUMMY_\d+ VDD VDD VDD VDD }]
} -result {16 16 2}

test ota-spice-total {OTA1: every line a finger, without m=} -body {
    set text [cuarel::ota::spice $ota1]
    list [ota_lines $text {^X}] [llength [split [string trimright $text \n] \n]] \
        [string first m= [string tolower $text]]
} -result {324 326 -1}

# LAYOUT
test ota-draw-saved {a good draw saves the cell} -constraints magic -body {
    set folder [ota_folder ota-draw-saved]
    set name [cuarel::ota::draw $ota4 $folder]
    list $name [file exists [file join $folder $name.mag]]
} -cleanup {
    file delete -force [file join $root build test ota-draw-saved]
} -result {cuarel_ota4 1}

test ota-draw-ports {the saved cell has its ports in order} -constraints magic -body {
    set folder [ota_folder ota-draw-ports]
    set name [cuarel::ota::draw $ota4 $folder]
    ota_ports_of [file join $folder $name.mag]
} -cleanup {
    file delete -force [file join $root build test ota-draw-ports]
} -result {INP INN OUT NB VDD VSS}

test ota-draw-drc {Magic's DRC finds no error in OTA4} -constraints magic -body {
    set folder [ota_folder ota-draw-drc]
    set name [cuarel::ota::draw $ota4 $folder]
    ::magic::load $name -silent
    select top cell
    drc catchup
    set errors [drc listall count total]
    select clear
    set errors
} -cleanup {
    file delete -force [file join $root build test ota-draw-drc]
} -result 0

# A folder of the layout must hold every cell that the OTA places, whatever was drawn
# before in the same session.
test ota-draw-folder-complete {a second draw into another folder saves the primitives there too} -constraints magic -body {
    cuarel::ota::draw $ota4 [ota_folder ota-draw-folder-first]
    set folder [ota_folder ota-draw-folder-complete]
    set name [cuarel::ota::draw $ota4 $folder]
    lmap cell [ota_uses_of [file join $folder $name.mag]] {
        if {[file exists [file join $folder $cell.mag]]} continue
        set cell
    }
} -cleanup {
    file delete -force [file join $root build test ota-draw-folder-first]
    file delete -force [file join $root build test ota-draw-folder-complete]
} -result {}

# The ring list beside the layout names each ring of the stack, bottom first, with the one
# diffusion row that each primitive's ring holds.
test ota-draw-rings {the saved cell's ring list} -constraints magic -body {
    set folder [ota_folder ota-draw-rings]
    set name [cuarel::ota::draw $ota4 $folder]
    lmap ring [cuarel::geom::read_rings $name $folder] {
        lassign $ring ring kind devices
        list $ring $kind [lmap device $devices {lindex $device 0}]
    }
} -cleanup {
    file delete -force [file join $root build test ota-draw-rings]
} -result {{TAIL1 p TAIL1/d1} {PAIR p PAIR/d1} {LOAD n LOAD/d1}}

test ota-draw-redraw {a cell drawn again with other parameters keeps only its new instances} -constraints magic -body {
    set params {name cuarel_ota_redraw pair_w 0.42 pair_nf 4 load_w 0.5 load_nf 4 k 0.015625}
    cuarel::ota::draw $params [ota_folder ota-draw-redraw-first]
    set folder [ota_folder ota-draw-redraw]
    set name [cuarel::ota::draw [dict replace $params k 0.03125] $folder]
    lsort [ota_uses_of [file join $folder $name.mag]]
} -cleanup {
    file delete -force [file join $root build test ota-draw-redraw-first]
    file delete -force [file join $root build test ota-draw-redraw]
} -result {mirror_nlvt_w0p42_l0p50_nf4_b0_base2_nodiode_d1 mirror_p_w0p50_l0p18_nf4_b1_d1 pair_id_nlvt_w0p42_l0p35_nf4_d1_rp}

cleanupTests
