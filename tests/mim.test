package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen mim.tcl]
source [file join $root tests cases mims.tcl]

testConstraint magic [llength [info commands ::magic::load]]

proc mim_folder {label} {
    set folder [file join $::root build test $label]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Returns the error of a draw that must be refused, or what went wrong instead.
proc mim_refused {label params} {
    set folder [mim_folder $label]
    set code [catch {cuarel::mim::draw $params $folder} message]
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

proc mim_name {params} {
    dict get [cuarel::mim::check $params] name
}

# PATTERN HELPERS

# Every array shape with ny 8 and 16, nx 1 to 3, with and without the dummy ring
set mim_shapes {}
foreach ny {8 16} {
    foreach nx {1 2 3} {
        foreach nd {0 1} {
            lappend mim_shapes [list nx $nx ny $ny nd $nd]
        }
    }
}

# Roles of the drawn grid keyed by column,row
proc mim_drawn {p} {
    set drawn [dict create]
    foreach unit [cuarel::mim::units $p] {
        lassign $unit column row role
        dict lappend drawn $column,$row $role
    }
    return $drawn
}

# Roles of the active array as rows, bottom to top, each row a list by column
proc mim_active {p} {
    set nd [dict get $p nd]
    set drawn [mim_drawn $p]
    set rows {}
    for {set j 0} {$j < [dict get $p ny]} {incr j} {
        set row {}
        for {set i 0} {$i < [dict get $p nx]} {incr i} {
            set key [expr {$i + $nd}],[expr {$j + $nd}]
            lappend row [expr {[dict exists $drawn $key] ? [dict get $drawn $key] : "none"}]
        }
        lappend rows $row
    }
    return $rows
}

# Group of each active row, bottom to top; a row that mixes groups reads as mixed.
proc mim_rows {p} {
    lmap row [mim_active $p] {
        expr {[llength [lsort -unique $row]] == 1 ? [lindex $row 0] : "mixed"}
    }
}

proc mim_other {group} {
    string map {A B B A} $group
}

# A rows beside a B row, B rows beside an A row, A rows at an edge, B rows at an edge
proc mim_neighbours {p} {
    set rows [mim_rows $p]
    set last [expr {[llength $rows] - 1}]
    set counts {A,other 0 B,other 0 A,edge 0 B,edge 0}
    for {set j 0} {$j <= $last} {incr j} {
        set group [lindex $rows $j]
        if {$group ni {A B}} continue
        set beside [list [lindex $rows [expr {$j - 1}]] [lindex $rows [expr {$j + 1}]]]
        if {[mim_other $group] in $beside} {
            dict incr counts $group,other
        }
        if {$j == 0 || $j == $last} {
            dict incr counts $group,edge
        }
    }
    dict values $counts
}

# Sorted kinds (own, other, edge) below and above every row of one group
proc mim_profile {p group} {
    set rows [mim_rows $p]
    set profile {}
    for {set j 0} {$j < [llength $rows]} {incr j} {
        if {[lindex $rows $j] ne $group} continue
        set kinds {}
        foreach k [list [expr {$j - 1}] [expr {$j + 1}]] {
            set near [lindex $rows $k]
            if {$near eq ""} {
                lappend kinds edge
            } elseif {$near eq $group} {
                lappend kinds own
            } else {
                lappend kinds other
            }
        }
        lappend profile [lsort $kinds]
    }
    lsort $profile
}

# PATTERN PROPERTIES

proc mim_placement_fault {p} {
    set columns [expr {[dict get $p nx] + 2 * [dict get $p nd]}]
    set height [expr {[dict get $p ny] + 2 * [dict get $p nd]}]
    set units [cuarel::mim::units $p]
    if {[llength $units] != $columns * $height} {
        return "[llength $units] units, not [expr {$columns * $height}]"
    }
    dict for {key roles} [mim_drawn $p] {
        lassign [split $key ,] column row
        if {[llength $roles] != 1} {
            return "unit $key listed [llength $roles] times"
        }
        if {$column < 0 || $column >= $columns || $row < 0 || $row >= $height} {
            return "unit $key outside the $columns x $height grid"
        }
        if {$roles ni {A B D}} {
            return "unit $key has role $roles"
        }
    }
    return
}

proc mim_count_fault {p} {
    set roles [concat {*}[mim_active $p]]
    set half [expr {[dict get $p nx] * [dict get $p ny] / 2}]
    set a [llength [lsearch -all -exact $roles A]]
    set b [llength [lsearch -all -exact $roles B]]
    if {$a != $half || $b != $half} {
        return "$a A and $b B units, not $half each"
    }
    return
}

# Sums of the row and column indices stand for the means, as both groups have one count.
proc mim_centroid_fault {p} {
    set sums {A,row 0 A,column 0 B,row 0 B,column 0}
    set j 0
    foreach row [mim_active $p] {
        set i 0
        foreach role $row {
            if {$role in {A B}} {
                dict incr sums $role,row $j
                dict incr sums $role,column $i
            }
            incr i
        }
        incr j
    }
    foreach axis {row column} {
        if {[dict get $sums A,$axis] != [dict get $sums B,$axis]} {
            return "$axis sums A [dict get $sums A,$axis] and B [dict get $sums B,$axis]"
        }
    }
    return
}

proc mim_turn_fault {p} {
    set nx [dict get $p nx]
    set ny [dict get $p ny]
    set rows [mim_active $p]
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set role [lindex $rows $j $i]
            set turned [lindex $rows [expr {$ny - 1 - $j}] [expr {$nx - 1 - $i}]]
            if {$role ni {A B} || $turned ne [mim_other $role]} {
                return "unit $i,$j is $role, turned onto $turned"
            }
        }
    }
    return
}

