# Unit MiM capacitor array: nx by ny units of cap_mim_m3_1 in two interleaved groups A and
# B of equal count, with an optional ring of dummy units.
#
# Each unit is a capm plate on its own metal3 bottom plate, and the bottom plates are joined
# by narrow metal3 links into BOT. Each top plate is covered by metal4 through mimcc. Rows of
# units belong to one group each. The top plates of a row are bridged in metal4 to each other
# and to the A bus at the left edge or the B bus at the right edge. Each bus ends at the
# bridges of its own outer rows. Dummy top plates are taken down to the bottom plate through
# via3.

source [file join [file dirname [info script]] rules.tcl]
source [file join [file dirname [info script]] geom.tcl]

namespace eval cuarel::mim {
    namespace import ::cuarel::geom::rect

    # Unit limits are the kit's own for the device (sky130A.tcl, cap_mim_m3_1 defaults).
    variable devices {
        cap_mim_m3_1 {short m3 model sky130_fd_pr__cap_mim_m3_1 wmin 2 lmin 2 wmax 30 lmax 30}
    }
    variable units_max 16       ;# per side of the active array
    variable ports {TA TB BOT}
}

proc cuarel::mim::defaults {} {
    return {device cap_mim_m3_1 w 8 l 8 nx 2 ny 8 nd 1}
}

# Parameter check; returns the completed dict with the cell name, or raises an error.
proc cuarel::mim::check {params} {
    variable devices
    variable units_max
    set p [cuarel::geom::params mim [defaults] $params {device w l nx ny nd name}]

    set device [dict get $p device]
    if {![dict exists $devices $device]} {
        error "mim: unknown device $device (known: [join [dict keys $devices] {, }])"
    }
    set spec [dict get $devices $device]
    foreach key {w l} {
        set value [cuarel::geom::units [dict get $p $key] "mim: $key"]
        if {$value < [cuarel::geom::units [dict get $spec ${key}min]]} {
            error "mim: $key [dict get $p $key] um is below the $device minimum of [dict get $spec ${key}min] um"
        }
        if {$value > [cuarel::geom::units [dict get $spec ${key}max]]} {
            error "mim: $key [dict get $p $key] um is above the $device maximum of [dict get $spec ${key}max] um"
        }
    }

    foreach key {nx ny nd} {
        if {![regexp {^(0|[1-9][0-9]{0,2})$} [dict get $p $key]]} {
            error "mim: $key must be a decimal integer below 1000 (got [dict get $p $key])"
        }
    }
    foreach key {nx ny} {
        if {[dict get $p $key] < 1 || [dict get $p $key] > $units_max} {
            error "mim: $key must be 1 to $units_max (got [dict get $p $key])"
        }
    }
    if {[dict get $p nd] > 1} {
        error "mim: nd, rings of dummy units, must be 0 or 1 (got [dict get $p nd])"
    }
    set count [expr {[dict get $p nx] * [dict get $p ny]}]
    if {$count % 2} {
        error "mim: [dict get $p nx] x [dict get $p ny] is an odd count of $count units, which two equal groups cannot share"
    }
    if {[dict get $p ny] % 8} {
        error "mim: rows run B A A B A B B A, so ny must be a multiple of 8 (got [dict get $p ny])"
    }

    set name [format "mim_%s_w%s_l%s_%dx%d_d%d" [dict get $spec short] \
        [cuarel::geom::tag [cuarel::geom::units [dict get $p w]]] \
        [cuarel::geom::tag [cuarel::geom::units [dict get $p l]]] \
        [dict get $p nx] [dict get $p ny] [dict get $p nd]]
    if {[dict exists $params name] && [dict get $params name] ne $name} {
        error "mim: name [dict get $params name] does not match the parameters ($name)"
    }
    dict set p name $name
    return $p
}

# UNIT PATTERN

# Group of each active row, bottom to top: B A A B A B B A, repeated. Both groups have their
# centroid at the array centre, and a half turn of the array swaps A and B, so each group
# has as many rows beside the other group, beside its own and at the edge.
proc cuarel::mim::groups {p} {
    set rows {}
    for {set j 0} {$j < [dict get $p ny]} {incr j} {
        lappend rows [lindex {B A A B A B B A} [expr {$j % 8}]]
    }
    return $rows
}

# Drawn rows, bottom to top: A or B for an active row, D for a row of the ring.
proc cuarel::mim::lines {p} {
    set nd [dict get $p nd]
    return [concat [lrepeat $nd D] [groups $p] [lrepeat $nd D]]
}

