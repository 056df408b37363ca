# Geometry on the 5 nm grid. Every coordinate is an integer number of Magic internal
# units; micrometre values from parameters pass through cuarel::geom::units first.

namespace eval cuarel::geom {
    namespace export rect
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
}

# Loads or creates cell name as the edit cell, empty, on the internal grid.
proc cuarel::geom::open_cell {name} {
    ::magic::load $name -silent
    ::magic::units internal
    ::magic::snap internal
    ::magic::box values -1000000 -1000000 1000000 1000000
    ::magic::erase *
    ::magic::erase labels
}
