# Bias block of the oscillator: the ICTRL diode, the switches that pass its gate voltage to NB
# or hold NB at VSS, and the VCM divider with its decoupling.

source [file join [file dirname [info script]] ota.tcl]

namespace eval cuarel::bias {
    namespace import ::cuarel::geom::rect
    variable name cuarel_bias
    variable ports {ICTRL EN NB VCM VDD VSS}

    # Nets of each primitive's ports
    variable nets {
        diode  {DBASE ICTRL G ICTRL S VSS B VSS}
        series {DBASE ICTRL G EN S NB B VSS}
        off    {D0 ICTRL DBASE NB G ENB S VSS B VSS}
        invn   {DBASE ENB G EN S VSS B VSS}
        invp   {DBASE ENB G EN S VDD B VDD}
        upper  {DBASE VDD G VDD S VCM B VSS}
        lower  {DBASE VCM G VCM S VSS B VSS}
        decap  {DBASE VSS G VCM S VSS B VSS}
    }

    # Ports of the upper row that reach the channel below it: left or right for a drain track
    # led out past the ring, inside for a via on the gate line or the source strap.
    variable routes {
        INVP   {DBASE left G inside S inside}
        INVN   {DBASE left G inside}
        OFF    {D0 left DBASE right G inside}
        SERIES {DBASE left G inside S inside}
    }

    # Port columns, inner first
    variable left_columns {VCM VDD}
    variable right_columns {VSS NB ICTRL EN}

    # Layout spacings (internal units)
    variable column_width 80        ;# metal3 column 0.4
    variable column_pitch 160
    variable column_gap 150         ;# primitives to first column
    variable row_gap 400            ;# between primitives of a row
    variable stack_gap 200          ;# middle row to top row
    variable lead 100               ;# ring edge to a drain riser
    variable track_pitch 90         ;# metal2 tracks of the channel
    variable channel_margin 60      ;# capacitor to the first track, last track to the middle row
}

proc cuarel::bias::defaults {} {
    return {
        diode_w 0.42 diode_l 0.5 diode_nf 4 diode_units 16 row_units 8
        switch_w 2 switch_l 0.15 switch_nf 4
        inverter_n_w 0.42 inverter_p_w 0.84 inverter_l 0.15 inverter_nf 4
        upper_w 5.5 upper_l 0.5 lower_w 0.42 lower_l 4 divider_nf 4
        decap_w 5 decap_l 4 decap_nf 4 decap_units 9 decap_row_units 3
        nd 1
    }
}

# Parameter check; returns the completed dict with the row counts of the diode and the
# capacitor, or raises an error that starts with "bias:".
proc cuarel::bias::check {params} {
    set p [cuarel::geom::params bias [defaults] $params [dict keys [defaults]]]
    foreach key {diode_units row_units decap_units decap_row_units} {
        if {![regexp {^[1-9][0-9]{0,3}$} [dict get $p $key]]} {
            error "bias: $key must be a positive integer (got [dict get $p $key])"
        }
    }
    lassign [rows_of "a diode" [dict get $p diode_units] [dict get $p row_units]] rows row
    dict set p rows $rows
    dict set p row $row
    lassign [rows_of "a capacitor" [dict get $p decap_units] [dict get $p decap_row_units]] rows row
    dict set p decap_rows $rows
    dict set p decap_row $row

    dict for {part sub} [parts $p] {
        if {[catch {cuarel::mirror::check $sub} message]} {
            regsub {^[a-z]+: } $message {} message
            error "bias: $part: $message"
        }
    }
    return $p
}

# Rows of a part of units segments, at most row to a row: {rows units_per_row}
proc cuarel::bias::rows_of {what units row} {
    if {$units <= $row} {
        return [list 1 $units]
    }
    if {$units % $row} {
        error "bias: $what of $units units is not a whole number of rows of $row units"
    }
    list [expr {$units / $row}] $row
}

