# Geometry on the 5 nm grid. Every coordinate is an integer number of Magic internal
# units; micrometre values from parameters pass through cuarel::geom::units first.

namespace eval cuarel::geom {
    namespace export rect

    # The edit cell's ring list, kept while it is drawn (see RING LIST below)
    variable diffs {}               ;# diffusion rectangles painted so far
    variable rings {}               ;# {name kind {device x y ...}} of each ring painted
    variable placed {}              ;# {cell label dx dy} of each instance placed
    variable diff_types {ndiff pdiff mvndiff mvpdiff}
}

# Parameters merged over a generator's defaults; refuses a list that is not key value pairs
# and any key outside keys.
proc cuarel::geom::params {generator defaults params keys} {
    if {[catch {dict size $params}]} {
        error "$generator: parameters must be a list of key value pairs (got $params)"
    }
    set p [dict merge $defaults $params]
    foreach key [dict keys $p] {
        if {$key ni $keys} {
            error "$generator: unknown parameter $key"
        }
    }
    return $p
}

# Micrometres to internal units; refuses values off the 5 nm grid.
proc cuarel::geom::units {um {what value}} {
    if {![regexp {^[0-9]*\.?[0-9]+$|^[0-9]+\.$} $um] || $um > 10000} {
        error "$what: not a plain number of micrometres ($um)"
    }
    set scaled [expr {$um * 200.0}]
    set rounded [expr {round($scaled)}]
    if {abs($scaled - $rounded) > 1e-6} {
        error "$what: $um um is off the 5 nm grid"
    }
    return $rounded
}

# Internal units to a micrometre string for names and netlists (0.42, 1, 0.15).
proc cuarel::geom::um {units} {
    set text [format %.3f [expr {$units / 200.0}]]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# Internal units to a name tag with at least two decimals: 0.42 -> 0p42, 4 -> 4p00,
# 0.425 -> 0p425
proc cuarel::geom::tag {units} {
    set text [format %.3f [expr {$units / 200.0}]]
    if {[string index $text end] eq "0"} {
        set text [string range $text 0 end-1]
    }
    return [string map {. p} $text]
}

# Paint one rectangle (internal units) with a Magic type.
proc cuarel::geom::rect {type x1 y1 x2 y2} {
    foreach v [list $x1 $y1 $x2 $y2] {
        if {![string is integer -strict $v]} {
            error "geom: coordinate $v is not an integer number of internal units"
        }
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "geom: empty rectangle $type $x1 $y1 $x2 $y2"
    }
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $type
    if {$type in $cuarel::geom::diff_types} {
        lappend cuarel::geom::diffs [list $x1 $y1 $x2 $y2]
    }
}

# Port label on a painted rectangle; the label is stuck to the given layer.
proc cuarel::geom::pin {name type x1 y1 x2 y2 index} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    label $name c $type
    port make $index
    port class inout
    port use signal
}

# Saves the edit cell into folder under its own name. `save folder/name` would rename the
# cell to the path, which then reaches the GDS as its top cell name.
proc cuarel::geom::save {name folder} {
    ::magic::cellname filepath $name $folder
    ::magic::save
    write_rings $name $folder
}

# Loads or creates cell name as the edit cell, empty, on the internal grid.
proc cuarel::geom::open_cell {name} {
    ::magic::load $name -silent
    ::magic::units internal
    ::magic::snap internal
    ::magic::box values -1000000 -1000000 1000000 1000000
    ::magic::erase *
    ::magic::erase labels
    ::magic::select area
    ::magic::delete
    ::magic::select clear
    variable diffs {}
    variable rings {}
    variable placed {}
}

# VIAS
# Magic's via1 and via2 types are drawn at the cut plus the smaller enclosure on every side;
# the one-direction enclosures (via.5a, via2.4a) are painted along the given axis.

# Via1 centred on (x, y) with its metal1 stretched along axis x or y, and its metal2 along
# axis upper where no strap covers it.
proc cuarel::geom::via1 {x y {along y} {upper ""}} {
    set h [expr {[cuarel::rules::get via1_area] / 2}]
    set d [expr {[cuarel::rules::get via.5a] - [cuarel::rules::get via.4a]}]
    lassign [expr {$along eq "y" ? [list 0 $d] : [list $d 0]}] dx dy
    rect m1 [expr {$x - $h - $dx}] [expr {$y - $h - $dy}] [expr {$x + $h + $dx}] [expr {$y + $h + $dy}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$upper ne ""} {
        set d [expr {[cuarel::rules::get met2.5] - [cuarel::rules::get met2.4]}]
        lassign [expr {$upper eq "y" ? [list 0 $d] : [list $d 0]}] dx dy
        rect m2 [expr {$x - $h - $dx}] [expr {$y - $h - $dy}] [expr {$x + $h + $dx}] [expr {$y + $h + $dy}]
    }
}