proc mim_neighbour_fault {p} {
    set rows [mim_rows $p]
    if {"mixed" in $rows} {
        return "a row mixes groups: $rows"
    }
    lassign [mim_neighbours $p] a_other b_other a_edge b_edge
    if {$a_other != $b_other} {
        return "$a_other A rows beside B, $b_other B rows beside A"
    }
    if {$a_edge != $b_edge} {
        return "$a_edge A rows and $b_edge B rows at an edge"
    }
    if {[mim_profile $p A] ne [mim_profile $p B]} {
        return "neighbours of A [mim_profile $p A], of B [mim_profile $p B]"
    }
    return
}

proc mim_ring_fault {p} {
    set nd [dict get $p nd]
    set columns [expr {[dict get $p nx] + 2 * $nd}]
    set height [expr {[dict get $p ny] + 2 * $nd}]
    foreach unit [cuarel::mim::units $p] {
        lassign $unit column row role
        set outer [expr {$column < $nd || $column >= $columns - $nd
            || $row < $nd || $row >= $height - $nd}]
        if {$outer && $role ne "D"} {
            return "ring unit $column,$row is $role"
        }
        if {!$outer && $role eq "D"} {
            return "inner unit $column,$row is a dummy"
        }
    }
    return
}

# Instances at fault for one property, each with its fault. A property returns an empty
# string when it holds.
proc mim_faults {property instances} {
    set faults {}
    foreach params $instances {
        set fault [$property [cuarel::mim::check $params]]
        if {$fault ne ""} {
            lappend faults [list $params $fault]
        }
    }
    return $faults
}

