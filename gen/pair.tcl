# Differential pair of two matched devices A and B with a common source S.
#
# A unit is two fingers of one device around a shared drain strip, so every drain strip
# is flanked by two gates of the same device and every unit boundary is a source strip.
# Interdigitated rows place units as (A B B A)..., common-centroid rows as (A B)... over
# (B A)... . Gates and drains of A leave the row upwards, those of B downwards.

source [file join [file dirname [info script]] rules.tcl]
source [file join [file dirname [info script]] geom.tcl]
source [file join [file dirname [info script]] ring.tcl]

namespace eval cuarel::pair {
    namespace import ::cuarel::geom::rect

    variable devices {
        nfet_01v8_lvt {magic nmoslvt short nlvt model sky130_fd_pr__nfet_01v8_lvt wmin 0.42 lmin 0.15
                       diff ndiff contact ndc rings {none p}}
        nfet_01v8     {magic nmos    short n    model sky130_fd_pr__nfet_01v8     wmin 0.42 lmin 0.15
                       diff ndiff contact ndc rings {none p}}
        pfet_01v8     {magic pmos    short p    model sky130_fd_pr__pfet_01v8     wmin 0.42 lmin 0.15
                       diff pdiff contact pdc rings {n}}
    }
    variable ports {DA DB GA GB S B}
}

proc cuarel::pair::defaults {} {
    return {style id device nfet_01v8_lvt w 1.0 l 0.15 nf 4 nd 1 ring none}
}

# Device entry for parameters p, after checking its name and the finger size against the
# device's minimum; errors start with the generator's name.
proc cuarel::pair::device_spec {generator p} {
    variable devices
    set device [dict get $p device]
    if {![dict exists $devices $device]} {
        error "$generator: unknown device $device (known: [join [dict keys $devices] {, }])"
    }
    set spec [dict get $devices $device]
    foreach key {w l} {
        set value [cuarel::geom::units [dict get $p $key] "$generator: $key"]
        if {$value < [cuarel::geom::units [dict get $spec ${key}min]]} {
            error "$generator: $key [dict get $p $key] um is below the $device minimum of [dict get $spec ${key}min] um"
        }
    }
    return $spec
}

# Parameter check; returns the completed dict with the cell name, or raises an error.
proc cuarel::pair::check {params} {
    set p [cuarel::geom::params pair [defaults] $params {style device w l nf nd ring name}]

    set style [dict get $p style]
    if {$style ni {id cc}} {
        error "pair: style must be id or cc (got $style)"
    }
    set spec [device_spec pair $p]
    set device [dict get $p device]
    set w [cuarel::geom::units [dict get $p w]]
    set l [cuarel::geom::units [dict get $p l]]

    foreach key {nf nd} {
        if {![regexp {^(0|[1-9][0-9]*)$} [dict get $p $key]]} {
            error "pair: $key must be a decimal integer (got [dict get $p $key])"
        }
    }
    set nf [dict get $p nf]
    if {$nf < 4 || $nf % 4 != 0} {
        error "pair: nf per device must be a multiple of 4 (got $nf)"
    }
    set nd [dict get $p nd]
    if {$nd < 1 || $nd > 4} {
        error "pair: nd, dummy fingers at each row end, must be 1 to 4 (got $nd)"
    }

    # A pfet sits in an n-well, which its own ntap ring ties to B.
    set ring [dict get $p ring]
    if {$ring ni [dict get $spec rings]} {
        error "pair: ring $ring is not allowed for $device (allowed: [join [dict get $spec rings] {, }])"
    }

    set name [format "pair_%s_%s_w%s_l%s_nf%d_d%d" $style [dict get $spec short] \
        [cuarel::geom::tag $w] [cuarel::geom::tag $l] $nf $nd]
    if {$ring ne "none"} {
        append name _r$ring
    }
    if {[dict exists $params name] && [dict get $params name] ne $name} {
        error "pair: name [dict get $params name] does not match the parameters ($name)"
    }
    dict set p name $name
    return $p
}

# FINGER PATTERN

