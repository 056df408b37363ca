# Binary-weighted current-mirror array: a diode-connected unit IN and segments D0, D1, ...
# of 1, 2, 4, ... units, with an optional base segment DBASE that no word switches off.
# With diode 0 the row has no diode unit and its common gate is the port G, so that a
# segment can stand apart from its diode (the tail of an OTA, fed from a bias block).
#
# The row is built from elements of two fingers around one drain strip, so every drain
# strip is flanked by two gates of its own segment and every element boundary is a source
# strip. A unit of nf fingers is nf/2 elements, half of them on each side of the centre,
# and the right half of the row mirrors the left, so every segment's centroid is the
# row's centre. A row of one segment, such as a tail row, has no centroid to match and
# may take units of one or two fingers, so long as its fingers pair up into elements. All
# active gates share one poly line below the row; the diode's drain strips run down onto it
# in local interconnect. Drains leave upwards to one metal2 track per segment.

source [file join [file dirname [info script]] rules.tcl]
source [file join [file dirname [info script]] geom.tcl]
source [file join [file dirname [info script]] ring.tcl]
source [file join [file dirname [info script]] pair.tcl]

namespace eval cuarel::mirror {
    namespace import ::cuarel::geom::rect

    # Longest row drawn, in active fingers; a wider word needs a second row, which this
    # generator does not draw.
    variable fingers_max 80
}

proc cuarel::mirror::defaults {} {
    return {device nfet_01v8_lvt w 1.0 l 0.5 nf 4 bits 4 base 0 nd 1 diode 1}
}

# Parameter check; returns the completed dict with the cell name, or raises an error.
proc cuarel::mirror::check {params} {
    variable fingers_max
    set p [cuarel::geom::params mirror [defaults] $params {device w l nf bits base nd diode name}]

    set spec [cuarel::pair::device_spec mirror $p]
    set w [cuarel::geom::units [dict get $p w]]
    set l [cuarel::geom::units [dict get $p l]]

    foreach key {nf bits base nd diode} {
        if {![regexp {^(0|[1-9][0-9]{0,2})$} [dict get $p $key]]} {
            error "mirror: $key must be a decimal integer below 1000 (got [dict get $p $key])"
        }
    }
    set nf [dict get $p nf]
    if {$nf < 1 || ($nf > 2 && $nf % 4 != 0)} {
        error "mirror: nf per unit must be 1, 2 or a positive multiple of 4 (got $nf)"
    }
    set diode [dict get $p diode]
    if {$diode > 1} {
        error "mirror: diode must be 0 or 1 (got $diode)"
    }
    set bits [dict get $p bits]
    set fewest [expr {$diode ? 1 : 0}]
    if {$bits < $fewest || $bits > 16} {
        error "mirror: bits must be $fewest to 16 (got $bits)"
    }
    set nd [dict get $p nd]
    if {$nd < 1 || $nd > 4} {
        error "mirror: nd, dummy fingers at each row end, must be 1 to 4 (got $nd)"
    }
    set base [dict get $p base]
    if {!$diode && $bits == 0 && $base == 0} {
        error "mirror: a row without a diode needs bits or a base segment"
    }
    set fingers [expr {((1 << $bits) - 1 + $diode + $base) * $nf}]
    if {$fingers > $fingers_max} {
        error "mirror: $bits bits with base $base and nf $nf need $fingers fingers, more than the $fingers_max of one row"
    }
    if {$nf < 4} {
        if {[llength [segments $p]] > 1} {
            error "mirror: a unit of $nf fingers needs a row of one segment, since the fingers of each segment must split evenly about the centre"
        }
        if {$fingers % 2} {
            error "mirror: a row of one segment needs an even finger count, two fingers to each drain strip (got $fingers)"
        }
    }

    set name [format "mirror_%s_w%s_l%s_nf%d_b%d" [dict get $spec short] \
        [cuarel::geom::tag $w] [cuarel::geom::tag $l] $nf $bits]
    if {$base > 0} {
        append name _base$base
    }
    if {!$diode} {
        append name _nodiode
    }
    append name _d$nd
    if {[dict exists $params name] && [dict get $params name] ne $name} {
        error "mirror: name [dict get $params name] does not match the parameters ($name)"
    }
    dict set p name $name
    return $p
}