# Faults of the device lines of one spice view; empty when the lines are right.
proc mim_spice_faults {params} {
    set p [cuarel::mim::check $params]
    set text [cuarel::mim::spice $params]
    set nx [dict get $p nx]
    set ny [dict get $p ny]
    set nd [dict get $p nd]
    set tail "sky130_fd_pr__cap_mim_m3_1 W=[format %g [dict get $p w]] L=[format %g [dict get $p l]]"
    set half [expr {$nx * $ny / 2}]
    set dummies [expr {($nx + 2 * $nd) * ($ny + 2 * $nd) - $nx * $ny}]
    set faults {}
    foreach {pattern expected} [list \
        "^XA_\\d+ TA BOT $tail\$" $half \
        "^XB_\\d+ TB BOT $tail\$" $half \
        "^XDUMMY_\\d+ BOT BOT $tail\$" $dummies \
        {^X} [expr {2 * $half + $dummies}]] {
        set found [regexp -all -line $pattern $text]
        if {$found != $expected} {
            lappend faults "$found lines match $pattern, not $expected"
        }
    }
    if {[string first m= [string tolower $text]] >= 0} {
        lappend faults "multiplier m= in the netlist"
    }
    if {[llength $faults]} {
        return [list $params $faults]
    }
    return {}
}

# UNIT SIZE
test mim-1.1 {w below the device minimum} -body {
    mim_refused mim-1.1 {w 1.95}
} -result {mim: w 1.95 um is below the cap_mim_m3_1 minimum of 2 um}

test mim-1.2 {l below the device minimum} -body {
    mim_refused mim-1.2 {l 1.5}
} -result {mim: l 1.5 um is below the cap_mim_m3_1 minimum of 2 um}

test mim-1.3 {w above the device maximum} -body {
    mim_refused mim-1.3 {w 30.5}
} -result {mim: w 30.5 um is above the cap_mim_m3_1 maximum of 30 um}

test mim-1.4 {l one grid step above the device maximum} -body {
    mim_refused mim-1.4 {l 30.005}
} -result {mim: l 30.005 um is above the cap_mim_m3_1 maximum of 30 um}

test mim-1.5 {smallest unit} -body {
    mim_name {w 2 l 2}
} -result mim_m3_w2p00_l2p00_2x8_d1

test mim-1.6 {largest unit} -body {
    mim_name {w 30 l 30}
} -result mim_m3_w30p00_l30p00_2x8_d1

# ARRAY SIZE
test mim-1.7 {odd count of units} -body {
    mim_refused mim-1.7 {nx 3 ny 3}
} -result {mim: 3 x 3 is an odd count of 9 units, which two equal groups cannot share}

test mim-1.8 {odd count in a single column} -body {
    mim_refused mim-1.8 {nx 1 ny 9}
} -result {mim: 1 x 9 is an odd count of 9 units, which two equal groups cannot share}

test mim-1.9 {rows not a multiple of 8} -body {
    mim_refused mim-1.9 {nx 2 ny 4}
} -result {mim: rows run B A A B A B B A, so ny must be a multiple of 8 (got 4)}

test mim-1.10 {no rows} -body {
    mim_refused mim-1.10 {ny 0}
} -result {mim: ny must be 1 to 16 (got 0)}

test mim-1.11 {no columns} -body {
    mim_refused mim-1.11 {nx 0}
} -result {mim: nx must be 1 to 16 (got 0)}

test mim-1.12 {one column past the limit} -body {
    mim_refused mim-1.12 {nx 17}
} -result {mim: nx must be 1 to 16 (got 17)}

test mim-1.13 {one row band past the limit} -body {
    mim_refused mim-1.13 {ny 24}
} -result {mim: ny must be 1 to 16 (got 24)}

test mim-1.14 {largest array} -body {
    mim_name {nx 16 ny 16 nd 0}
} -result mim_m3_w8p00_l8p00_16x16_d0

test mim-1.15 {two dummy rings} -body {
    mim_refused mim-1.15 {nd 2}
} -result {mim: nd, rings of dummy units, must be 0 or 1 (got 2)}

# BAD PARAMETERS
test mim-1.16 {unknown device} -body {
    mim_refused mim-1.16 {device nokit}
} -result {mim: unknown device nokit (known: cap_mim_m3_1)}

test mim-1.17 {w off the 5 nm grid} -body {
    mim_refused mim-1.17 {w 2.003}
} -result {mim: w: 2.003 um is off the 5 nm grid}

test mim-1.18 {misspelt parameter} -body {
    mim_refused mim-1.18 {width 8}
} -result {mim: unknown parameter width}