# Rows of units, top row first.
proc cuarel::pair::rows {p} {
    set nf [dict get $p nf]
    set rows {}
    if {[dict get $p style] eq "id"} {
        set units {}
        for {set i 0} {$i < $nf / 4} {incr i} {
            lappend units A B B A
        }
        lappend rows $units
    } else {
        set top {}
        set bottom {}
        for {set i 0} {$i < $nf / 4} {incr i} {
            lappend top A B
            lappend bottom B A
        }
        lappend rows $top $bottom
    }
    return $rows
}

# Net of strip s in a row of units, with nd dummy fingers at each end.
proc cuarel::pair::strip_net {units nd s} {
    set count [llength $units]
    if {$s < 0 || $s > 2 * $count || $s % 2 == 0} {
        return S
    }
    return D[lindex $units [expr {($s - 1) / 2}]]
}

# Fingers of a row, left to right: {device drain_net gate_net source_net}.
proc cuarel::pair::fingers {units nd} {
    set count [llength $units]
    set result {}
    for {set s [expr {-$nd}]} {$s < 2 * $count + $nd} {incr s} {
        if {$s < 0 || $s >= 2 * $count} {
            lappend result {dummy S S S}
            continue
        }
        set device [lindex $units [expr {$s / 2}]]
        lappend result [list $device D$device G$device S]
    }
    return $result
}

# SPICE VIEW