# Segments as {net weight}, the diode first.
proc cuarel::mirror::segments {p} {
    set result {}
    if {[dict get $p diode]} {
        lappend result {IN 1}
    }
    for {set bit 0} {$bit < [dict get $p bits]} {incr bit} {
        lappend result [list D$bit [expr {1 << $bit}]]
    }
    if {[dict get $p base] > 0} {
        lappend result [list DBASE [dict get $p base]]
    }
    return $result
}

proc cuarel::mirror::ports {p} {
    set nets [lmap segment [segments $p] {lindex $segment 0}]
    if {![dict get $p diode]} {
        lappend nets G
    }
    concat $nets S B
}

# Common gate net: the diode's drain, or the port G of a row without a diode.
proc cuarel::mirror::gate {p} {
    expr {[dict get $p diode] ? "IN" : "G"}
}

# FINGER PATTERN

# Drain net of each element, left to right. The mirror symmetry cancels a gradient that is
# linear along the row. Against a curved one, each segment's elements of one half start
# spread evenly from the centre to the end, and single swaps then bring every segment's
# mean squared distance from the centre as near to the diode's as the slots allow (to the
# first segment's in a row without a diode).
proc cuarel::mirror::elements {p} {
    if {[llength [segments $p]] == 1} {
        lassign [lindex [segments $p] 0] net weight
        return [lrepeat [expr {$weight * [dict get $p nf] / 2}] $net]
    }
    set quarter [expr {[dict get $p nf] / 4}]
    set slots {}
    set order 0
    foreach segment [segments $p] {
        lassign $segment net weight
        set count [expr {$weight * $quarter}]
        for {set k 0} {$k < $count} {incr k} {
            lappend slots [list [expr {($k + 0.5) / $count}] $order $net]
        }
        incr order
    }
    set half [lmap slot [lsort -real -index 0 [lsort -integer -index 1 $slots]] {lindex $slot 2}]

    set reference [lindex [segments $p] 0 0]
    set cost [spread $half $reference]
    while 1 {
        set best {}
        for {set i 0} {$i < [llength $half]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $half]} {incr j} {
                if {[lindex $half $i] eq [lindex $half $j]} continue
                set trial [lreplace [lreplace $half $i $i [lindex $half $j]] $j $j [lindex $half $i]]
                set trial_cost [spread $trial $reference]
                if {$trial_cost < $cost - 1e-9} {
                    set cost $trial_cost
                    set best $trial
                }
            }
        }
        if {$best eq ""} break
        set half $best
    }
    return [concat [lreverse $half] $half]
}

# Sum over the segments of the squared difference between the mean squared distance of
# their elements from the centre and the reference segment's, slot i lying i + 1/2 from
# the centre.
proc cuarel::mirror::spread {half reference} {
    set sums [dict create]
    set counts [dict create]
    set i 0
    foreach net $half {
        if {![dict exists $sums $net]} {
            dict set sums $net 0.0
        }
        dict set sums $net [expr {[dict get $sums $net] + ($i + 0.5) ** 2}]
        dict incr counts $net
        incr i
    }
    set target [expr {[dict get $sums $reference] / [dict get $counts $reference]}]
    set cost 0.0
    dict for {net sum} $sums {
        set cost [expr {$cost + ($sum / [dict get $counts $net] - $target) ** 2}]
    }
    return $cost
}

# Fingers of the row, left to right: {kind drain gate source}, kind active or dummy.
proc cuarel::mirror::fingers {p} {
    set result {}
    set nd [dict get $p nd]
    for {set i 0} {$i < $nd} {incr i} {
        lappend result {dummy S S S}
    }
    set gate [gate $p]
    foreach net [elements $p] {
        lappend result [list active $net $gate S] [list active $net $gate S]
    }
    for {set i 0} {$i < $nd} {incr i} {
        lappend result {dummy S S S}
    }
    return $result
}

# SPICE VIEW