# Via2 centred on (x, y) with its metal2 stretched along axis x or y.
proc cuarel::geom::via2 {x y {along x}} {
    set h [expr {[cuarel::rules::get via2_area] / 2}]
    set d [expr {[cuarel::rules::get via2.4a] - [cuarel::rules::get via2.4]}]
    lassign [expr {$along eq "x" ? [list $d 0] : [list 0 $d]}] dx dy
    rect m2 [expr {$x - $h - $dx}] [expr {$y - $h - $dy}] [expr {$x + $h + $dx}] [expr {$y + $h + $dy}]
    rect via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Metal3 landing of a via2 centred on (x, y), met3.4 on every side.
proc cuarel::geom::land3 {x y} {
    set h [expr {[cuarel::rules::get via2_area] / 2 + [cuarel::rules::get met3.4] - [cuarel::rules::get via2.4]}]
    rect m3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Stack from metal1 or metal2 up to metal3 at (x, y); the lower enclosures lie along x.
proc cuarel::geom::stack {from x y} {
    if {$from ni {m1 m2}} {
        error "geom: a stack starts on m1 or m2 (got $from)"
    }
    if {$from eq "m1"} {
        via1 $x $y x
    }
    via2 $x $y x
    land3 $x $y
}

# Straight wire of the given width along x or y, centred on the line from (x1, y1) to
# (x2, y2); its ends stop at the points.
proc cuarel::geom::wire {type width x1 y1 x2 y2} {
    set h [expr {$width / 2}]
    if {$width % 2} {
        error "geom: wire width $width is odd, so its edges would fall off the grid"
    }
    if {$y1 == $y2} {
        rect $type [expr {min($x1, $x2)}] [expr {$y1 - $h}] [expr {max($x1, $x2)}] [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        rect $type [expr {$x1 - $h}] [expr {min($y1, $y2)}] [expr {$x1 + $h}] [expr {max($y1, $y2)}]
    } else {
        error "geom: wire from ($x1, $y1) to ($x2, $y2) is neither along x nor along y"
    }
}

# BLOCK WIRING
# Metal2 stub at height y from x to a column at cx, with a via2 and its metal3 landing there,
# moved by shift along y
proc cuarel::geom::stub {cx x y {shift 0}} {
    wire m2 [cuarel::rules::get via1_area] $x $y $cx $y
    set y [expr {$y + $shift}]
    via2 $cx $y x
    land3 $cx $y
}

# Metal1 from a ring side at height y to a column at cx, with a stack up to metal3 there
proc cuarel::geom::tie {cx x y} {
    wire m1 [cuarel::rules::get via1_area] $x $y $cx $y
    stack m1 $cx $y
}

# Finger lines of a primitive's SPICE view, each renamed LABEL_FINGER and with its nets
# mapped onto the block's by map
proc cuarel::geom::fingers {text label map} {
    set lines {}
    foreach line [split $text \n] {
        if {![regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) (.*)$} $line -> finger d g s b rest]} {
            continue
        }
        set mapped [lmap net [list $d $g $s $b] {dict get $map $net}]
        lappend lines "X${label}_$finger [join $mapped] $rest"
    }
    return $lines
}

# RING LIST
# Every saved cell gets NAME.rings beside its .mag: each ring drawn in it or in the instances
# it places, and the diffusions that ring holds, each by a point inside it in um. The layout
# rule script (rules/check.py) requires every ring of the list to be one hole of the merged
# tap holding exactly those diffusions. A primitive's ring is named "ring" and its diffusions
# d1, d2, ... in the order painted; a placed instance's rings and devices carry its label:
# TAIL3, TAIL3/d1, OTA1/TAIL3/d1.

# Records a ring of the given kind around every diffusion painted so far in the edit cell.
proc cuarel::geom::ring {kind} {
    variable diffs
    variable rings
    set devices {}
    set index 0
    foreach box $diffs {
        lassign $box x1 y1 x2 y2
        lappend devices [list d[incr index] [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    lappend rings [list ring $kind $devices]
}

# Places cell as an instance labelled label at (dx, dy), unrotated, and records it for the
# ring list.
proc cuarel::geom::place {cell label dx dy} {
    variable placed
    getcell $cell child 0 0 parent $dx $dy
    lappend placed [list $cell $label $dx $dy]
}

# Reads folder/NAME.rings back as a list of {name kind {device x y ...}} in internal units.
proc cuarel::geom::read_rings {name folder} {
    set path [file join $folder $name.rings]
    if {![file exists $path]} {
        error "geom: no ring list $path for the placed cell $name"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set rings {}
    foreach line [split $text \n] {
        if {[regexp {^ring (\S+) ([pn])$} $line -> ring kind]} {
            lappend rings [list $ring $kind {}]
        } elseif {[regexp {^device (\S+) (-?[0-9.]+) (-?[0-9.]+)$} $line -> device x y]} {
            set last [lindex $rings end]
            lset rings end 2 [concat [lindex $last 2] [list [list $device \
                [expr {round($x * 200)}] [expr {round($y * 200)}]]]]
        } elseif {$line ne "" && ![string match "#*" $line]} {
            error "geom: unreadable line in $path: $line"
        }
    }
    return $rings
}

# Writes folder/NAME.rings for the edit cell: its own rings, then each placed instance's.
proc cuarel::geom::write_rings {name folder} {
    variable rings
    variable placed
    set all $rings
    foreach instance $placed {
        lassign $instance cell label dx dy
        foreach child [read_rings $cell $folder] {
            lassign $child ring kind devices
            set ring [expr {$ring eq "ring" ? $label : "$label/$ring"}]
            set moved [lmap device $devices {
                lassign $device device x y
                list $label/$device [expr {$x + $dx}] [expr {$y + $dy}]
            }]
            lappend all [list $ring $kind $moved]
        }
    }
    set out [open [file join $folder $name.rings] w]
    puts $out "# ring list of $name, written by gen/geom.tcl (cuarel::geom::write_rings):"
    puts $out "# each ring, then the diffusions it holds by a point inside each, in um"
    foreach entry $all {
        lassign $entry ring kind devices
        puts $out "ring $ring $kind"
        foreach device $devices {
            lassign $device device x y
            puts $out "device $device [um_signed $x] [um_signed $y]"
        }
    }
    close $out
}

# Internal units to um, signed, with three decimals.
proc cuarel::geom::um_signed {units} {
    format %.3f [expr {$units / 200.0}]
}