proc cuarel::pair::spice {params} {
    variable devices
    variable ports
    set p [check $params]
    set model [dict get $devices [dict get $p device] model]
    set w [cuarel::geom::um [cuarel::geom::units [dict get $p w]]]
    set l [cuarel::geom::um [cuarel::geom::units [dict get $p l]]]
    set nd [dict get $p nd]

    set lines [list ".subckt [dict get $p name] $ports"]
    set count [dict create A 0 B 0 dummy 0]
    foreach units [rows $p] {
        foreach finger [fingers $units $nd] {
            lassign $finger device drain gate source
            dict incr count $device
            set prefix [expr {$device eq "dummy" ? "XD" : "X$device"}]
            lappend lines "$prefix[dict get $count $device] $drain $gate $source B $model W=$w L=$l"
        }
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# LAYOUT VIEW

# Row geometry in internal units. Strip s is centred on x = s * pitch; the row's
# diffusion spans y = 0 to w.
proc cuarel::pair::geometry {p} {
    variable devices
    set l [cuarel::geom::units [dict get $p l]]
    set w [cuarel::geom::units [dict get $p w]]
    set contact [cuarel::rules::get licon.1]
    set gap [cuarel::rules::get licon.11]
    set strip [expr {$contact + 2 * $gap}]
    set half [expr {$strip / 2}]
    set pitch [expr {$l + $strip}]

    # Vertical stack above the diffusion (mirrored below): gate contacts, then drain strap.
    # The gate contact sits 10 nm above licon.14 so that the metal1 pad around it clears
    # the source columns by met1.2.
    set space [expr {[cuarel::rules::get licon.14] + 2}]
    if {[dict get $devices [dict get $p device] diff] eq "pdiff"} {
        # A pfet's gate contact keeps licon.9 from the psdm that surrounds its pdiff.
        set space [expr {max($space, [cuarel::rules::get licon.9] + [cuarel::rules::get psdm.5a])}]
    }
    set contact_low [expr {$w + $space}]
    set contact_high [expr {$contact_low + $contact}]
    set bar_low [expr {$contact_low - [cuarel::rules::get licon.8]}]
    set bar_high [expr {$contact_high + [cuarel::rules::get licon.8]}]
    set link_low [expr {$w + [cuarel::rules::get poly.4]}]
    set link_high [expr {$link_low + [cuarel::rules::get poly.1a]}]
    set pad_low [expr {$contact_low - [cuarel::rules::get met1.5]}]
    set landing [expr {[cuarel::rules::get via2_area] + 2 * ([cuarel::rules::get via2.4a] - [cuarel::rules::get via2.4])}]
    set pad_high [expr {$pad_low + $landing}]
    set strap_low [expr {$pad_high + [cuarel::rules::get met2.2]}]
    set strap_high [expr {$strap_low + [cuarel::rules::get via1_area]}]

    return [dict create l $l w $w pitch $pitch half $half \
        contact_low $contact_low contact_high $contact_high \
        bar_low $bar_low bar_high $bar_high link_low $link_low link_high $link_high pad_low $pad_low pad_high $pad_high \
        strap_low $strap_low strap_high $strap_high landing $landing \
        row_pitch [expr {$w + 2 * $strap_high + [cuarel::rules::get met2.2]}]]
}

# Draws one row at vertical offset y0; returns its source strap height and end strips.
proc cuarel::pair::draw_row {p g units y0 pads} {
    variable devices
    set spec [dict get $devices [dict get $p device]]
    set gatetype [dict get $spec magic]
    set difftype [dict get $spec diff]
    set contacttype [dict get $spec contact]
    set nd [dict get $p nd]
    set l [dict get $g l]
    set w [dict get $g w]
    set pitch [dict get $g pitch]
    set half [dict get $g half]
    set count [llength $units]
    set first [expr {-$nd}]
    set last [expr {2 * $count + $nd}]
    set c [cuarel::rules::get licon.1]
    set hc [expr {$c / 2}]
    set lienc [cuarel::rules::get li.5]
    set m1enc [cuarel::rules::get met1.4]
    set hv1 [expr {[cuarel::rules::get via1_area] / 2}]
    set cdir [cuarel::rules::get licon.5c]
    set m1via [expr {[cuarel::rules::get via.5a] - [cuarel::rules::get via.4a]}]

    set top [expr {$y0 + $w}]
    set mid [expr {$y0 + $w / 2}]
    # above-row y of an offset measured from the diffusion top, and its mirror below
    set up   [list apply {{y0 w offset} {expr {$y0 + $offset}}} $y0 $w]
    set down [list apply {{y0 w offset} {expr {$y0 + $w - $offset}}} $y0 $w]

    # Dummy gates are contacted on the side away from the gates of their neighbour unit,
    # so that the dummy poly runs beside that unit's poly for an endcap length only.
    set dummy_side(left) [expr {[lindex $units 0] eq "A" ? "down" : "up"}]
    set dummy_side(right) [expr {[lindex $units end] eq "A" ? "down" : "up"}]
    set endcap [cuarel::rules::get poly.8]

    # DIFFUSION AND GATES
    rect $difftype [expr {$first * $pitch - $half}] $y0 [expr {$last * $pitch + $half}] $top
    set fingers [fingers $units $nd]
    for {set i 0} {$i < [llength $fingers]} {incr i} {
        set s [expr {$first + $i}]
        set x1 [expr {$s * $pitch + $half}]
        set x2 [expr {$x1 + $l}]
        set device [lindex $fingers $i 0]
        rect $gatetype $x1 $y0 $x2 $top
        switch $device {
            A {
                rect poly $x1 [expr {$y0 - [cuarel::rules::get poly.8]}] $x2 $y0
                rect poly $x1 $top $x2 [{*}$up [dict get $g link_high]]
            }
            B {
                rect poly $x1 $top $x2 [expr {$top + [cuarel::rules::get poly.8]}]
                rect poly $x1 [{*}$down [dict get $g link_high]] $x2 $y0
            }
            dummy {
                set end [expr {$s < 0 ? "left" : "right"}]
                if {$dummy_side($end) eq "up"} {
                    rect poly $x1 $top $x2 [{*}$up [dict get $g link_high]]
                    rect poly $x1 [expr {$y0 - $endcap}] $x2 $y0
                } else {
                    rect poly $x1 $top $x2 [expr {$top + $endcap}]
                    rect poly $x1 [{*}$down [dict get $g link_high]] $x2 $y0
                }
            }
        }
    }

    # STRIPS: contacts, local interconnect, metal1
    for {set s $first} {$s <= $last} {incr s} {
        set x [expr {$s * $pitch}]
        set net [strip_net $units $nd $s]
        rect $contacttype [expr {$x - $hc}] [expr {$y0 + $cdir}] [expr {$x + $hc}] [expr {$top - $cdir}]
        rect mcon [expr {$x - $hc}] [expr {$y0 + $cdir}] [expr {$x + $hc}] [expr {$top - $cdir}]
        set li_low [expr {$y0 + $cdir - $lienc}]
        set li_high [expr {$top - $cdir + $lienc}]
        foreach end {left right} outer [list $first $last] {
            if {$s != $outer} continue
            if {$dummy_side($end) eq "up"} {
                set li_high [expr {[{*}$up [dict get $g contact_high]] + $lienc}]
            } else {
                set li_low [expr {[{*}$down [dict get $g contact_high]] - $lienc}]
            }
        }
        rect li [expr {$x - $hc}] $li_low [expr {$x + $hc}] $li_high
        set mx1 [expr {$x - $hc - $m1enc}]
        set mx2 [expr {$x + $hc + $m1enc}]
        switch $net {
            DA {
                set yc [{*}$up [expr {([dict get $g strap_low] + [dict get $g strap_high]) / 2}]]
                rect m1 $mx1 $y0 $mx2 $yc
                via1 $x $yc
            }
            DB {
                set yc [{*}$down [expr {([dict get $g strap_low] + [dict get $g strap_high]) / 2}]]
                rect m1 $mx1 $yc $mx2 $top
                via1 $x $yc
            }
            S {
                rect m1 $mx1 $y0 $mx2 $top
                via1 $x $mid
                if {$s >= 0 && $s <= 2 * $count} {
                    # Source columns run on into both channels and shield every drain
                    # column from its neighbours, except where a gate pad sits.
                    set reach [expr {[dict get $g strap_high] + $m1via}]
                    if {$x != [dict get $pads A]} {
                        rect m1 $mx1 $top $mx2 [{*}$up $reach]
                    }
                    if {$x != [dict get $pads B]} {
                        rect m1 $mx1 [{*}$down $reach] $mx2 $y0
                    }
                }
            }
        }
    }
    rect m2 [expr {$first * $pitch - $hv1 - $m1via}] [expr {$mid - $hv1}] \
        [expr {$last * $pitch + $hv1 + $m1via}] [expr {$mid + $hv1}]

    # GATE CONTACTS: one per unit over its drain strip, dummies over the outer strips
    set bar_half [expr {$pitch - $half}]
    set gate_x {A {} B {}}
    for {set u 0} {$u < $count} {incr u} {
        set x [expr {(2 * $u + 1) * $pitch}]
        set device [lindex $units $u]
        dict lappend gate_x $device $x
        set side [expr {$device eq "A" ? $up : $down}]
        gate_contact $g $side $x [expr {$x - $bar_half}] [expr {$x + $bar_half}]
    }
    set xl [expr {$first * $pitch}]
    gate_contact $g [set $dummy_side(left)] $xl [expr {$xl - $hc - [cuarel::rules::get licon.8a]}] \
        [expr {-$half}]
    set xr [expr {$last * $pitch}]
    gate_contact $g [set $dummy_side(right)] $xr [expr {2 * $count * $pitch + $half}] \
        [expr {$xr + $hc + [cuarel::rules::get licon.8a]}]

    # GATE STRAPS AND PADS
    # Both straps span the same width so that the two gates see the same wiring.
    set xs [concat [dict get $gate_x A] [dict get $gate_x B]]
    set x1 [expr {min([tcl::mathfunc::min {*}$xs] - $hc - $lienc, [dict get $pads A] - $hc, [dict get $pads B] - $hc)}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + $hc + $lienc, [dict get $pads A] + $hc, [dict get $pads B] + $hc)}]
    foreach device {A B} side [list $up $down] {
        set pad [dict get $pads $device]
        set ya [{*}$side [dict get $g contact_low]]
        set yb [{*}$side [dict get $g contact_high]]
        rect li $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
        rect mcon [expr {$pad - $hc}] [expr {min($ya, $yb)}] [expr {$pad + $hc}] [expr {max($ya, $yb)}]
        set ya [{*}$side [dict get $g pad_low]]
        set yb [{*}$side [dict get $g pad_high]]
        rect m1 [expr {$pad - $hv1}] [expr {min($ya, $yb)}] [expr {$pad + $hv1}] [expr {max($ya, $yb)}]
    }

    return [dict create mid $mid first $first last $last]
}