proc cuarel::mirror::spice {params} {
    set p [check $params]
    set model [dict get $cuarel::pair::devices [dict get $p device] model]
    set w [cuarel::geom::um [cuarel::geom::units [dict get $p w]]]
    set l [cuarel::geom::um [cuarel::geom::units [dict get $p l]]]

    set lines [list ".subckt [dict get $p name] [ports $p]"]
    set count [dict create]
    foreach finger [fingers $p] {
        lassign $finger kind drain gate source
        set prefix [expr {$kind eq "dummy" ? "XDUMMY" : "X$drain"}]
        dict incr count $prefix
        lappend lines "${prefix}_[dict get $count $prefix] $drain $gate $source B $model W=$w L=$l"
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# LAYOUT VIEW

# Strip s is centred on x = s * pitch, as in the pair, with strip 0 the left source strip
# of the first element; the diffusion spans y = 0 to w.
proc cuarel::mirror::draw {params {folder .}} {
    set p [check $params]
    set name [dict get $p name]
    set spec [dict get $cuarel::pair::devices [dict get $p device]]
    set g [cuarel::pair::geometry $p]
    set w [dict get $g w]
    set l [dict get $g l]
    set pitch [dict get $g pitch]
    set half [dict get $g half]
    set nets [elements $p]
    set count [llength $nets]
    set nd [dict get $p nd]
    set first [expr {-$nd}]
    set last [expr {2 * $count + $nd}]
    set mid [expr {$w / 2}]

    set hc [expr {[cuarel::rules::get licon.1] / 2}]
    set hp [expr {$hc + [cuarel::rules::get licon.8a]}]
    set lienc [cuarel::rules::get li.5]
    set m1enc [cuarel::rules::get met1.4]
    set hv1 [expr {[cuarel::rules::get via1_area] / 2}]
    set m1via [expr {[cuarel::rules::get via.5a] - [cuarel::rules::get via.4a]}]
    set cdir [cuarel::rules::get licon.5c]
    set endcap [cuarel::rules::get poly.8]
    set up   [list apply {{offset} {expr {$offset}}}]
    set down [list apply {{w offset} {expr {$w - $offset}}} $w]

    # One metal2 track per segment above the row, clear of the source strap.
    set strap_low [expr {min(0, $mid - $hv1)}]
    set strap_high [expr {max($w, $mid + $hv1)}]
    set track_pitch [expr {[cuarel::rules::get via1_area] + [cuarel::rules::get met2.2]}]
    set gap [cuarel::rules::get met2.2]
    if {$strap_high - $strap_low >= [cuarel::geom::units 3]} {
        set gap [cuarel::rules::get met2.3b]
    }
    set track_low [expr {$strap_high + $gap}]
    set tracks [dict create]
    foreach segment [segments $p] {
        set low [expr {$track_low + [dict size $tracks] * $track_pitch}]
        dict set tracks [lindex $segment 0] [expr {$low + $hv1}]
    }
    set x1 [expr {$first * $pitch - $hv1 - $m1via}]
    set x2 [expr {$last * $pitch + $hv1 + $m1via}]

    cuarel::geom::open_cell $name

    # DIFFUSION AND GATES
    rect [dict get $spec diff] [expr {$first * $pitch - $half}] 0 [expr {$last * $pitch + $half}] $w
    for {set s $first} {$s < $last} {incr s} {
        set fx1 [expr {$s * $pitch + $half}]
        set fx2 [expr {$fx1 + $l}]
        rect [dict get $spec magic] $fx1 0 $fx2 $w
        if {$s < 0 || $s >= 2 * $count} {
            rect poly $fx1 $w $fx2 [{*}$up [dict get $g link_high]]
            rect poly $fx1 [expr {-$endcap}] $fx2 0
        } else {
            rect poly $fx1 $w $fx2 [expr {$w + $endcap}]
            rect poly $fx1 [{*}$down [dict get $g link_high]] $fx2 0
        }
    }

    # COMMON GATE: one poly line under the active fingers, contacted under every drain
    rect poly $half [{*}$down [dict get $g link_high]] [expr {2 * $count * $pitch - $half}] \
        [{*}$down [dict get $g link_low]]
    set gate_low [{*}$down [dict get $g contact_high]]
    set gate_high [{*}$down [dict get $g contact_low]]
    for {set e 0} {$e < $count} {incr e} {
        set x [expr {(2 * $e + 1) * $pitch}]
        rect poly [expr {$x - $hp}] [{*}$down [dict get $g bar_high]] [expr {$x + $hp}] [{*}$down [dict get $g bar_low]]
        rect pc [expr {$x - $hc}] $gate_low [expr {$x + $hc}] $gate_high
    }
    rect li [expr {$pitch - $hc - $lienc}] $gate_low [expr {(2 * $count - 1) * $pitch + $hc + $lienc}] $gate_high

    # Without a diode the gate line comes up to metal1 over every gate contact.
    if {![dict get $p diode]} {
        for {set e 0} {$e < $count} {incr e} {
            set x [expr {(2 * $e + 1) * $pitch}]
            rect mcon [expr {$x - $hc}] $gate_low [expr {$x + $hc}] $gate_high
        }
        set gate_m1 [list [expr {$pitch - $hc - [cuarel::rules::get met1.5]}] [expr {$gate_low - $m1enc}] \
            [expr {(2 * $count - 1) * $pitch + $hc + [cuarel::rules::get met1.5]}] [expr {$gate_high + $m1enc}]]
        # A row of one element has one gate contact; its metal1 grows along the line to
        # the least area.
        lassign $gate_m1 gx1 gy1 gx2 gy2
        set height [expr {$gy2 - $gy1}]
        set short [expr {([cuarel::rules::get met1.6] + $height - 1) / $height - ($gx2 - $gx1)}]
        if {$short > 0} {
            set grow [expr {($short + 1) / 2}]
            set gate_m1 [list [expr {$gx1 - $grow}] $gy1 [expr {$gx2 + $grow}] $gy2]
        }
        rect m1 {*}$gate_m1
    }

    # DUMMY GATES, contacted above the row to their outer strips
    set xl [expr {$first * $pitch}]
    set xr [expr {$last * $pitch}]
    foreach x [list $xl $xr] lx1 [list [expr {$xl - $hp}] [expr {2 * $count * $pitch + $half}]] \
            lx2 [list [expr {-$half}] [expr {$xr + $hp}]] {
        rect poly $lx1 [dict get $g link_low] $lx2 [dict get $g link_high]
        rect poly [expr {$x - $hp}] [dict get $g bar_low] [expr {$x + $hp}] [dict get $g bar_high]
        rect pc [expr {$x - $hc}] [dict get $g contact_low] [expr {$x + $hc}] [dict get $g contact_high]
    }

    # STRIPS: contacts, local interconnect, metal1
    for {set s $first} {$s <= $last} {incr s} {
        set x [expr {$s * $pitch}]
        set net S
        if {$s > 0 && $s < 2 * $count && $s % 2 == 1} {
            set net [lindex $nets [expr {($s - 1) / 2}]]
        }
        rect [dict get $spec contact] [expr {$x - $hc}] $cdir [expr {$x + $hc}] [expr {$w - $cdir}]
        rect mcon [expr {$x - $hc}] $cdir [expr {$x + $hc}] [expr {$w - $cdir}]
        set li_low [expr {$cdir - $lienc}]
        set li_high [expr {$w - $cdir + $lienc}]
        if {$s == $first || $s == $last} {
            set li_high [expr {[dict get $g contact_high] + $lienc}]
        }
        if {$net eq "IN"} {
            set li_low $gate_low
        }
        rect li [expr {$x - $hc}] $li_low [expr {$x + $hc}] $li_high
        set mx1 [expr {$x - $hc - $m1enc}]
        set mx2 [expr {$x + $hc + $m1enc}]
        if {$net eq "S"} {
            # Via1 cuts run along the whole source column. With one cut per strip, the
            # source drop moved the ratio of a 5 um wide unit by more than 1 %.
            rect m1 [expr {$x - $hv1}] 0 [expr {$x + $hv1}] $w
            rect via1 [expr {$x - $hv1}] $m1via [expr {$x + $hv1}] [expr {$w - $m1via}]
        } else {
            set yc [dict get $tracks $net]
            rect m1 $mx1 0 $mx2 $yc
            cuarel::pair::via1 $x $yc
        }
    }

    # SOURCE STRAP AND DRAIN TRACKS, all over the whole row
    rect m2 $x1 $strap_low $x2 $strap_high
    dict for {net yc} $tracks {
        rect m2 $x1 [expr {$yc - $hv1}] $x2 [expr {$yc + $hv1}]
    }

    # PORTS on small spots of plain metal away from vias
    set spot 10
    set index 0
    dict for {net yc} $tracks {
        cuarel::geom::pin $net m2 $x1 [expr {$yc - $spot / 2}] [expr {$x1 + $spot}] [expr {$yc + $spot / 2}] [incr index]
    }
    if {![dict get $p diode]} {
        lassign $gate_m1 gx1 gy1
        cuarel::geom::pin G m1 $gx1 $gy1 [expr {$gx1 + $spot}] [expr {$gy1 + $spot}] [incr index]
    }
    set xs [expr {$count * $pitch + $half + 2}]
    cuarel::geom::pin S m2 $xs [expr {$mid - $spot / 2}] [expr {$xs + $spot}] [expr {$mid + $spot / 2}] [incr index]

    # BODY
    cuarel::ring::around [lindex [dict get $spec rings] end] [incr index]

    select clear
    cuarel::geom::save $name $folder
    return $name
}
