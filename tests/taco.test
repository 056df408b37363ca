package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root blocks taco.tcl]
source [file join $root blocks otas.tcl]

testConstraint magic [llength [info commands ::magic::load]]

proc taco_lines {text pattern} {
    regexp -all -line $pattern $text
}

proc taco_ports_of {path} {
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

# PARAMETERS
test taco-bad-name {the oscillator keeps its name} -body {
    catch {cuarel::taco::check {name cuarel_osc}} message
    set message
} -result {taco: the oscillator is cuarel_taco (got cuarel_osc)}

test taco-bad-key {misspelt parameter} -body {
    catch {cuarel::taco::check {parks {}}} message
    set message
} -result {taco: unknown parameter parks}

test taco-bad-park {a park switch below the kit's width} -body {
    catch {cuarel::taco::check {park {device pfet_01v8 w 0.3 l 0.15 nf 4 bits 0 base 1 diode 0 nd 1}}} message
    set message
} -result {taco: mirror: w 0.3 um is below the pfet_01v8 minimum of 0.42 um}

# NETLIST: the blocks as written out by hand from the circuit of cuarel: architecture 4.1
test taco-spice-blocks {block instances against the hand netlist} -body {
    set text [cuarel::taco::spice {}]
    set blocks [lmap line [split $text \n] {
        if {![regexp {^X[A-Z0-9]+ } $line]} continue
        set line
    }]
    join $blocks \n
} -result [join {
    {XOTA1 VCM OUTQ OUTI NB VDD VSS cuarel_ota1}
    {XOTA2 OUTI VCM OUTQ NB VDD VSS cuarel_ota2}
    {XOTA4 VCM OUTI OUTI NB VDD VSS cuarel_ota4}
    {XLIMITER OUTI VCM NB VDD VSS cuarel_limiter}
    {XBIAS ICTRL EN NB VCM VDD VSS cuarel_bias}
    {XC OUTI OUTQ VSS mim_m3_w7p60_l7p60_2x8_d1}
} \n]

test taco-spice-ports {the subcircuit lists the ports in order} -body {
    lindex [split [cuarel::taco::spice {}] \n] 0
} -result {.subckt cuarel_taco VDD VSS ICTRL EN OUTI OUTQ}

test taco-spice-park {park rows: four fingers each from VDD to OUTI and from VCM to OUTQ, gated by EN} -body {
    set text [cuarel::taco::spice {}]
    list [taco_lines $text {^XPARK1_DBASE_\d+ OUTI EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15$}] \
        [taco_lines $text {^XPARK2_DBASE_\d+ OUTQ EN VCM VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15$}] \
        [taco_lines $text {^XPARK1_DUMMY_\d+ VDD VDD VDD VDD }] \
        [taco_lines $text {^XPARK2_DUMMY_\d+ VCM VCM VCM VDD }] \
        [string first m= [string tolower $text]]
} -result {4 4 2 2 -1}

# LAYOUT: every block drawn into one folder, then the top
proc taco_folder {label} {
    set folder [file join $::root build test $label]
    file delete -force $folder
    file mkdir $folder
    foreach params $::otas {
        cuarel::ota::draw $params $folder
    }
    cuarel::limiter::draw {} $folder
    cuarel::bias::draw {} $folder
    return $folder
}

# COLUMNS THROUGH CHANNEL 2: clear_of moves a support block right of the OTAs' rising VDD
# columns; space 60, the metal3 spacing
test taco-column-chunk {a column as wide as its port's chunk} -body {
    cuarel::taco::column 100 180
} -result {140 40}

test taco-column-narrow {a narrow chunk gets a column of the metal3 width and 10 more a side} -body {
    cuarel::taco::column 100 120
} -result {110 40}

test taco-clear-apart {columns already clear stay where they are} -body {
    cuarel::taco::clear_of {100 180} {0 80 300 380} 240 60
} -result 240

test taco-clear-touching {a column abutting a rising one moves by the spacing past it} -body {
    cuarel::taco::clear_of {1000 1080} {0 80} 920 60
} -result 1140

test taco-clear-just-inside {a column one unit inside the spacing moves} -body {
    cuarel::taco::clear_of {1000 1080} {0 80} 861 60
} -result 1140

test taco-clear-at-spacing {a column exactly at the spacing stays} -body {
    cuarel::taco::clear_of {1000 1080} {0 80} 860 60
} -result 860

test taco-clear-chain {a move onto a second rising column moves past it too, in either order} -body {
    list [cuarel::taco::clear_of {1000 1080 1200 1280} {0 80} 1000 60] \
        [cuarel::taco::clear_of {1200 1280 1000 1080} {0 80} 1000 60]
} -result {1340 1340}

test taco-clear-second-column {the block's second column decides} -body {
    cuarel::taco::clear_of {1000 1080} {0 80 500 580} 500 60
} -result 640

test taco-draw-ports {the saved top has its ports in order} -constraints magic -body {
    set folder [taco_folder taco-draw-ports]
    set name [cuarel::taco::draw {} $folder]
    list $name [taco_ports_of [file join $folder $name.mag]]
} -cleanup {
    file delete -force [file join $root build test taco-draw-ports]
} -result {cuarel_taco {VDD VSS ICTRL EN OUTI OUTQ}}

test taco-draw-drc {Magic's DRC finds no error in the top} -constraints magic -body {
    set folder [taco_folder taco-draw-drc]
    set name [cuarel::taco::draw {} $folder]
    ::magic::load $name -silent
    select top cell
    drc catchup
    set errors [drc listall count total]
    select clear
    set errors
} -cleanup {
    file delete -force [file join $root build test taco-draw-drc]
} -result 0

cleanupTests