# Via1 with its metal1 along the column, via2 with its metal2 along the strap
proc cuarel::pair::via1 {x y} {
    cuarel::geom::via1 $x $y y
}

proc cuarel::pair::via2 {x y} {
    cuarel::geom::via2 $x $y x
}

# Substrate tap strip along a row, contacted over its length, metal1 on top.
proc cuarel::pair::tap {x1 x2 y1} {
    set c [cuarel::rules::get licon.1]
    set end [cuarel::rules::get licon.7]
    set side [cuarel::rules::get licon.5c]
    set y2 [expr {$y1 + $c + 2 * $side}]
    rect psd $x1 $y1 $x2 $y2
    set cx1 [expr {$x1 + $end}]
    set cx2 [expr {$x2 - $end}]
    set cy1 [expr {$y1 + $side}]
    set cy2 [expr {$y2 - $side}]
    rect psc $cx1 $cy1 $cx2 $cy2
    rect mcon $cx1 $cy1 $cx2 $cy2
    rect li [expr {$cx1 - [cuarel::rules::get li.5]}] $cy1 [expr {$cx2 + [cuarel::rules::get li.5]}] $cy2
    set m1x [expr {[cuarel::rules::get met1.5]}]
    set m1y [expr {[cuarel::rules::get met1.4]}]
    rect m1 [expr {$cx1 - $m1x}] [expr {$cy1 - $m1y}] [expr {$cx2 + $m1x}] [expr {$cy2 + $m1y}]
    return [list [expr {$cx1 - $m1x}] [expr {$cy1 - $m1y}] [expr {$cx2 + $m1x}] [expr {$cy2 + $m1y}]]
}