test mim-1.19 {a parameter without a value} -body {
    mim_refused mim-1.19 {nx 2 ny}
} -result {mim: parameters must be a list of key value pairs (got nx 2 ny)}

test mim-1.20 {name that does not match the parameters} -body {
    mim_refused mim-1.20 {nx 4 name mim_m3_w8p00_l8p00_2x8_d1}
} -result {mim: name mim_m3_w8p00_l8p00_2x8_d1 does not match the parameters (mim_m3_w8p00_l8p00_4x8_d1)}

# NUMBERS TCL WOULD READ IN ANOTHER WAY
test mim-1.21 {negative ring count} -body {
    mim_refused mim-1.21 {nd -1}
} -result {mim: nd must be a decimal integer below 1000 (got -1)}

test mim-1.22 {a leading zero is refused, not read as octal} -body {
    mim_refused mim-1.22 {ny 08}
} -result {mim: ny must be a decimal integer below 1000 (got 08)}

test mim-1.23 {non-integer ring count} -body {
    mim_refused mim-1.23 {nd 1.0}
} -result {mim: nd must be a decimal integer below 1000 (got 1.0)}

# NAMES
test mim-1.24 {the default instance} -body {
    mim_name {}
} -result mim_m3_w8p00_l8p00_2x8_d1

test mim-1.25 {unequal sides without a ring} -body {
    mim_name {device cap_mim_m3_1 w 3 l 6.5 nx 3 ny 16 nd 0}
} -result mim_m3_w3p00_l6p50_3x16_d0

test mim-1.26 {a matching name is accepted} -body {
    mim_name {w 5 l 5 name mim_m3_w5p00_l5p00_2x8_d1}
} -result mim_m3_w5p00_l5p00_2x8_d1

# SWEEP
test mim-1.27 {every instance of the sweep passes check, with unique names} -body {
    set names [lmap params $mims {mim_name $params}]
    expr {[llength [lsort -unique $names]] == [llength $mims]}
} -result 1

# UNIT PATTERN
test mim-2.1 {rows of a tall array run B A A B A B B A twice} -body {
    mim_rows [cuarel::mim::check {nx 3 ny 16 nd 1}]
} -result {B A A B A B B A B A A B A B B A}

test mim-2.2 {neighbour counts of one row band} -body {
    mim_neighbours [cuarel::mim::check {nx 2 ny 8 nd 0}]
} -result {4 4 1 1}

test mim-2.3 {every unit once on the drawn grid} -body {
    mim_faults mim_placement_fault [concat $mim_shapes $mims]
} -result {}

test mim-2.4 {equal unit counts} -body {
    mim_faults mim_count_fault [concat $mim_shapes $mims]
} -result {}

test mim-2.5 {common centroid by row and by column} -body {
    mim_faults mim_centroid_fault [concat $mim_shapes $mims]
} -result {}

test mim-2.6 {a half turn of the active array swaps A and B} -body {
    mim_faults mim_turn_fault [concat $mim_shapes $mims]
} -result {}

test mim-2.7 {both groups have as many rows beside the other group and at an edge} -body {
    mim_faults mim_neighbour_fault [concat $mim_shapes $mims]
} -result {}

test mim-2.8 {dummies fill the outer ring and nothing else} -body {
    mim_faults mim_ring_fault [concat $mim_shapes $mims]
} -result {}

test mim-2.9 {unit count of a ringed array} -body {
    llength [cuarel::mim::units [cuarel::mim::check {nx 3 ny 16 nd 1}]]
} -result 90

# NETLIST
test mim-3.1 {unit order and nets against the hand netlist} -body {
    set file [open [file join $root tests cases mim_m3_w2p00_l2p00_1x8_d0.spice]]
    set expected [read $file]
    close $file
    expr {[cuarel::mim::spice {w 2 l 2 nx 1 ny 8 nd 0}] eq $expected}
} -result 1