# Mirror-row parameters of every primitive; single devices are base segments.
proc cuarel::bias::parts {p} {
    set nd [dict get $p nd]
    set single [list bits 0 base 1 diode 0 nd $nd]
    dict create \
        diode [list device nfet_01v8_lvt w [dict get $p diode_w] l [dict get $p diode_l] \
            nf [dict get $p diode_nf] bits 0 base [dict get $p row] diode 0 nd $nd] \
        series [list device nfet_01v8 w [dict get $p switch_w] l [dict get $p switch_l] \
            nf [dict get $p switch_nf] {*}$single] \
        off [list device nfet_01v8 w [dict get $p switch_w] l [dict get $p switch_l] \
            nf [dict get $p switch_nf] bits 1 base 1 diode 0 nd $nd] \
        invn [list device nfet_01v8 w [dict get $p inverter_n_w] l [dict get $p inverter_l] \
            nf [dict get $p inverter_nf] {*}$single] \
        invp [list device pfet_01v8 w [dict get $p inverter_p_w] l [dict get $p inverter_l] \
            nf [dict get $p inverter_nf] {*}$single] \
        upper [list device nfet_01v8_lvt w [dict get $p upper_w] l [dict get $p upper_l] \
            nf [dict get $p divider_nf] {*}$single] \
        lower [list device nfet_01v8_lvt w [dict get $p lower_w] l [dict get $p lower_l] \
            nf [dict get $p divider_nf] {*}$single] \
        decap [list device nfet_01v8_lvt w [dict get $p decap_w] l [dict get $p decap_l] \
            nf [dict get $p decap_nf] bits 0 base [dict get $p decap_row] diode 0 nd $nd]
}

# Instances as {instance part}: the diode rows, the switches and inverter, the divider, then
# the capacitor rows.
proc cuarel::bias::instances {p} {
    set result {}
    for {set r 1} {$r <= [dict get $p rows]} {incr r} {
        lappend result [list DIODE$r diode]
    }
    lappend result {SERIES series} {OFF off} {INVN invn} {INVP invp} {LOWER lower} {UPPER upper}
    for {set r 1} {$r <= [dict get $p decap_rows]} {incr r} {
        lappend result [list DECAP$r decap]
    }
    return $result
}

# SPICE VIEW
# One flat subcircuit of every finger, named INSTANCE_FINGER, as in the OTAs.
proc cuarel::bias::spice {params} {
    variable name
    variable ports
    variable nets
    set p [check $params]
    set parts [parts $p]
    set lines [list ".subckt $name $ports"]
    foreach instance [instances $p] {
        lassign $instance label part
        set map [dict get $nets $part]
        lappend lines {*}[cuarel::geom::fingers [cuarel::mirror::spice [dict get $parts $part]] $label $map]
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# LAYOUT VIEW

# Row features in the primitive's own coordinates: metal2 ends, outer source strips,
# ring sides (left, right, bottom, top), the gate via and the strap centre.
proc cuarel::bias::frame {sub info} {
    set p [cuarel::mirror::check $sub]
    set g [cuarel::pair::geometry $p]
    set pitch [dict get $g pitch]
    set count [llength [cuarel::mirror::elements $p]]
    set nd [dict get $p nd]
    set hv [expr {[cuarel::rules::get via1_area] / 2}]
    set m1via [expr {[cuarel::rules::get via.5a] - [cuarel::rules::get via.4a]}]
    set first [expr {-$nd * $pitch}]
    set last [expr {(2 * $count + $nd) * $pitch}]
    set well [expr {[dict get $p device] eq "pfet_01v8" ? [cuarel::rules::get difftap.10] : 0}]
    lassign [dict get $info bbox] x1 y1 x2 y2
    lassign [dict get $info G] gx gy
    lassign [dict get $info S] sx sy

    # A source strap over 3 um high keeps other metal2 met2.3b away, so the gate via then
    # drops below the gate line's centre, its metal1 still on the line.
    set gate_y [expr {$gy - 5 + [cuarel::rules::get licon.1] / 2 + [cuarel::rules::get met1.4]}]
    set strap_low [expr {min(0, $sy - $hv)}]
    set strap_high [expr {max([dict get $g w], $sy + $hv)}]
    if {$strap_high - $strap_low >= [cuarel::geom::units 3]} {
        set gate_y [expr {$strap_low - [cuarel::rules::get met2.3b] - [cuarel::rules::get via2_area] / 2}]
    }
    dict create w [dict get $g w] hv $hv \
        left [expr {$first - $hv - $m1via}] right [expr {$last + $hv + $m1via}] \
        strips [list $first $last] \
        ring [list [expr {$x1 + $well}] [expr {$x2 - $well}] [expr {$y1 + $well}] [expr {$y2 - $well}]] \
        gate [list [expr {$gx - 5 + [cuarel::rules::get met1.5] + $hv}] $gate_y] \
        strap $sy
}

# Metal2 stub at height y from x to the net's column, with a via2 there
proc cuarel::bias::stub {net x y} {
    variable column
    variable reach
    cuarel::geom::stub [dict get $column $net] $x $y
    dict lappend reach $net $y
}

# Metal1 from a ring side at height y to the net's column, with a stack there
proc cuarel::bias::tie {net x y} {
    variable column
    variable reach
    cuarel::geom::tie [dict get $column $net] $x $y
    dict lappend reach $net $y
}

# Via1 on a row's gate line at (x, y)
proc cuarel::bias::gate_via {x y} {
    cuarel::geom::via1 $x $y x x
}

# Metal1 from the outer source strips to the ring sides, so that S is B
proc cuarel::bias::bond {frame dx dy} {
    set hv [dict get $frame hv]
    set half [expr {[cuarel::ring::width] / 2}]
    lassign [dict get $frame strips] first last
    lassign [dict get $frame ring] rx1 rx2
    set w [dict get $frame w]
    rect m1 [expr {$rx1 + $half + $dx}] $dy [expr {$first + $hv + $dx}] [expr {$w + $dy}]
    rect m1 [expr {$last - $hv + $dx}] $dy [expr {$rx2 - $half + $dx}] [expr {$w + $dy}]
}

# Tracks of the channel: nets packed left to right, each net's span from its risers to its
# column; returns net -> track index.
proc cuarel::bias::pack {spans} {
    set ends {}
    set result {}
    set clear [expr {2 * [cuarel::rules::get met2.2] + [cuarel::rules::get via2_area]}]
    foreach net [lsort -integer -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]] {
        lassign [dict get $spans [lindex $net 0]] low high
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $clear > $low} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        dict set result [lindex $net 0] $track
    }
    return $result
}