# Gate contact above or below the row: a minimum-width poly link from x1 to x2 joins
# the fingers, and a contact pad sits on it at x. Keeping the link thin and the pad
# narrow keeps neighbouring units' poly apart, so that a unit's gate capacitance does
# not depend on whether its neighbour belongs to the same device.
proc cuarel::pair::gate_contact {g side x x1 x2} {
    set hc [expr {[cuarel::rules::get licon.1] / 2}]
    set hp [expr {$hc + [cuarel::rules::get licon.8a]}]
    set a [{*}$side [dict get $g link_low]]
    set b [{*}$side [dict get $g link_high]]
    rect poly $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
    set a [{*}$side [dict get $g bar_low]]
    set b [{*}$side [dict get $g bar_high]]
    rect poly [expr {$x - $hp}] [expr {min($a, $b)}] [expr {$x + $hp}] [expr {max($a, $b)}]
    set a [{*}$side [dict get $g contact_low]]
    set b [{*}$side [dict get $g contact_high]]
    rect pc [expr {$x - $hc}] [expr {min($a, $b)}] [expr {$x + $hc}] [expr {max($a, $b)}]
}

# Draws the cell and saves NAME.mag in the current Magic search path's first folder.
proc cuarel::pair::draw {params {folder .}} {
    set p [check $params]
    set name [dict get $p name]
    set g [geometry $p]
    set pitch [dict get $g pitch]
    set w [dict get $g w]
    set rows [rows $p]
    set count [llength [lindex $rows 0]]
    set centre [expr {$count * $pitch}]

    cuarel::geom::open_cell $name

    set hv1 [expr {[cuarel::rules::get via1_area] / 2}]
    if {[dict get $p style] eq "id"} {
        # Each gate pad sits next to one drain column of its own device.
        set pads [dict create A [expr {2 * $pitch}] B [expr {(2 * $count - 2) * $pitch}]]
        set row [draw_row $p $g [lindex $rows 0] 0 $pads]
        set label_row 0
        set ys [list 0]
    } else {
        # Gate pads two strips either side of the centre; drains join four strips out.
        set pads [dict create A [expr {$centre - 2 * $pitch}] B [expr {$centre + 2 * $pitch}]]
        set ys [list [dict get $g row_pitch] 0]
        foreach units $rows y0 $ys {
            set row [draw_row $p $g $units $y0 $pads]
        }
        join_rows $g $ys [dict create \
            GA [list [dict get $pads A] pad up] \
            GB [list [dict get $pads B] pad down] \
            DA [list [expr {$centre - 4 * $pitch}] strap up] \
            DB [list [expr {$centre + 4 * $pitch}] strap down] \
            S  [list $centre mid up]]
    }

    # Drain straps span the same width for A and B, reaching the joins of a cc pair.
    set reach [expr {[dict get $p style] eq "cc" ? 4 * $pitch : 0}]
    set x1 [expr {min(0, $centre - $reach) - $hv1 - [cuarel::rules::get via2.4a]}]
    set x2 [expr {max(2 * $count * $pitch, $centre + $reach) + $hv1 + [cuarel::rules::get via2.4a]}]
    foreach y0 $ys {
        rect m2 $x1 [expr {$y0 + [dict get $g strap_low]}] $x2 [expr {$y0 + [dict get $g strap_high]}]
        rect m2 $x1 [expr {$y0 + $w - [dict get $g strap_high]}] $x2 [expr {$y0 + $w - [dict get $g strap_low]}]
    }

    # PORTS on the top row, each on a small spot of plain metal away from vias
    set y0 [lindex $ys 0]
    set mid [expr {$y0 + $w / 2}]
    set spot 10
    set ya [expr {$y0 + [dict get $g strap_low] + 21}]
    set yb [expr {$y0 + $w - [dict get $g strap_high] + 21}]
    cuarel::geom::pin DA m2 $x1 $ya [expr {$x1 + $spot}] [expr {$ya + $spot}] 1
    cuarel::geom::pin DB m2 $x1 $yb [expr {$x1 + $spot}] [expr {$yb + $spot}] 2
    set xa [expr {[dict get $pads A] - $spot / 2}]
    set xb [expr {[dict get $pads B] - $spot / 2}]
    set ya [expr {$y0 + [dict get $g pad_high] - $spot}]
    set yb [expr {$y0 + $w - [dict get $g pad_high]}]
    cuarel::geom::pin GA m1 $xa $ya [expr {$xa + $spot}] [expr {$ya + $spot}] 3
    cuarel::geom::pin GB m1 $xb $yb [expr {$xb + $spot}] [expr {$yb + $spot}] 4
    set xs [expr {[dict get $row first] * $pitch - $hv1 - 6}]
    cuarel::geom::pin S m2 $xs [expr {$mid - $spot / 2}] [expr {$xs + $spot}] [expr {$mid + $spot / 2}] 5

    # BODY: tap strips above and below, or a guard ring around the whole pair
    if {[dict get $p ring] eq "none"} {
        set space [cuarel::rules::get met1.2]
        set tx1 [expr {min([dict get $row first] * $pitch - [dict get $g half], $x1)}]
        set tx2 [expr {max([dict get $row last] * $pitch + [dict get $g half], $x2)}]
        set tap_top [tap $tx1 $tx2 [expr {[lindex $ys 0] + [dict get $g strap_high] + $space}]]
        set tap_height [expr {[cuarel::rules::get licon.1] + 2 * [cuarel::rules::get licon.5c]}]
        tap $tx1 $tx2 [expr {[lindex $ys end] + $w - [dict get $g strap_high] - $space - $tap_height}]
        lassign $tap_top tx1 ty1
        cuarel::geom::pin B m1 $tx1 $ty1 [expr {$tx1 + $spot}] [expr {$ty1 + $spot}] 6
    } else {
        cuarel::ring::around [dict get $p ring] 6
    }

    select clear
    cuarel::geom::save $name $folder
    return $name
}

