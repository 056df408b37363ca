# Guard ring around an opening: a ptap ring on the substrate (kind p) or an ntap ring in
# an n-well (kind n). The tap is closed all round and contacted along every side, with local
# interconnect and a metal1 strap over its whole footprint.

source [file join [file dirname [info script]] rules.tcl]
source [file join [file dirname [info script]] geom.tcl]

namespace eval cuarel::ring {
    namespace import ::cuarel::geom::rect

    variable kinds {
        p {tap psd contact psc well {}}
        n {tap nsd contact nsc well nwell}
    }
    variable ports {B}

    # Smallest opening: two contact spacings and a contact on the short sides.
    variable opening_min 0.5
}

proc cuarel::ring::defaults {} {
    return {kind p w 2.0 h 2.0}
}

# Parameter check; returns the completed dict with the cell name, or raises an error.
proc cuarel::ring::check {params} {
    variable kinds
    variable opening_min
    set p [cuarel::geom::params ring [defaults] $params {kind w h name}]

    set kind [dict get $p kind]
    if {![dict exists $kinds $kind]} {
        error "ring: kind must be p or n (got $kind)"
    }
    foreach key {w h} {
        set value [cuarel::geom::units [dict get $p $key] "ring: $key"]
        if {$value < [cuarel::geom::units $opening_min]} {
            error "ring: $key [dict get $p $key] um is below the smallest opening of $opening_min um"
        }
    }

    set name [format "ring_%s_w%s_h%s" $kind [cuarel::geom::tag [cuarel::geom::units [dict get $p w]]] \
        [cuarel::geom::tag [cuarel::geom::units [dict get $p h]]]]
    if {[dict exists $params name] && [dict get $params name] ne $name} {
        error "ring: name [dict get $params name] does not match the parameters ($name)"
    }
    dict set p name $name
    return $p
}

# SPICE VIEW

# A ring holds no device; its one port is the body net it ties down.
proc cuarel::ring::spice {params} {
    variable ports
    set p [check $params]
    return ".subckt [dict get $p name] $ports\n.ends\n"
}

# LAYOUT VIEW

# Width of the tap: one contact with its enclosure on both sides.
proc cuarel::ring::width {} {
    expr {[cuarel::rules::get licon.1] + 2 * [cuarel::rules::get licon.5c]}
}

# Clearance from the ring's inner tap edge to anything drawn inside it.
proc cuarel::ring::clearance {} {
    cuarel::rules::get difftap.3
}

# Paints a ring whose opening is x1 y1 x2 y2 (internal units) into the edit cell; returns
# the outer box of the well (kind n) or of the tap (kind p).
proc cuarel::ring::paint {kind x1 y1 x2 y2} {
    variable kinds
    set types [dict get $kinds $kind]
    set tap [dict get $types tap]
    set contact [dict get $types contact]
    set t [width]
    set side [cuarel::rules::get licon.5c]
    set end [cuarel::rules::get licon.7]
    set ox1 [expr {$x1 - $t}]
    set oy1 [expr {$y1 - $t}]
    set ox2 [expr {$x2 + $t}]
    set oy2 [expr {$y2 + $t}]

    # TAP, LOCAL INTERCONNECT AND STRAP over the whole footprint
    set sides [list \
        [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2] \
        [list $ox1 $y1 $x1 $y2] [list $x2 $y1 $ox2 $y2]]
    foreach type [list $tap li m1] {
        foreach box $sides {
            rect $type {*}$box
        }
    }

    # CONTACTS along every side
    # The short sides' contacts stop an mcon spacing short of the long sides' contacts.
    set gap [expr {[cuarel::rules::get mcon.2] - $side}]
    set strips [list \
        [list [expr {$ox1 + $end}] [expr {$oy1 + $side}] [expr {$ox2 - $end}] [expr {$y1 - $side}]] \
        [list [expr {$ox1 + $end}] [expr {$y2 + $side}] [expr {$ox2 - $end}] [expr {$oy2 - $side}]] \
        [list [expr {$ox1 + $side}] [expr {$y1 + $gap}] [expr {$x1 - $side}] [expr {$y2 - $gap}]] \
        [list [expr {$x2 + $side}] [expr {$y1 + $gap}] [expr {$ox2 - $side}] [expr {$y2 - $gap}]]]
    foreach box $strips {
        rect $contact {*}$box
        rect mcon {*}$box
    }

    # WELL
    if {[dict get $types well] ne ""} {
        set margin [cuarel::rules::get difftap.10]
        set box [list [expr {$ox1 - $margin}] [expr {$oy1 - $margin}] \
            [expr {$ox2 + $margin}] [expr {$oy2 + $margin}]]
        rect nwell {*}$box
        return $box
    }
    return [list $ox1 $oy1 $ox2 $oy2]
}

# Paints a ring around everything drawn so far in the edit cell, a clearance away; labels
# port B on its strap with the given index and returns the ring's outer box.
proc cuarel::ring::around {kind index} {
    cuarel::geom::ring $kind
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    set c [clearance]
    set outer [paint $kind [expr {$x1 - $c}] [expr {$y1 - $c}] [expr {$x2 + $c}] [expr {$y2 + $c}]]
    label_port [expr {$x1 - $c}] [expr {$y1 - $c}] $index
    return $outer
}

# Port B on a small spot of the strap's lower left corner.
proc cuarel::ring::label_port {x1 y1 index} {
    set t [width]
    set spot 10
    set x [expr {$x1 - $t + 2}]
    set y [expr {$y1 - $t + 2}]
    cuarel::geom::pin B m1 $x $y [expr {$x + $spot}] [expr {$y + $spot}] $index
}

# Draws a ring cell with an opening of w x h um and saves it in folder.
proc cuarel::ring::draw {params {folder .}} {
    set p [check $params]
    set name [dict get $p name]
    set w [cuarel::geom::units [dict get $p w]]
    set h [cuarel::geom::units [dict get $p h]]

    cuarel::geom::open_cell $name

    paint [dict get $p kind] 0 0 $w $h
    cuarel::geom::ring [dict get $p kind]
    label_port 0 0 1

    select clear
    cuarel::geom::save $name $folder
    return $name
}
