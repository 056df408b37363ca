# Five-transistor OTA: an nfet pair, a pfet 1:1 mirror load and a tail of mirror-array rows
# biased from NB, each a primitive of gen/, wired by metal2 stubs to metal3 columns at both
# sides of the stack. OTA4 comes from the same generator with a tail k times OTA1's.
#
# Stack, bottom to top: tail rows sharing their rings, pair, load. Left columns, inner first:
# VSS (tails, pair) and VDD (load), NB (tails) and D (pair to load), INP. Right columns: TAIL,
# OUT, INN.

source [file join [file dirname [info script]] .. gen pair.tcl]
source [file join [file dirname [info script]] .. gen mirror.tcl]

namespace eval cuarel::ota {
    namespace import ::cuarel::geom::rect
    variable ports {INP INN OUT NB VDD VSS}

    # Nets of each primitive's ports, in the primitive's port order
    variable nets {
        pair {DA D DB OUT GA INP GB INN S TAIL B VSS}
        load {IN D D0 OUT S VDD B VDD}
        tail {DBASE TAIL G NB S VSS B VSS}
    }
    variable ntype {nfet_01v8_lvt nfet_01v8}
    variable ptype {pfet_01v8}

    # Layout spacings (internal units)
    variable column_width 80        ;# metal3 column 0.4
    variable column_pitch 160
    variable column_gap 150         ;# stack edge to first column
    variable pair_gap 80            ;# tail rings to pair ring
    variable load_gap 160           ;# pair ring to load n-well

    # Primitives drawn in this session: folder/name -> survey
    variable drawn {}
}

proc cuarel::ota::defaults {} {
    return {
        pair_device nfet_01v8_lvt pair_w 3.75 pair_l 0.35 pair_nf 8
        load_device pfet_01v8 load_w 4 load_l 0.18 load_nf 16
        tail_device nfet_01v8_lvt tail_w 0.42 tail_l 0.5 tail_nf 4 tail_units 64 row_units 8
        k 1 nd 1
    }
}

# Parameter check; returns the completed dict with the tail's unit and row counts, or raises
# an error that starts with "ota:".
proc cuarel::ota::check {params} {
    variable ntype
    variable ptype
    set keys [concat [dict keys [defaults]] name]
    set p [cuarel::geom::params ota [defaults] $params $keys]
    if {![dict exists $p name]} {
        error "ota: a name is needed (cuarel_ota1, ...)"
    }
    set name [dict get $p name]
    if {![regexp {^cuarel_[a-z0-9_]+$} $name]} {
        error "ota: name must be cuarel_ and lower-case letters, digits or _ (got $name)"
    }

    foreach part {pair load tail} allowed [list $ntype $ptype $ntype] {
        set device [dict get $p ${part}_device]
        if {![dict exists $cuarel::pair::devices $device]} {
            error "ota: unknown device $device for the $part (known: [join [dict keys $cuarel::pair::devices] {, }])"
        }
        if {$device ni $allowed} {
            error "ota: the $part must be [join $allowed { or }] (got $device)"
        }
    }

    set k [dict get $p k]
    if {![string is double -strict $k] || ![regexp {^[0-9.eE+-]+$} $k]} {
        error "ota: k must be a number (got $k)"
    }
    if {$k <= 0} {
        error "ota: k, the tail against OTA1's, must be positive (got $k)"
    }
    foreach key {tail_units row_units} {
        if {![regexp {^[1-9][0-9]{0,3}$} [dict get $p $key]]} {
            error "ota: $key must be a positive integer (got [dict get $p $key])"
        }
    }
    set exact [expr {$k * [dict get $p tail_units]}]
    set units [expr {round($exact)}]
    if {abs($exact - $units) > 1e-6 || $units < 1} {
        error "ota: a tail of k x tail_units = $k x [dict get $p tail_units] = $exact units is not a whole number of segments"
    }
    set row [dict get $p row_units]
    if {$units <= $row} {
        set row $units
    } elseif {$units % $row} {
        error "ota: a tail of $units units is not a whole number of rows of $row units"
    }
    dict set p units $units
    dict set p rows [expr {$units / $row}]
    dict set p row $row

    # Every primitive must pass its own generator's check.
    dict for {part sub} [parts $p] {
        set generator [expr {$part eq "pair" ? "pair" : "mirror"}]
        if {[catch {cuarel::${generator}::check $sub} message]} {
            regsub {^[a-z]+: } $message {} message
            error "ota: $part: $message"
        }
    }
    return $p
}

# Parameters of the three primitives.
proc cuarel::ota::parts {p} {
    set nd [dict get $p nd]
    dict create \
        pair [list style id device [dict get $p pair_device] w [dict get $p pair_w] \
            l [dict get $p pair_l] nf [dict get $p pair_nf] nd $nd ring p] \
        load [list device [dict get $p load_device] w [dict get $p load_w] \
            l [dict get $p load_l] nf [dict get $p load_nf] bits 1 nd $nd] \
        tail [list device [dict get $p tail_device] w [dict get $p tail_w] \
            l [dict get $p tail_l] nf [dict get $p tail_nf] bits 0 base [dict get $p row] \
            diode 0 nd $nd]
}