test mim-3.2 {a ringed array: subcircuit line and device lines} -body {
    set text [cuarel::mim::spice {w 8 l 8 nx 2 ny 8 nd 1}]
    list [lindex [split $text \n] 0] \
        [regexp -all -line {^XDUMMY_\d+ BOT BOT sky130_fd_pr__cap_mim_m3_1 W=8 L=8$} $text] \
        [regexp -all -line {^XA_\d+ TA BOT sky130_fd_pr__cap_mim_m3_1 W=8 L=8$} $text] \
        [regexp -all -line {^XB_\d+ TB BOT sky130_fd_pr__cap_mim_m3_1 W=8 L=8$} $text] \
        [regexp -all {m=} $text]
} -result {{.subckt mim_m3_w8p00_l8p00_2x8_d1 TA TB BOT} 24 8 8 0}

test mim-3.3 {device lines of the pattern shapes, without m=} -body {
    lmap params $mim_shapes {mim_spice_faults $params}
} -result [lrepeat [llength $mim_shapes] {}]

test mim-3.4 {device lines of every swept instance, without m=} -body {
    lmap params $mims {mim_spice_faults $params}
} -result [lrepeat [llength $mims] {}]

# LAYOUT
proc mim_ports_of {path} {
    set file [open $path]
    set ports {}
    foreach line [split [read $file] \n] {
        switch [lindex $line 0] {
            rlabel - flabel {set label [list [lindex $line end] [lindex $line 1]]}
            port {dict set ports [lindex $line 1] $label}
        }
    }
    close $file
    concat {*}[lmap index [lsort -integer [dict keys $ports]] {dict get $ports $index}]
}

# Rectangle count and total area of each layer of a saved cell
proc mim_layers_of {path} {
    set file [open $path]
    set layers [dict create]
    set layer ""
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[lindex $line 0] eq "rect" && $layer ne ""} {
            lassign [lrange $line 1 4] x1 y1 x2 y2
            lassign {0 0} count area
            if {[dict exists $layers $layer]} {
                lassign [dict get $layers $layer] count area
            }
            dict set layers $layer [list [incr count] [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]]
        }
    }
    close $file
    return $layers
}

test mim-4.1 {a ringed array draws and saves its cell} -constraints magic -body {
    set folder [mim_folder mim-4.1]
    set name [cuarel::mim::draw {w 2 l 2 nx 2 ny 8 nd 1} $folder]
    list $name [file exists [file join $folder $name.mag]]
} -cleanup {
    file delete -force [file join $root build test mim-4.1]
} -result {mim_m3_w2p00_l2p00_2x8_d1 1}

test mim-4.2 {ports in order on their layers} -constraints magic -body {
    set folder [mim_folder mim-4.2]
    set name [cuarel::mim::draw {w 2 l 2 nx 1 ny 8 nd 1} $folder]
    mim_ports_of [file join $folder $name.mag]
} -cleanup {
    file delete -force [file join $root build test mim-4.2]
} -result {TA metal4 TB metal4 BOT metal3}

# Each plate is a mimcap sheet around one mimcc cut, so the cuts count the plates and
# both layers together make up the plate area.
test mim-4.3 {one capm plate of w by l for every unit} -constraints magic -body {
    set folder [mim_folder mim-4.3]
    set name [cuarel::mim::draw {w 2 l 3 nx 2 ny 8 nd 1} $folder]
    set layers [mim_layers_of [file join $folder $name.mag]]
    set cuts [dict get $layers mimcapcontact]
    list [lindex $cuts 0] [expr {[lindex $cuts 1] + [lindex [dict get $layers mimcap] 1]}]
} -cleanup {
    file delete -force [file join $root build test mim-4.3]
} -result [list 40 [expr {40 * 400 * 600}]]

test mim-4.4 {the cell spans at least its grid of plates} -constraints magic -body {
    set folder [mim_folder mim-4.4]
    set name [cuarel::mim::draw {w 3 l 2 nx 2 ny 8 nd 1} $folder]
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    list [expr {$x2 - $x1 >= 4 * 600}] [expr {$y2 - $y1 >= 10 * 400}]
} -cleanup {
    file delete -force [file join $root build test mim-4.4]
} -result {1 1}