# Every unit of the drawn grid as {column row role}, role A, B or D (dummy), rows bottom
# to top.
proc cuarel::mim::units {p} {
    set nd [dict get $p nd]
    set columns [expr {[dict get $p nx] + 2 * $nd}]
    set result {}
    set r 0
    foreach line [lines $p] {
        for {set c 0} {$c < $columns} {incr c} {
            set role $line
            if {$c < $nd || $c >= $columns - $nd} {
                set role D
            }
            lappend result [list $c $r $role]
        }
        incr r
    }
    return $result
}

# SPICE VIEW

# Top plate first, as the kit's device and Magic's extraction have it.
proc cuarel::mim::spice {params} {
    variable devices
    variable ports
    set p [check $params]
    set model [dict get $devices [dict get $p device] model]
    set w [cuarel::geom::um [cuarel::geom::units [dict get $p w]]]
    set l [cuarel::geom::um [cuarel::geom::units [dict get $p l]]]

    set lines [list ".subckt [dict get $p name] $ports"]
    set count [dict create]
    foreach role {A B D} prefix {XA XB XDUMMY} top {TA TB BOT} {
        foreach unit [units $p] {
            if {[lindex $unit 2] ne $role} continue
            dict incr count $prefix
            lappend lines "${prefix}_[dict get $count $prefix] $top BOT $model W=$w L=$l"
        }
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# LAYOUT VIEW

# Unit (c, r) has its capm plate from (x(c), r py) to (x(c) + w, r py + l). Plates stand far
# enough apart for their bottom plates to be separate, so little metal3 lies under the top
# plate wiring. Each bus runs in an aisle between the first or last active column and the
# dummy column or the edge of the array. The bottom plates of a row are linked only in the
# outer rows, away from the bridges above them.
proc cuarel::mim::draw {params {folder .}} {
    set p [check $params]
    set name [dict get $p name]
    set w [cuarel::geom::units [dict get $p w]]
    set l [cuarel::geom::units [dict get $p l]]
    set nd [dict get $p nd]
    set nx [dict get $p nx]
    set columns [expr {$nx + 2 * $nd}]
    set lines [lines $p]
    set height [llength $lines]

    set margin [cuarel::rules::get capm.3]
    set gap [expr {[cuarel::rules::get capm.2b] + 2 * $margin}]
    set bus [cuarel::geom::units 0.4]

    # A bus passes plates of the other group and, with the ring, the dummy pads on BOT, and
    # that coupling adds in full to its group's value. The buses therefore stand well beyond
    # the 0.4 um of met4.5b, and further from the dummies, which face them on every row.
    set clear [cuarel::geom::units 1.6]
    set outer [cuarel::geom::units 2.4]
    set link [cuarel::geom::units 0.5]
    set bridge [cuarel::geom::units 0.5]
    set py [expr {$l + $gap}]

    # Dummy tie: metal4 leaves the plate onto a via3 bar clear of the capm edge.
    set cut_inset [cuarel::rules::get via3.4]
    set via [cuarel::rules::get via3_area]
    set via_near [expr {[cuarel::rules::get capm.5] - $cut_inset + 12}]
    set via_far [expr {$via_near + $via}]
    set tie [expr {$via_far + [cuarel::rules::get met4.3] + 3}]
    set mimcc_inset [expr {[cuarel::rules::get capm.4] - $cut_inset + 4}]

    set aisle [expr {$outer + $bus + $clear}]
    set xs {}
    set x [expr {$nd ? 0 : $bus + $clear}]
    for {set c 0} {$c < $columns} {incr c} {
        if {$nd && ($c == 1 || $c == $columns - 1)} {
            set x [expr {$x - $gap + $aisle}]
        }
        lappend xs $x
        set x [expr {$x + $w + $gap}]
    }
    set active_left [lindex $xs $nd]
    set active_right [expr {[lindex $xs [expr {$nd + $nx - 1}]] + $w}]
    set bus_a [list [expr {$active_left - $clear - $bus}] [expr {$active_left - $clear}]]
    set bus_b [list [expr {$active_right + $clear}] [expr {$active_right + $clear + $bus}]]
    set left [expr {[lindex $xs 0] - $tie - $margin}]
    set right [expr {[lindex $xs end] + $w + $tie + $margin}]
    set top [expr {($height - 1) * $py + $l}]

    cuarel::geom::open_cell $name

    # ROWS AND BUSES: the pads of a row are bridged to each other and to their group's bus
    set active {}
    set bridges {A {} B {}}
    set vias {}
    set r 0
    foreach line $lines {
        set y1 [expr {$r * $py}]
        set y2 [expr {$y1 + $l}]
        set ym [expr {($y1 + $y2) / 2}]
        set b1 [expr {$ym - $bridge / 2}]
        set b2 [expr {$b1 + $bridge}]
        if {$line in {A B}} {
            dict lappend bridges $line $b1 $b2
        }
        switch $line {
            A {rect m4 [lindex $bus_a 1] $b1 $active_left $b2}
            B {rect m4 $active_right $b1 [lindex $bus_b 0] $b2}
        }
        for {set c $nd} {$c < $nd + $nx - 1 && $line ne "D"} {incr c} {
            set x1 [expr {[lindex $xs $c] + $w}]
            rect m4 $x1 $b1 [expr {$x1 + $gap}] $b2
            if {$r == 0} {
                rect m3 $x1 [expr {$y1 - $margin}] [expr {$x1 + $gap}] [expr {$y1 - $margin + $link}]
            } elseif {$r == $height - 1} {
                rect m3 $x1 [expr {$y2 + $margin - $link}] [expr {$x1 + $gap}] [expr {$y2 + $margin}]
            }
        }
        if {$line in {A B}} {
            lappend active $y1 $y2
        }
        incr r
    }
    set span [list [tcl::mathfunc::min {*}$active] [tcl::mathfunc::max {*}$active]]
    foreach group {A B} range [list $bus_a $bus_b] {
        set ends [dict get $bridges $group]
        rect m4 [lindex $range 0] [tcl::mathfunc::min {*}$ends] \
            [lindex $range 1] [tcl::mathfunc::max {*}$ends]
    }

    # PLATES, PADS AND RING TIES
    set plates {}
    foreach unit [units $p] {
        lassign $unit c r role
        set x1 [lindex $xs $c]
        set y1 [expr {$r * $py}]
        set x2 [expr {$x1 + $w}]
        set y2 [expr {$y1 + $l}]
        lappend plates [list $x1 $y1 $x2 $y2]
        rect m4 $x1 $y1 $x2 $y2
        rect m3 [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
        if {$role ne "D"} continue
        if {$r == 0} {
            rect m4 $x1 [expr {$y1 - $tie}] $x2 $y1
            lappend vias [list [expr {$x1 + $via_near}] [expr {$y1 - $via_far}] \
                [expr {$x2 - $via_near}] [expr {$y1 - $via_near}]]
        } elseif {$r == $height - 1} {
            rect m4 $x1 $y2 $x2 [expr {$y2 + $tie}]
            lappend vias [list [expr {$x1 + $via_near}] [expr {$y2 + $via_near}] \
                [expr {$x2 - $via_near}] [expr {$y2 + $via_far}]]
        } elseif {$c == 0} {
            rect m4 [expr {$x1 - $tie}] $y1 $x1 $y2
            lappend vias [list [expr {$x1 - $via_far}] [expr {$y1 + $via_near}] \
                [expr {$x1 - $via_near}] [expr {$y2 - $via_near}]]
        } else {
            rect m4 $x2 $y1 [expr {$x2 + $tie}] $y2
            lappend vias [list [expr {$x2 + $via_near}] [expr {$y1 + $via_near}] \
                [expr {$x2 + $via_far}] [expr {$y2 - $via_near}]]
        }
    }

    # BOTTOM PLATE LINKS: one down every column, and with the ring a frame under its ties
    foreach x [lrange $xs $nd [expr {$nd + $nx - 1}]] {
        set xc [expr {$x + $w / 2}]
        rect m3 [expr {$xc - $link / 2}] 0 [expr {$xc + $link / 2}] $top
    }
    if {$nd} {
        rect m3 $left [expr {-$tie - $margin}] $right 0
        rect m3 $left $top $right [expr {$top + $tie + $margin}]
        rect m3 $left 0 [lindex $xs 0] $top
        rect m3 [expr {[lindex $xs end] + $w}] 0 $right $top
    }
    foreach plate $plates {
        lassign $plate x1 y1 x2 y2
        rect mimcap $x1 $y1 $x2 $y2
        rect mimcc [expr {$x1 + $mimcc_inset}] [expr {$y1 + $mimcc_inset}] \
            [expr {$x2 - $mimcc_inset}] [expr {$y2 - $mimcc_inset}]
    }
    foreach v $vias {
        rect via3 {*}$v
    }

    # PORTS on small spots of the buses and the sheet
    set spot 10
    set y [expr {([lindex $span 0] + [lindex $span 1]) / 2}]
    set index 0
    foreach net {TA TB} range [list $bus_a $bus_b] {
        set x [expr {([lindex $range 0] + [lindex $range 1] - $spot) / 2}]
        cuarel::geom::pin $net m4 $x $y [expr {$x + $spot}] [expr {$y + $spot}] [incr index]
    }
    set x [expr {[lindex $xs 0] - $margin + 2}]
    set y [expr {($nd ? -$tie : 0) - $margin + 2}]
    cuarel::geom::pin BOT m3 $x $y [expr {$x + $spot}] [expr {$y + $spot}] [incr index]

    select clear
    cuarel::geom::save $name $folder
    return $name
}
