# Dead-zone limiter of cuarel_taco, drawn from the primitives as the OTAs are.

source [file join [file dirname [info script]] ota.tcl]

namespace eval cuarel::limiter {
    namespace import ::cuarel::geom::rect
    variable ports {IN VCM NB VDD VSS}

    # Metal3 columns as {side index}, index 0 next to the stack. VCM and D1 share a column,
    # VCM below the pair and D1 from the pair's top drain strap up.
    variable columns {
        VCM {L 0} D1 {L 0} D2 {L 1} Y {L 2} IN {L 3}
        VSS {R 0} NB {R 1} PB {R 2} VDD {R 3}
    }

    # Layout spacings (internal units)
    variable column_width 80        ;# metal3 column 0.4
    variable column_pitch 160
    variable column_gap 150         ;# stack edge to first column
    variable side_gap 80            ;# pair and output rings to the rows' ring
    variable source_gap 160         ;# rows' ring to source n-well

    # Draw state: column x and via2 heights by net
    variable column {}
    variable reach {}
}

proc cuarel::limiter::defaults {} {
    return {
        pair_w 3.75 pair_l 0.35 pair_nf 4
        tail_w 0.42 tail_l 0.5 tail_nf 4 tail_units 32 reference_units 24 row_units 8
        source_w 4 source_l 0.5 source_nf 8
        rectifier_w 0.42 rectifier_l 0.18 rectifier_nf 4
        output_w 1 output_l 0.18 output_nf 4
        nd 1 name cuarel_limiter
    }
}

# Parameter check; returns the completed dict with the row counts, or raises an error that
# starts with "limiter:".
proc cuarel::limiter::check {params} {
    set p [cuarel::geom::params limiter [defaults] $params [dict keys [defaults]]]
    set name [dict get $p name]
    if {![regexp {^cuarel_[a-z0-9_]+$} $name]} {
        error "limiter: name must be cuarel_ and lower-case letters, digits or _ (got $name)"
    }

    foreach key {tail_units reference_units row_units} {
        if {![regexp {^[1-9][0-9]{0,3}$} [dict get $p $key]]} {
            error "limiter: $key must be a positive integer (got [dict get $p $key])"
        }
    }
    set row [dict get $p row_units]
    foreach part {tail reference} {
        set units [dict get $p ${part}_units]
        if {$units % $row} {
            error "limiter: a $part of $units units is not a whole number of rows of $row units"
        }
        dict set p ${part}_rows [expr {$units / $row}]
    }

    dict for {part sub} [parts $p] {
        if {[catch {cuarel::[generator $part]::check $sub} message]} {
            regsub {^[a-z]+: } $message {} message
            error "limiter: $part: $message"
        }
    }
    return $p
}

proc cuarel::limiter::generator {part} {
    expr {$part eq "pair" ? "pair" : "mirror"}
}

# Parameters of the five primitives. The tail and reference rows are one cell, the OTAs'
# tail row.
proc cuarel::limiter::parts {p} {
    set nd [dict get $p nd]
    set size [list apply {{p part} {
        list w [dict get $p ${part}_w] l [dict get $p ${part}_l] nf [dict get $p ${part}_nf]
    }} $p]
    dict create \
        pair [concat {style id device nfet_01v8_lvt} [{*}$size pair] nd $nd ring p] \
        tail [concat {device nfet_01v8_lvt} [{*}$size tail] bits 0 base [dict get $p row_units] diode 0 nd $nd] \
        source [concat {device pfet_01v8} [{*}$size source] bits 1 base 1 diode 1 nd $nd] \
        rectifier [concat {device pfet_01v8} [{*}$size rectifier] bits 4 base 1 diode 1 nd $nd] \
        output [concat {device nfet_01v8_lvt} [{*}$size output] bits 1 diode 1 nd $nd]
}

# Instances of the stack, bottom first: {instance part nets}, nets mapping the primitive's
# ports onto the limiter's. Each rectifier's output segments are joined into one net.
proc cuarel::limiter::instances {p} {
    set result {}
    for {set r 1} {$r <= [dict get $p reference_rows]} {incr r} {
        lappend result [list REFERENCE$r tail {DBASE PB G NB S VSS B VSS}]
    }
    for {set r 1} {$r <= [dict get $p tail_rows]} {incr r} {
        lappend result [list TAIL$r tail {DBASE T G NB S VSS B VSS}]
    }
    lappend result \
        {PAIR pair {DA D1 DB D2 GA IN GB VCM S T B VSS}} \
        {OUTPUT output {IN Y D0 IN S VSS B VSS}} \
        {SOURCE source {IN PB D0 D1 DBASE D2 S VDD B VDD}} \
        {RECTIFIER1 rectifier {IN D1 D0 Y D1 Y D2 Y D3 Y DBASE Y S VDD B VDD}} \
        {RECTIFIER2 rectifier {IN D2 D0 IN D1 IN D2 IN D3 IN DBASE IN S VDD B VDD}}
    return $result
}