# Instances of the stack, bottom first: {instance part}.
proc cuarel::ota::instances {p} {
    set result {}
    for {set r 1} {$r <= [dict get $p rows]} {incr r} {
        lappend result [list TAIL$r tail]
    }
    lappend result {PAIR pair} {LOAD load}
    return $result
}

# SPICE VIEW
# One flat subcircuit: every finger of every primitive, named INSTANCE_FINGER, on the OTA's
# nets. A flat view keeps the three OTAs free of shared subcircuits.
proc cuarel::ota::spice {params} {
    variable ports
    variable nets
    set p [check $params]
    set parts [parts $p]
    set lines [list ".subckt [dict get $p name] $ports"]
    foreach instance [instances $p] {
        lassign $instance label part
        set sub [dict get $parts $part]
        set generator [expr {$part eq "pair" ? "pair" : "mirror"}]
        set text [cuarel::${generator}::spice $sub]
        set map [dict get $nets $part]
        lappend lines {*}[cuarel::geom::fingers $text $label $map]
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# LAYOUT VIEW

# Bounding box and port centres of a saved primitive, in its own coordinates.
proc cuarel::ota::survey {name ports} {
    ::magic::load $name -silent
    ::magic::units internal
    select top cell
    set info [dict create bbox [box values]]
    foreach port $ports {
        findlabel $port
        lassign [box values] x1 y1 x2 y2
        dict set info $port [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    select clear
    return $info
}

# Draws the primitives into folder, then the OTA; saves NAME.mag there and returns NAME.
proc cuarel::ota::draw {params {folder .}} {
    variable column_width
    variable column_pitch
    variable column_gap
    variable pair_gap
    variable load_gap
    variable drawn
    set p [check $params]
    set name [dict get $p name]
    set parts [parts $p]

    # PRIMITIVES
    set cells [dict create]
    set info [dict create]
    foreach {part ports} {pair {DA DB GA GB S B} load {IN D0 S B} tail {DBASE G S B}} {
        set generator [expr {$part eq "pair" ? "pair" : "mirror"}]
        set sub [dict get $parts $part]
        set cell [dict get [cuarel::${generator}::check $sub] name]
        # A primitive that two OTAs share is drawn once a folder; drawing it again would change
        # the cell under the OTA placed first.
        set key [file join $folder $cell]
        if {![dict exists $drawn $key]} {
            cuarel::${generator}::draw $sub $folder
            dict set drawn $key [survey $cell $ports]
        }
        dict set cells $part $cell
        dict set info $part [dict get $drawn $key]
    }

    cuarel::geom::open_cell $name
    ::magic::addpath $folder

    # PLACEMENT: tail rows share their rings, pair and load centred above them
    set ring [cuarel::ring::width]
    lassign [dict get $info tail bbox] tx1 ty1 tx2 ty2
    set row_pitch [expr {$ty2 - $ty1 - $ring}]
    set offsets [dict create]
    for {set r 1} {$r <= [dict get $p rows]} {incr r} {
        dict set offsets TAIL$r [list 0 [expr {($r - 1) * $row_pitch}]]
    }
    set stack_top [expr {$ty2 + ([dict get $p rows] - 1) * $row_pitch}]
    set centre [expr {($tx1 + $tx2) / 2}]
    set bottom $stack_top
    foreach {label part gap} [list PAIR pair $pair_gap LOAD load $load_gap] {
        lassign [dict get $info $part bbox] x1 y1 x2 y2
        set dx [expr {$centre - ($x1 + $x2) / 2}]
        set dy [expr {$bottom + $gap - $y1}]
        dict set offsets $label [list $dx $dy]
        set bottom [expr {$y2 + $dy}]
    }
    set left [expr {$tx1}]
    set right [expr {$tx2}]
    dict for {label offset} $offsets {
        set part [expr {[string match TAIL* $label] ? "tail" : [string tolower $label]}]
        lassign $offset dx dy
        cuarel::geom::place [dict get $cells $part] $label $dx $dy
        lassign [dict get $info $part bbox] x1 y1 x2 y2
        set left [expr {min($left, $x1 + $dx)}]
        set right [expr {max($right, $x2 + $dx)}]
    }

    # Port centre of a placed instance
    set at [list apply {{info offsets label part port} {
        lassign [dict get $info $part $port] x y
        lassign [dict get $offsets $label] dx dy
        list [expr {$x + $dx}] [expr {$y + $dy}]
    }} $info $offsets]

    # COLUMNS
    set column [dict create]
    foreach {net side index} {VSS L 0 VDD L 0 NB L 1 D L 1 INP L 2 TAIL R 0 OUT R 1 INN R 2} {
        if {$side eq "L"} {
            dict set column $net [expr {$left - $column_gap - $index * $column_pitch}]
        } else {
            dict set column $net [expr {$right + $column_gap + $index * $column_pitch}]
        }
    }
    set reach [dict create]

    # Metal2 stub at height y from x to the net's column, with a via2 there
    set stub [list apply {{column reach net x y} {
        cuarel::geom::stub [dict get $column $net] $x $y
        dict lappend reach $net $y
        return $reach
    }} $column]

    # Metal1 from a ring's side at height y to the net's column, with a stack there
    set tie [list apply {{column reach net x y} {
        cuarel::geom::tie [dict get $column $net] $x $y
        dict lappend reach $net $y
        return $reach
    }} $column]

    # Middle of a placed instance's left ring side
    set ring_x [list apply {{info offsets ring label part} {
        lassign [dict get $info $part bbox] x1
        lassign [dict get $offsets $label] dx
        set well [expr {$part eq "load" ? [cuarel::rules::get difftap.10] : 0}]
        expr {$x1 + $dx + $well + $ring / 2}
    }} $info $offsets $ring]

    # TAIL ROWS
    set hc [expr {[cuarel::rules::get licon.1] / 2}]
    set gate_half [expr {$hc + [cuarel::rules::get met1.4]}]
    set half_via [expr {[cuarel::rules::get via1_area] / 2}]
    for {set r 1} {$r <= [dict get $p rows]} {incr r} {
        set label TAIL$r
        lassign [{*}$at $label tail S] sx sy
        lassign [{*}$at $label tail DBASE] dx dy
        lassign [{*}$at $label tail G] gx gy
        set reach [{*}$stub $reach VSS $sx $sy]
        set reach [{*}$tie $reach VSS [{*}$ring_x $label tail] $sy]
        set reach [{*}$stub $reach TAIL $dx $dy]
        # The gate pin marks the strip's lower left corner.
        set gx [expr {$gx - 5 + [cuarel::rules::get met1.5] + $half_via}]
        set gy [expr {$gy - 5 + $gate_half}]
        cuarel::geom::via1 $gx $gy x x
        set reach [{*}$stub $reach NB $gx $gy]
    }

    # PAIR: device A is INP with its drain on the diode, B is INN with its drain on OUT
    set g [cuarel::pair::geometry [dict get $parts pair]]
    set pad_centre [expr {([dict get $g pad_low] + [dict get $g pad_high]) / 2}]
    lassign [dict get $offsets PAIR] px py
    lassign [{*}$at PAIR pair S] sx sy
    set reach [{*}$stub $reach TAIL $sx $sy]
    set reach [{*}$tie $reach VSS [{*}$ring_x PAIR pair] $sy]
    lassign [{*}$at PAIR pair DA] x y
    set reach [{*}$stub $reach D $x $y]
    lassign [{*}$at PAIR pair DB] x y
    set reach [{*}$stub $reach OUT $x $y]
    lassign [{*}$at PAIR pair GA] x
    set y [expr {$py + $pad_centre}]
    cuarel::geom::via1 $x $y y x
    set reach [{*}$stub $reach INP $x $y]
    lassign [{*}$at PAIR pair GB] x
    set y [expr {$py + [dict get $g w] - $pad_centre}]
    cuarel::geom::via1 $x $y y x
    set reach [{*}$stub $reach INN $x $y]

    # LOAD
    lassign [{*}$at LOAD load IN] x y
    set reach [{*}$stub $reach D $x $y]
    lassign [{*}$at LOAD load D0] x y
    set reach [{*}$stub $reach OUT $x $y]
    lassign [{*}$at LOAD load S] sx sy
    set reach [{*}$stub $reach VDD $sx $sy]
    set reach [{*}$tie $reach VDD [{*}$ring_x LOAD load] $sy]

    # METAL3 COLUMNS over every landing of their net, half a width past the ends, at least
    # four widths long for the port label
    set hw [expr {$column_width / 2}]
    dict for {net ys} $reach {
        set cx [dict get $column $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - $hw}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + $hw}]
        if {$high - $low < 4 * $column_width} {
            set high [expr {$low + 4 * $column_width}]
        }
        rect m3 [expr {$cx - $hw}] $low [expr {$cx + $hw}] $high
        dict set extent $net [list $low $high]
    }

    # PORTS and the inner nets D and TAIL, on a spot of each column's lower end
    set spot 10
    set index 0
    foreach net {INP INN OUT NB VDD VSS D TAIL} {
        set cx [dict get $column $net]
        lassign [dict get $extent $net] low
        set y [expr {$low + $column_width}]
        if {$net in {D TAIL}} {
            box values [expr {$cx - $spot / 2}]i ${y}i [expr {$cx + $spot / 2}]i [expr {$y + $spot}]i
            label $net c m3
        } else {
            cuarel::geom::pin $net m3 [expr {$cx - $spot / 2}] $y [expr {$cx + $spot / 2}] [expr {$y + $spot}] [incr index]
        }
    }

    select clear
    cuarel::geom::save $name $folder
    return $name
}