# Vertical metal3 joins between the two rows of a cc pair, landing on pads (gates),
# drain straps or the source strap of each row through via1 and via2 stacks.
proc cuarel::pair::join_rows {g ys joins} {
    set w [dict get $g w]
    set hv2 [expr {[cuarel::rules::get via2_area] / 2}]
    set hm3 [expr {$hv2 + [cuarel::rules::get met3.4] - [cuarel::rules::get via2.4]}]
    set hland [expr {[dict get $g landing] / 2}]
    dict for {net join} $joins {
        lassign $join x where side
        set centres {}
        foreach y0 $ys {
            switch $where {
                pad   {set offset [expr {([dict get $g pad_low] + [dict get $g pad_high]) / 2}]}
                strap {set offset [expr {([dict get $g strap_low] + [dict get $g strap_high]) / 2}]}
                mid   {set offset [expr {$w / 2}]}
            }
            set yc [expr {$side eq "up" ? $y0 + $offset : $y0 + $w - $offset}]
            lappend centres $yc
            if {$where eq "pad"} {
                via1 $x $yc
                rect m2 [expr {$x - $hv2}] [expr {$yc - $hland}] [expr {$x + $hv2}] [expr {$yc + $hland}]
            }
            via2 $x $yc
        }
        set lo [tcl::mathfunc::min {*}$centres]
        set hi [tcl::mathfunc::max {*}$centres]
        rect m3 [expr {$x - $hm3}] [expr {$lo - $hm3}] [expr {$x + $hm3}] [expr {$hi + $hm3}]
    }
}