# SPICE VIEW
# One flat subcircuit of every finger, named INSTANCE_FINGER, on the limiter's nets.
proc cuarel::limiter::spice {params} {
    variable ports
    set p [check $params]
    set parts [parts $p]
    set lines [list ".subckt [dict get $p name] $ports"]
    foreach instance [instances $p] {
        lassign $instance label part map
        set text [cuarel::[generator $part]::spice [dict get $parts $part]]
        lappend lines {*}[cuarel::geom::fingers $text $label $map]
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# LAYOUT VIEW

# Draws a primitive into folder once and returns {cell survey}. The registry is the OTAs',
# so that a row both blocks use is drawn once a folder; the survey is taken again because
# the OTA's holds only the ports it wires.
proc cuarel::limiter::primitive {part sub folder} {
    set generator [generator $part]
    set p [cuarel::${generator}::check $sub]
    set cell [dict get $p name]
    set ports [expr {$generator eq "pair" ? $cuarel::pair::ports : [cuarel::mirror::ports $p]}]
    set key [file join $folder $cell]
    if {![dict exists $cuarel::ota::drawn $key]} {
        cuarel::${generator}::draw $sub $folder
    }
    dict set cuarel::ota::drawn $key [cuarel::ota::survey $cell $ports]
    list $cell [dict get $cuarel::ota::drawn $key]
}

# Centre of a mirror row in its own coordinates; the row is symmetric about it.
proc cuarel::limiter::row_centre {sub} {
    set p [cuarel::mirror::check $sub]
    expr {[llength [cuarel::mirror::elements $p]] * [dict get [cuarel::pair::geometry $p] pitch]}
}

# Metal2 stub at height y from x to the net's column, with a via2 there moved by shift
# along y
proc cuarel::limiter::stub {net x y {shift 0}} {
    variable column
    variable reach
    cuarel::geom::stub [dict get $column $net] $x $y $shift
    dict lappend reach $net [expr {$y + $shift}]
}

# Metal1 from a ring's side at height y to the net's column, with a stack there
proc cuarel::limiter::tie {net x y} {
    variable column
    variable reach
    cuarel::geom::tie [dict get $column $net] $x $y
    dict lappend reach $net $y
}

# Draws the primitives into folder, then the limiter; saves NAME.mag there and returns NAME.
proc cuarel::limiter::draw {params {folder .}} {
    variable ports
    variable columns
    variable column_width
    variable column_pitch
    variable column_gap
    variable side_gap
    variable source_gap
    variable column
    variable reach
    set p [check $params]
    set name [dict get $p name]
    set parts [parts $p]

    # PRIMITIVES
    set cells [dict create]
    set info [dict create]
    dict for {part sub} $parts {
        lassign [primitive $part $sub $folder] cell survey
        dict set cells $part $cell
        dict set info $part $survey
    }

    cuarel::geom::open_cell $name
    ::magic::addpath $folder

    # PLACEMENT
    # Reference rows at the bottom and tail rows above them share their rings, and so do the
    # two rectifiers. The pair stands left of the tail rows, the output mirror left of the
    # reference rows, and the source and rectifiers lie above. Rings of different cells stand
    # apart, because Magic refuses contacts that partially overlap between subcells.
    set ring [cuarel::ring::width]
    set well [cuarel::rules::get difftap.10]
    set instances [instances $p]
    set parts_of [dict create]
    foreach instance $instances {
        dict set parts_of [lindex $instance 0] [lindex $instance 1]
    }
    set references [dict get $p reference_rows]
    set rows [expr {$references + [dict get $p tail_rows]}]
    set offsets [dict create]
    lassign [dict get $info tail bbox] rx1 ry1 rx2 ry2
    set row_pitch [expr {$ry2 - $ry1 - $ring}]
    for {set r 0} {$r < $rows} {incr r} {
        dict set offsets [lindex $instances $r 0] [list 0 [expr {$r * $row_pitch}]]
    }
    set stack_top [expr {$ry2 + ($rows - 1) * $row_pitch}]

    lassign [dict get $info output bbox] ox1 oy1 ox2 oy2
    dict set offsets OUTPUT [list [expr {$rx1 - $side_gap - $ox2}] [expr {$ry1 - $oy1}]]
    set output_top [expr {$ry1 + $oy2 - $oy1}]
    lassign [dict get $info pair bbox] px1 py1 px2 py2
    set tail_low [expr {$ry1 + $references * $row_pitch}]
    set dy [expr {max(($tail_low + $stack_top - $py1 - $py2) / 2, $output_top + $side_gap - $py1)}]
    dict set offsets PAIR [list [expr {$rx1 - $side_gap - $px2}] $dy]
    set top [expr {max($stack_top, $py2 + $dy)}]

    set middle [expr {($rx1 - $side_gap - max($px2 - $px1, $ox2 - $ox1) + $rx2) / 2}]
    lassign [dict get $info source bbox] x1 y1 x2 y2
    set dy [expr {$top + $source_gap - $y1}]
    dict set offsets SOURCE [list [expr {$middle - ($x1 + $x2) / 2}] $dy]
    set top [expr {$y2 + $dy}]
    lassign [dict get $info rectifier bbox] x1 y1 x2 y2
    set dx [expr {$middle - ($x1 + $x2) / 2}]
    dict set offsets RECTIFIER1 [list $dx [expr {$top - $y1}]]
    dict set offsets RECTIFIER2 [list $dx [expr {$top + $y2 - 2 * $y1 - $ring - 2 * $well}]]

    set left $rx1
    set right $rx2
    set bottom $ry1
    foreach instance $instances {
        lassign $instance label part
        lassign [dict get $info $part bbox] x1 y1 x2 y2
        lassign [dict get $offsets $label] dx dy
        cuarel::geom::place [dict get $cells $part] $label $dx $dy
        set left [expr {min($left, $x1 + $dx)}]
        set right [expr {max($right, $x2 + $dx)}]
        set bottom [expr {min($bottom, $y1 + $dy)}]
    }

    # COLUMNS, and T's in the gap between the pair and the tail rows
    set column [dict create T [expr {$rx1 - $side_gap / 2}]]
    set reach [dict create]
    dict for {net place} $columns {
        lassign $place side index
        set offset [expr {$column_gap + $index * $column_pitch}]
        dict set column $net [expr {$side eq "L" ? $left - $offset : $right + $offset}]
    }

    # Port centre of a placed instance
    set at [list apply {{info offsets parts label port} {
        lassign [dict get $info [dict get $parts $label] $port] x y
        lassign [dict get $offsets $label] dx dy
        list [expr {$x + $dx}] [expr {$y + $dy}]
    }} $info $offsets $parts_of]

    # Middle of the right side of a placed instance's ring
    set ring_x [list apply {{info offsets parts ring well label} {
        set part [dict get $parts $label]
        lassign [dict get $info $part bbox] x1 y1 x2
        lassign [dict get $offsets $label] dx
        set inset [expr {$part in {source rectifier} ? $well : 0}]
        expr {$x2 + $dx - $inset - $ring / 2}
    }} $info $offsets $parts_of $ring $well]

    # ROWS
    # The gate line is symmetric about the row's centre; its via1 sits at the right end, the
    # mirror image of the OTA's.
    set hc [expr {[cuarel::rules::get licon.1] / 2}]
    set gate_half [expr {$hc + [cuarel::rules::get met1.4]}]
    set half_via [expr {[cuarel::rules::get via1_area] / 2}]
    set row_centre [row_centre [dict get $parts tail]]
    foreach instance [lrange $instances 0 $rows-1] {
        lassign $instance label part map
        lassign [{*}$at $label S] x y
        stub VSS $x $y
        tie VSS [{*}$ring_x $label] $y
        lassign [{*}$at $label DBASE] x y
        stub [dict get $map DBASE] $x $y
        lassign [{*}$at $label G] x y
        set x [expr {2 * $row_centre - ($x - 5 + [cuarel::rules::get met1.5] + $half_via)}]
        set y [expr {$y - 5 + $gate_half}]
        cuarel::geom::via1 $x $y x x
        stub NB $x $y
    }

    # BODY of the pair and the output mirror: metal1 from their rings to the rows' ring
    foreach label {PAIR OUTPUT} {
        lassign [dict get $info [dict get $parts_of $label] bbox] x1 y1 x2 y2
        lassign [dict get $offsets $label] dx dy
        rect m1 [expr {$x2 + $dx - $ring / 2}] [expr {$y1 + $dy}] [expr {$rx1 + $ring / 2}] [expr {$y2 + $dy}]
    }

    # PAIR: gate pads of IN at the top and VCM at the bottom. IN's column lies three pitches
    # beyond VCM's, nearly the distance between the pads, so the two gate stubs are about
    # equally long.
    set g [cuarel::pair::geometry [dict get $parts pair]]
    set pad_centre [expr {([dict get $g pad_low] + [dict get $g pad_high]) / 2}]
    lassign [dict get $offsets PAIR] px py
    foreach {port net} {S T DA D1 DB D2} {
        lassign [{*}$at PAIR $port] x y
        stub $net $x $y
    }
    lassign [{*}$at PAIR GA] x
    set y [expr {$py + $pad_centre}]
    cuarel::geom::via1 $x $y y x
    stub IN $x $y
    lassign [{*}$at PAIR GB] x
    set y [expr {$py + [dict get $g w] - $pad_centre}]
    cuarel::geom::via1 $x $y y x
    stub VCM $x $y

    # OUTPUT MIRROR
    # Its source meets its own ring on the right. Y's via2 sits flush with the upper edge
    # of its stub, which keeps met2.2 from the IN stub one track above.
    set flush [expr {$half_via - [cuarel::rules::get via2_area] / 2}]
    lassign [{*}$at OUTPUT S] x y
    set x2 [{*}$ring_x OUTPUT]
    cuarel::geom::wire m2 [cuarel::rules::get via1_area] $x $y $x2 $y
    cuarel::geom::via1 $x2 $y y x
    lassign [{*}$at OUTPUT IN] x y
    stub Y $x $y $flush
    lassign [{*}$at OUTPUT D0] x y
    stub IN $x $y

    # SOURCE: D1's via2 flush with its stub's upper edge, below D2's stub
    lassign [{*}$at SOURCE S] x y
    stub VDD $x $y
    tie VDD [{*}$ring_x SOURCE] $y
    lassign [{*}$at SOURCE IN] x y
    stub PB $x $y
    lassign [{*}$at SOURCE D0] x y
    stub D1 $x $y $flush
    lassign [{*}$at SOURCE DBASE] x y
    stub D2 $x $y

    # RECTIFIERS: the output segments' tracks are joined by a metal2 bar at their right ends,
    # and leave from the top track
    set rectifier_centre [row_centre [dict get $parts rectifier]]
    foreach instance [lrange $instances end-1 end] {
        lassign $instance label part map
        lassign [dict get $offsets $label] dx
        lassign [{*}$at $label S] x y
        stub VDD $x $y
        tie VDD [{*}$ring_x $label] $y
        lassign [{*}$at $label IN] x y
        stub [dict get $map IN] $x $y
        lassign [{*}$at $label D0] x low
        lassign [{*}$at $label DBASE] x y
        set x2 [expr {2 * ($rectifier_centre + $dx) - ($x - 5)}]
        rect m2 [expr {$x2 - 2 * $half_via}] [expr {$low - $half_via}] $x2 [expr {$y + $half_via}]
        stub [dict get $map DBASE] $x $y
    }

    # METAL3 COLUMNS over every landing of their net, half a width past the ends, at least
    # four widths long for the label. Port columns reach down to the limiter's lower edge,
    # where the level above extends them.
    set hw [expr {$column_width / 2}]
    set lowest [tcl::mathfunc::min {*}[concat {*}[dict values $reach]]]
    set floor [expr {min($bottom, $lowest - $hw)}]
    set extent [dict create]
    dict for {net ys} $reach {
        set low [expr {[tcl::mathfunc::min {*}$ys] - $hw}]
        if {$net in $ports} {
            set low $floor
        }
        set high [expr {max([tcl::mathfunc::max {*}$ys] + $hw, $low + 4 * $column_width)}]
        dict set extent $net [list $low $high]
    }
    # Nets that share a column keep met3.2 between their pieces.
    set space [cuarel::rules::get met3.2]
    dict for {net range} $extent {
        lassign $range low high
        dict for {other span} $extent {
            lassign $span other_low other_high
            if {$net ne $other && [dict get $column $net] == [dict get $column $other]
                    && $low < $other_high + $space && $other_low < $high + $space} {
                error "limiter: the columns of $net and $other overlap"
            }
        }
        set cx [dict get $column $net]
        rect m3 [expr {$cx - $hw}] $low [expr {$cx + $hw}] $high
    }

    # PORTS and inner nets on a spot of each column's lower end
    set spot 10
    set index 0
    foreach net [concat $ports {T PB D1 D2 Y}] {
        set cx [dict get $column $net]
        set y [expr {[lindex [dict get $extent $net] 0] + $column_width}]
        if {$net in $ports} {
            cuarel::geom::pin $net m3 [expr {$cx - $spot / 2}] $y [expr {$cx + $spot / 2}] [expr {$y + $spot}] [incr index]
        } else {
            box values [expr {$cx - $spot / 2}]i ${y}i [expr {$cx + $spot / 2}]i [expr {$y + $spot}]i
            label $net c m3
        }
    }

    select clear
    cuarel::geom::save $name $folder
    return $name
}