# Rectangles of one layer of a saved cell that overlap the box, edges not counted
proc mim_rects_in {path layer x1 y1 x2 y2} {
    set file [open $path]
    set found {}
    set current ""
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> current]} continue
        if {[lindex $line 0] ne "rect" || $current ne $layer} continue
        lassign [lrange $line 1 4] left bottom right top
        if {$left < $x2 && $right > $x1 && $bottom < $y2 && $top > $y1} {
            lappend found [lrange $line 1 4]
        }
    }
    close $file
    return $found
}

# BUSES AND LINKS

# A single column of 4 um units without a ring. The A bus runs from x 0 to 0.4 um, the plates
# from 2 to 6 um and the B bus from 7.6 um. Rows stand 5.48 um apart, with A in rows 1, 2, 4
# and 7 and a bridge 0.5 um high at mid-row.
test mim-5.1 {each bus ends at the bridges of its own outer rows} -constraints magic -body {
    set folder [mim_folder mim-5.1]
    set name [cuarel::mim::draw {w 4 l 4 nx 1 ny 8 nd 0} $folder]
    set path [file join $folder $name.mag]
    set a_from [expr {1096 + 350}]
    set a_to [expr {7 * 1096 + 450}]
    set b_from 350
    set b_to [expr {6 * 1096 + 450}]
    list [llength [mim_rects_in $path metal4 0 -1000 80 $a_from]] \
        [llength [mim_rects_in $path metal4 0 $a_to 80 10000]] \
        [expr {[llength [mim_rects_in $path metal4 0 $a_from 80 $a_to]] > 0}] \
        [llength [mim_rects_in $path metal4 1200 -1000 1600 $b_from]] \
        [llength [mim_rects_in $path metal4 1200 $b_to 1600 10000]] \
        [expr {[llength [mim_rects_in $path metal4 1520 $b_from 1600 $b_to]] > 0}]
} -cleanup {
    file delete -force [file join $root build test mim-5.1]
} -result {0 0 1 0 0 1}

# With the ring, the dummy column ends at 4 um and the active column starts at 8.4 um. Active
# row 3, a B row, spans 21.92 to 25.92 um.
test mim-5.2 {the A bus stands 1.6 um from the plates and 2.4 um from the dummies} -constraints magic -body {
    set folder [mim_folder mim-5.2]
    set name [cuarel::mim::draw {w 4 l 4 nx 1 ny 8 nd 1} $folder]
    set path [file join $folder $name.mag]
    set rects [mim_rects_in $path metal4 800 4384 1680 5184]
    lsort -unique [lmap rect $rects {list [lindex $rect 0] [lindex $rect 2]}]
} -cleanup {
    file delete -force [file join $root build test mim-5.2]
} -result {{1280 1360}}

# Two columns of 2 um units. The gap between the bottom plates of a row runs from 4.14 to
# 5.34 um, and rows stand 3.48 um apart.
test mim-5.3 {bottom plates are linked in the outer rows, never under a bridge} -constraints magic -body {
    set folder [mim_folder mim-5.3]
    set name [cuarel::mim::draw {w 2 l 2 nx 2 ny 8 nd 0} $folder]
    set path [file join $folder $name.mag]
    set links {}
    for {set r 0} {$r < 8} {incr r} {
        set y [expr {$r * 696}]
        lappend links [llength [mim_rects_in $path metal3 828 [expr {$y - 28}] 1068 [expr {$y + 428}]]]
    }
    set bridges [mim_rects_in $path metal4 828 [expr {3 * 696 + 150}] 1068 [expr {3 * 696 + 250}]]
    list [lmap count $links {expr {$count > 0}}] [llength $bridges]
} -cleanup {
    file delete -force [file join $root build test mim-5.3]
} -result {{1 0 0 0 0 0 0 1} 1}

cleanupTests