# Draws the primitives into folder, then the block; saves the block there and returns its name.
proc cuarel::bias::draw {params {folder .}} {
    variable name
    variable ports
    variable nets
    variable routes
    variable left_columns
    variable right_columns
    variable column_width
    variable column_pitch
    variable column_gap
    variable row_gap
    variable stack_gap
    variable lead
    variable track_pitch
    variable channel_margin
    variable column
    variable reach
    set p [check $params]
    set parts [parts $p]

    # PRIMITIVES
    # The diode rows are the OTA tail's cell, so the OTAs' record of what each folder holds
    # is shared; drawing a row again would change it under an OTA placed before.
    namespace upvar ::cuarel::ota drawn drawn
    set cells [dict create]
    set info [dict create]
    set frames [dict create]
    dict for {part sub} $parts {
        set cell [dict get [cuarel::mirror::check $sub] name]
        set key [file join $folder $cell]
        if {![dict exists $drawn $key]} {
            cuarel::mirror::draw $sub $folder
            set pins [cuarel::mirror::ports [cuarel::mirror::check $sub]]
            dict set drawn $key [cuarel::ota::survey $cell $pins]
        }
        dict set cells $part $cell
        dict set info $part [dict get $drawn $key]
        dict set frames $part [frame $sub [dict get $drawn $key]]
    }
    set bbox [list apply {{info part} {dict get $info $part bbox}} $info]
    set width [list apply {{info part} {
        lassign [dict get $info $part bbox] x1 y1 x2
        expr {$x2 - $x1}
    }} $info]
    set kinds [dict create {*}[concat {*}[instances $p]]]
    set labels [list apply {{kinds part} {dict keys [dict filter $kinds value $part]}} $kinds]

    cuarel::geom::open_cell $name
    ::magic::addpath $folder
    set column [dict create]
    set reach [dict create]
    set ring [cuarel::ring::width]
    set half_ring [expr {$ring / 2}]
    set strap [cuarel::rules::get via1_area]
    set hw [expr {$column_width / 2}]

    # PLACEMENT, X: the capacitor rows span the block from x = 0. Above them the middle row
    # holds the divider's lower diode at the left end and the switches and inverter at the
    # right end, and the top row the divider's upper diode at the left end and the diode
    # rows at the right end. The port columns stand beside these two rows and run down over
    # the capacitor's ends, so that the block is no wider than a capacitor row.
    set switches {series off invn invp}
    set middle_width [{*}$width lower]
    foreach part $switches {
        incr middle_width [expr {$row_gap + [{*}$width $part]}]
    }
    set top_width [expr {[{*}$width upper] + $row_gap + [{*}$width diode]}]
    set left [expr {$column_gap + ([llength $left_columns] - 1) * $column_pitch + $hw}]
    set margin [expr {$column_gap + ([llength $right_columns] - 1) * $column_pitch + $hw}]
    set right [expr {max([{*}$width decap] - $margin, $left + $middle_width, $left + $top_width)}]

    set offsets [dict create]
    lassign [{*}$bbox decap] dx1 dy1 dx2 dy2
    set decap_pitch [expr {$dy2 - $dy1 - $ring}]
    for {set r 1} {$r <= [dict get $p decap_rows]} {incr r} {
        dict set offsets DECAP$r [list [expr {-$dx1}] [expr {($r - 1) * $decap_pitch - $dy1}]]
    }
    set middle LOWER
    dict set offsets LOWER [list [expr {$left - [lindex [{*}$bbox lower] 0]}] {}]
    set x $right
    foreach part $switches {
        lassign [{*}$bbox $part] x1 y1 x2
        foreach label [{*}$labels $part] {
            dict set offsets $label [list [expr {$x - $x2}] {}]
            lappend middle $label
        }
        set x [expr {$x - ($x2 - $x1) - $row_gap}]
    }
    set top [concat UPPER [{*}$labels diode]]
    dict set offsets UPPER [list [expr {$left - [lindex [{*}$bbox upper] 0]}] {}]
    foreach label [{*}$labels diode] {
        dict set offsets $label [list [expr {$right - [lindex [{*}$bbox diode] 2]}] {}]
    }

    set index 0
    foreach net $left_columns {
        dict set column $net [expr {$left - $column_gap - $index * $column_pitch}]
        incr index
    }
    set index 0
    foreach net $right_columns {
        dict set column $net [expr {$right + $column_gap + $index * $column_pitch}]
        incr index
    }

    # CHANNEL between the capacitor and the middle row: risers of the middle row as
    # {label port net x y}, y in the primitive's own coordinates
    set risers {}
    dict for {label route} $routes {
        set part [dict get $kinds $label]
        set frame [dict get $frames $part]
        lassign [dict get $offsets $label] dx
        lassign [{*}$bbox $part] x1 y1 x2
        dict for {port how} $route {
            set net [dict get $nets $part $port]
            lassign [dict get $info $part $port] px py
            switch $how {
                left {lappend risers [list $label $port $net [expr {$x1 - $lead + $dx}] $py]}
                right {lappend risers [list $label $port $net [expr {$x2 + $lead + $dx}] $py]}
                inside {
                    if {$port eq "G"} {
                        lassign [dict get $frame gate] gx gy
                        lappend risers [list $label $port $net [expr {$gx + $dx}] $gy]
                    } else {
                        set sx [expr {[dict get $frame right] - 2 * $strap}]
                        lappend risers [list $label $port $net [expr {$sx + $dx}] [dict get $frame strap]]
                    }
                }
            }
        }
    }
    set spans [dict create]
    foreach riser $risers {
        lassign $riser label port net x
        set xs [list $x]
        if {[dict exists $column $net]} {
            lappend xs [dict get $column $net]
        }
        if {[dict exists $spans $net]} {
            lappend xs {*}[dict get $spans $net]
        }
        dict set spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set tracks [pack $spans]
    set count [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]

    # PLACEMENT, Y: the middle row's rings stand on one line above the channel, the top row's
    # on one line above the middle row
    set floor [expr {$dy2 - $dy1 + ([dict get $p decap_rows] - 1) * $decap_pitch}]
    set channel [expr {$floor + $channel_margin + $strap / 2}]
    set base [expr {$channel + ($count - 1) * $track_pitch + $strap / 2 + $channel_margin}]
    set ceiling $base
    foreach label $middle {
        lassign [dict get $offsets $label] dx
        lassign [{*}$bbox [dict get $kinds $label]] x1 y1 x2 y2
        dict set offsets $label [list $dx [expr {$base - $y1}]]
        set ceiling [expr {max($ceiling, $base - $y1 + $y2)}]
    }
    set base [expr {$ceiling + $stack_gap}]
    set row_pitch [expr {[lindex [{*}$bbox diode] 3] - [lindex [{*}$bbox diode] 1] - $ring}]
    foreach label $top {
        lassign [dict get $offsets $label] dx
        set dy [expr {$base - [lindex [{*}$bbox [dict get $kinds $label]] 1]}]
        if {[regexp {^DIODE([0-9]+)$} $label -> r]} {
            incr dy [expr {($r - 1) * $row_pitch}]
        }
        dict set offsets $label [list $dx $dy]
    }
    dict for {label offset} $offsets {
        cuarel::geom::place [dict get $cells [dict get $kinds $label]] $label {*}$offset
    }

    # Port centre of a placed instance
    set at [list apply {{info offsets label part port} {
        lassign [dict get $info $part $port] x y
        lassign [dict get $offsets $label] dx dy
        list [expr {$x + $dx}] [expr {$y + $dy}]
    }} $info $offsets]

    # DIVIDER straight to the left columns
    lassign [dict get $offsets UPPER] dx dy
    set frame [dict get $frames upper]
    lassign [{*}$at UPPER upper DBASE] x y
    stub VDD $x $y
    lassign [dict get $frame gate] gx gy
    gate_via [expr {$gx + $dx}] [expr {$gy + $dy}]
    stub VDD [expr {$gx + $dx}] [expr {$gy + $dy}]
    lassign [{*}$at UPPER upper S] x y
    stub VCM $x $y

    lassign [dict get $offsets LOWER] dx dy
    set frame [dict get $frames lower]
    lassign [{*}$at LOWER lower DBASE] x y
    stub VCM $x $y
    lassign [dict get $frame gate] gx gy
    gate_via [expr {$gx + $dx}] [expr {$gy + $dy}]
    stub VCM [expr {$gx + $dx}] [expr {$gy + $dy}]

    # CAPACITOR ROWS: a metal2 strap under each whole gate line, via1 at every gate contact,
    # from its last contact to the VCM column; each source sheet to the VSS column, and each
    # drain track onto its source sheet at the right end
    set frame [dict get $frames decap]
    set sub [cuarel::mirror::check [dict get $parts decap]]
    set pitch [dict get [cuarel::pair::geometry $sub] pitch]
    set elements [llength [cuarel::mirror::elements $sub]]
    lassign [dict get $frame gate] - gy
    foreach label [{*}$labels decap] {
        lassign [dict get $offsets $label] dx dy
        for {set e 0} {$e < $elements} {incr e} {
            gate_via [expr {(2 * $e + 1) * $pitch + $dx}] [expr {$gy + $dy}]
        }
        stub VCM [expr {(2 * $elements - 1) * $pitch + $dx}] [expr {$gy + $dy}]
        lassign [{*}$at $label decap S] x y
        stub VSS $x $y
        lassign [{*}$at $label decap DBASE] - y
        set x [expr {[dict get $frame right] + $dx}]
        rect m2 [expr {$x - $strap}] [expr {[dict get $frame w] - $strap + $dy}] $x $y
    }

    # RINGS: every source on its body net joins its ring. Each ring of the middle row on VSS
    # comes down across the channel to the capacitor's, and the upper diode's down to the
    # lower diode's; the diode rows and the capacitor rows share their walls.
    dict for {label part} $kinds {
        if {[dict get $nets $part S] eq [dict get $nets $part B]} {
            bond [dict get $frames $part] {*}[dict get $offsets $label]
        }
    }
    set ring_top [list apply {{frames kinds offsets label} {
        lassign [dict get $frames [dict get $kinds $label] ring] - - - y2
        expr {$y2 + [lindex [dict get $offsets $label] 1]}
    }} $frames $kinds $offsets]
    set bridge [cuarel::geom::units 0.5]
    set below [lindex [{*}$labels decap] end]
    foreach {label under} [concat {*}[lmap label $middle {list $label $below}] UPPER LOWER] {
        set part [dict get $kinds $label]
        if {[dict get $nets $part B] ne "VSS"} {
            continue
        }
        lassign [dict get $offsets $label] dx dy
        lassign [dict get $frames $part ring] rx1 rx2 ry1
        set x [expr {($rx1 + $rx2) / 2 + $dx}]
        rect m1 [expr {$x - $bridge / 2}] [expr {[{*}$ring_top $under] - $half_ring}] \
            [expr {$x + $bridge / 2}] [expr {$ry1 + $dy + $half_ring}]
    }

    # DIODE ROWS straight to the right columns
    set frame [dict get $frames diode]
    foreach label [{*}$labels diode] {
        lassign [dict get $offsets $label] dx dy
        lassign [{*}$at $label diode S] x y
        stub VSS $x $y
        lassign [dict get $frame ring] rx1 rx2
        tie VSS [expr {$rx2 - $half_ring + $dx}] $y
        lassign [{*}$at $label diode DBASE] x y
        stub ICTRL $x $y
        lassign [dict get $frame gate] gx gy
        gate_via [expr {$gx + $dx}] [expr {$gy + $dy}]
        stub ICTRL [expr {$gx + $dx}] [expr {$gy + $dy}]
    }

    # MIDDLE ROW to the channel
    foreach riser $risers {
        lassign $riser label port net x y
        set part [dict get $kinds $label]
        lassign [dict get $offsets $label] dx dy
        set y [expr {$y + $dy}]
        set frame [dict get $frames $part]
        switch [dict get $routes $label $port] {
            left {cuarel::geom::wire m2 $strap [expr {[dict get $frame left] + $dx}] $y $x $y}
            right {cuarel::geom::wire m2 $strap [expr {[dict get $frame right] + $dx}] $y $x $y}
            inside {
                if {$port eq "G"} {
                    gate_via $x $y
                }
            }
        }
        set ty [expr {$channel + [dict get $tracks $net] * $track_pitch}]
        cuarel::geom::via2 $x $y x
        cuarel::geom::land3 $x $y
        cuarel::geom::wire m3 [cuarel::rules::get met3.1] $x $y $x $ty
        cuarel::geom::via2 $x $ty x
        cuarel::geom::land3 $x $ty
    }

    # CHANNEL TRACKS, each net's from its risers to its column
    dict for {net span} $spans {
        set ty [expr {$channel + [dict get $tracks $net] * $track_pitch}]
        lassign $span low high
        cuarel::geom::wire m2 $strap $low $ty $high $ty
        if {[dict exists $column $net]} {
            set cx [dict get $column $net]
            cuarel::geom::via2 $cx $ty x
            cuarel::geom::land3 $cx $ty
            dict lappend reach $net $ty
        } else {
            set x [expr {$low + $strap}]
            box values ${x}i [expr {$ty - 5}]i [expr {$x + 10}]i [expr {$ty + 5}]i
            label $net c m2
        }
    }

    # METAL3 COLUMNS from the block's lower edge, so that the level above can extend them
    # straight down, to half a width past their highest landing
    set bottom [tcl::mathfunc::min {*}[lmap {label offset} $offsets {
        expr {[lindex [{*}$bbox [dict get $kinds $label]] 1] + [lindex $offset 1]}
    }]]
    set spot 10
    set index 0
    foreach net $ports {
        set cx [dict get $column $net]
        set high [expr {max([tcl::mathfunc::max {*}[dict get $reach $net]] + $hw, $bottom + 4 * $column_width)}]
        rect m3 [expr {$cx - $hw}] $bottom [expr {$cx + $hw}] $high
        set y [expr {$bottom + $spot}]
        cuarel::geom::pin $net m3 [expr {$cx - $spot / 2}] $y [expr {$cx + $spot / 2}] [expr {$y + $spot}] [incr index]
    }

    select clear
    cuarel::geom::save $name $folder
    return $name
}
