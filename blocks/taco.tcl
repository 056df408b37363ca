# Quadrature oscillator cuarel_taco, laid out whole: OTA1, OTA2 and OTA4 in a row beside the
# C1/C2 MiM array, the limiter, the bias and the park switches in a second row above them.
# Each row's port columns run in metal3 to metal2 tracks of the channel below the row; the
# OTAs' VDD runs up to the channel above them. Risers at the right end join the channels.

source [file join [file dirname [info script]] .. gen mim.tcl]
source [file join [file dirname [info script]] ota.tcl]
source [file join [file dirname [info script]] limiter.tcl]
source [file join [file dirname [info script]] bias.tcl]

namespace eval cuarel::taco {
    namespace import ::cuarel::geom::rect
    variable ports {VDD VSS ICTRL EN OUTI OUTQ}

    # Channel tracks, top first, with widths in channel 1 and channel 2. VCM runs between the
    # two outputs as a shield. A resistance in series with C1 or C2 is a loss of
    # omega^2 R C^2, 27 uS for 30 ohm at the top of the range, as much as the damping leaves
    # there; the outputs' tracks between the array and the OTAs are therefore 2 um wide and
    # every tap carries a column of vias.
    variable tracks {
        VSS {200 200} OUTI {400 100} VCM {100 100} OUTQ {400 100}
        VDD {200 200} NB {100 100} EN {100 100} ICTRL {100 100}
    }
    variable track_space 100
    variable gap 600                ;# between blocks, rows and channels
    variable riser_pitch 240

    # Blocks of each row, left to right: cell and the top net of each port
    variable row_otas {
        cuarel_ota1 {INP VCM INN OUTQ OUT OUTI NB NB VDD VDD VSS VSS}
        cuarel_ota2 {INP OUTI INN VCM OUT OUTQ NB NB VDD VDD VSS VSS}
        cuarel_ota4 {INP VCM INN OUTI OUT OUTI NB NB VDD VDD VSS VSS}
    }
    variable row_support {
        cuarel_limiter {IN OUTI VCM VCM NB NB VDD VDD VSS VSS}
        cuarel_bias {ICTRL ICTRL EN EN NB NB VCM VCM VDD VDD VSS VSS}
    }
    variable capacitors {TA OUTI TB OUTQ BOT VSS}
    variable track_end 100          ;# track past its last tap

    # Park switches: EN low holds OUTI at VDD and OUTQ at VCM, so the enable edge kicks the
    # oscillator from unequal voltages. Nets of each row: DBASE S.
    variable park {PARK1 {OUTI VDD} PARK2 {OUTQ VCM}}
}

proc cuarel::taco::defaults {} {
    return {
        name cuarel_taco
        mim {nx 2 ny 8 w 7.6 l 7.6 nd 1}
        park {device pfet_01v8 w 1 l 0.15 nf 4 bits 0 base 1 diode 0 nd 1}
    }
}

proc cuarel::taco::check {params} {
    set p [cuarel::geom::params taco [defaults] $params {name mim park}]
    if {[dict get $p name] ne "cuarel_taco"} {
        error "taco: the oscillator is cuarel_taco (got [dict get $p name])"
    }
    if {[catch {
        dict set p mim_cell [dict get [cuarel::mim::check [dict get $p mim]] name]
        dict set p park_cell [dict get [cuarel::mirror::check [dict get $p park]] name]
    } message]} {
        error "taco: $message"
    }
    return $p
}

# SPICE VIEW: the blocks as instances of their own views, the park rows finger by finger
proc cuarel::taco::spice {params} {
    variable ports
    variable row_otas
    variable row_support
    variable capacitors
    variable park
    set p [check $params]
    set lines [list ".subckt [dict get $p name] $ports"]
    dict for {cell map} [dict merge $row_otas $row_support] {
        set order [expr {[string match cuarel_ota* $cell] ? {INP INN OUT NB VDD VSS} :
            [string equal $cell cuarel_limiter] ? {IN VCM NB VDD VSS} : {ICTRL EN NB VCM VDD VSS}}]
        set label [string toupper [string map {cuarel_ {}} $cell]]
        lappend lines "X$label [join [lmap port $order {dict get $map $port}]] $cell"
    }
    lappend lines "XC [join [lmap port {TA TB BOT} {dict get $capacitors $port}]] [dict get $p mim_cell]"
    dict for {label nets} $park {
        lassign $nets drain source
        set map [dict create DBASE $drain G EN S $source B VDD]
        lappend lines {*}[cuarel::geom::fingers [cuarel::mirror::spice [dict get $p park]] $label $map]
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# LAYOUT VIEW

# Bounding box of a saved cell, and for each port its label centre and the extent of the
# metal under the label: {x1 x2 y1 y2}.
proc cuarel::taco::survey {name ports layer} {
    ::magic::load $name -silent
    ::magic::units internal
    select top cell
    set info [dict create bbox [box values]]
    foreach port $ports {
        findlabel $port
        lassign [box values] x1 y1 x2 y2
        dict set info $port [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        select chunk $layer
        dict set info $port.chunk [select bbox]
        select clear
    }
    select clear
    return $info
}

# Via3 array of n by n cuts centred on (x, y), with its metal4 enclosure and the metal3
# enclosure of via3.5 on every side
proc cuarel::taco::via3 {x y {n 1}} {
    set cut [expr {[cuarel::rules::get via3_area] - 2 * [cuarel::rules::get via3.4]}]
    set h [expr {($n * $cut + ($n - 1) * [cuarel::rules::get via3.2]) / 2 + [cuarel::rules::get via3.4]}]
    set e [expr {$h + [cuarel::rules::get met4.3] - [cuarel::rules::get via3.4]}]
    set e3 [expr {$h + [cuarel::rules::get via3.5] - [cuarel::rules::get via3.4]}]
    rect m3 [expr {$x - $e3}] [expr {$y - $e3}] [expr {$x + $e3}] [expr {$y + $e3}]
    rect via3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect m4 [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
    return $e3
}

# Via2 over the whole crossing of a metal3 column of half width hw and a track of the given
# width centred at y; Magic cuts the area into as many vias as fit.
proc cuarel::taco::via2_across {x y hw width} {
    set inset [expr {[cuarel::rules::get met3.4] - [cuarel::rules::get via2.4]}]
    set hx [expr {$hw - $inset}]
    set hy [expr {$width / 2}]
    rect via2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Track centres of channel 1 or 2 whose upper edge is at top: dict net -> {y width}
proc cuarel::taco::channel {index top} {
    variable tracks
    variable track_space
    set result [dict create]
    set y $top
    foreach {net widths} $tracks {
        set width [lindex $widths [expr {$index - 1}]]
        dict set result $net [list [expr {$y - $width / 2}] $width]
        set y [expr {$y - $width - $track_space}]
    }
    return $result
}

proc cuarel::taco::channel_height {index} {
    variable tracks
    variable track_space
    set height [expr {-$track_space}]
    foreach {net widths} $tracks {
        incr height [expr {[lindex $widths [expr {$index - 1}]] + $track_space}]
    }
    return $height
}

# Least left edge from x on for a block whose columns span falling (x1 x2 ..., from its left
# edge), with every column at least space from each rising column.
proc cuarel::taco::clear_of {rising falling x space} {
    set moved 1
    while {$moved} {
        set moved 0
        foreach {f1 f2} $falling {
            foreach {r1 r2} $rising {
                if {$x + $f1 < $r2 + $space && $x + $f2 > $r1 - $space} {
                    set x [expr {$r2 + $space - $f1}]
                    set moved 1
                }
            }
        }
    }
    return $x
}

# Centre and half width of the metal3 column that drop draws over a port's chunk x1 to x2
proc cuarel::taco::column {x1 x2} {
    list [expr {($x1 + $x2) / 2}] [expr {max(($x2 - $x1) / 2, [cuarel::rules::get met3.1] / 2 + 10)}]
}

# Metal3 column from y_from to the net's track, with a via2 there; records the tap.
proc cuarel::taco::drop {channelvar tapsvar net x1 x2 y_from} {
    upvar $channelvar channel $tapsvar taps
    lassign [dict get $channel $net] ty width
    lassign [column $x1 $x2] x hw
    set land [expr {$width / 2 + [cuarel::rules::get met3.4]}]
    set low [expr {min($y_from, $ty - $land)}]
    set high [expr {max($y_from, $ty + $land)}]
    rect m3 [expr {$x - $hw}] $low [expr {$x + $hw}] $high
    via2_across $x $ty $hw $width
    dict lappend taps $net $x
}

proc cuarel::taco::draw {params {folder .}} {
    variable gap
    variable row_otas
    variable row_support
    variable capacitors
    variable park
    variable riser_pitch
    variable track_end
    variable ports
    set p [check $params]
    set name [dict get $p name]

    # CELLS: the blocks are drawn beforehand into folder; the array and park rows here
    cuarel::mim::draw [dict get $p mim] $folder
    cuarel::mirror::draw [dict get $p park] $folder
    set info [dict create]
    dict for {cell map} [dict merge $row_otas $row_support] {
        dict set info $cell [survey $cell [dict keys $map] metal3]
    }
    set mim [dict get $p mim_cell]
    dict set info $mim [survey $mim {TA TB} metal4]
    dict set info $mim.bot [survey $mim {BOT} metal3]
    set park_cell [dict get $p park_cell]
    set park_info [cuarel::ota::survey $park_cell {DBASE G S B}]

    cuarel::geom::open_cell $name
    ::magic::addpath $folder

    set ring [cuarel::ring::width]
    set well [cuarel::rules::get difftap.10]

    # FLOORPLAN: channel 1 at the bottom, the array and the OTA row above it, channel 2
    # above the OTAs and the support row above that. The risers stand between the array and
    # the rows, so that the outputs' tracks end at the last block that uses them.
    set channel1 [channel 1 [channel_height 1]]
    set base [expr {[channel_height 1] + $gap}]
    lassign [dict get $info $mim bbox] mx1 my1 mx2 my2
    set mim_dx [expr {-$mx1}]
    set mim_dy [expr {$base - $my1}]
    cuarel::geom::place $mim C $mim_dx $mim_dy
    set riser_left [expr {$mx2 - $mx1 + $gap}]
    set x [expr {$riser_left + ([dict size $cuarel::taco::tracks] - 1) * $riser_pitch + $gap}]
    set row_left $x

    set placed {}
    set row_top $base
    foreach {cell map} $row_otas {
        lassign [dict get $info $cell bbox] x1 y1 x2 y2
        set dx [expr {$x - $x1}]
        set dy [expr {$base - $y1}]
        cuarel::geom::place $cell [string toupper [string map {cuarel_ {}} $cell]] $dx $dy
        lappend placed $cell $dx $dy
        set x [expr {$x + $x2 - $x1 + $gap}]
        set row_top [expr {max($row_top, $y2 + $dy)}]
    }
    set right $x

    set channel2_top [expr {$row_top + $gap + [channel_height 2]}]
    set channel2 [channel 2 $channel2_top]
    set base2 [expr {$channel2_top + $gap}]

    # PARK ROWS first in the support row, stacked on one shared ring side, with their own
    # columns
    lassign [dict get $park_info bbox] px1 py1 px2 py2
    set column_pitch 160
    set park_left [expr {$row_left + 2 * $column_pitch + $gap / 2}]
    set pitch [expr {$py2 - $py1 - 2 * $well - $ring}]
    set offsets [dict create]
    set r 0
    foreach label [dict keys $park] {
        set dx [expr {$park_left - $px1}]
        set dy [expr {$base2 - $py1 + $r * $pitch}]
        cuarel::geom::place $park_cell $label $dx $dy
        dict set offsets $label [list $dx $dy]
        incr r
    }
    set park_right [expr {$park_left + $px2 - $px1}]
    set columns [dict create \
        VDD [expr {$park_left - $gap / 2}] EN [expr {$park_left - $gap / 2 - $column_pitch}] \
        OUTI [expr {$park_right + $gap / 2}] OUTQ [expr {$park_right + $gap / 2 + $column_pitch}] \
        VCM [expr {$park_right + $gap / 2 + 2 * $column_pitch}]]
    set x [expr {$park_right + $gap / 2 + 2 * $column_pitch + $gap}]
    # The OTAs' VDD columns rise through channel 2, where the support row's columns come
    # down to their tracks; each support block moves right until its columns keep clear of
    # them.
    set rising {}
    foreach {cell dx dy} $placed {
        lassign [dict get $info $cell VDD.chunk] cx1 cy1 cx2 cy2
        lassign [column $cx1 $cx2] cx hw
        lappend rising [expr {$cx - $hw + $dx}] [expr {$cx + $hw + $dx}]
    }
    foreach {cell map} $row_support {
        lassign [dict get $info $cell bbox] x1 y1 x2 y2
        set falling {}
        foreach port [dict keys $map] {
            lassign [dict get $info $cell $port.chunk] cx1 cy1 cx2 cy2
            lassign [column $cx1 $cx2] cx hw
            lappend falling [expr {$cx - $hw - $x1}] [expr {$cx + $hw - $x1}]
        }
        set x [clear_of $rising $falling $x [cuarel::rules::get met3.2]]
        set dx [expr {$x - $x1}]
        set dy [expr {$base2 - $y1}]
        cuarel::geom::place $cell [string toupper [string map {cuarel_ {}} $cell]] $dx $dy
        lappend placed $cell $dx $dy
        set x [expr {$x + $x2 - $x1 + $gap}]
    }

    # Metal2 from a pin to the net's column, metal1 from a ring side
    set reach [dict create]
    set stub [list apply {{columns reach net x y} {
        cuarel::geom::stub [dict get $columns $net] $x $y
        dict lappend reach $net $y
        return $reach
    }} $columns]
    set tie [list apply {{columns reach net x y} {
        cuarel::geom::tie [dict get $columns $net] $x $y
        dict lappend reach $net $y
        return $reach
    }} $columns]
    set hc [expr {[cuarel::rules::get licon.1] / 2}]
    set gate_half [expr {$hc + [cuarel::rules::get met1.4]}]
    set half_via [expr {[cuarel::rules::get via1_area] / 2}]
    dict for {label nets} $park {
        lassign $nets drain source
        lassign [dict get $offsets $label] dx dy
        lassign [dict get $park_info DBASE] x y
        set reach [{*}$stub $reach $drain [expr {$x + $dx}] [expr {$y + $dy}]]
        lassign [dict get $park_info S] x y
        set reach [{*}$stub $reach $source [expr {$x + $dx}] [expr {$y + $dy}]]
        set reach [{*}$tie $reach VDD [expr {$px1 + $dx + $well + $ring / 2}] [expr {$y + $dy}]]
        lassign [dict get $park_info G] x y
        set gx [expr {$x + $dx - 5 + [cuarel::rules::get met1.5] + $half_via}]
        set gy [expr {$y + $dy - 5 + $gate_half}]
        cuarel::geom::via1 $gx $gy x x
        set reach [{*}$stub $reach EN $gx $gy]
    }
    set taps1 [dict create]
    set taps2 [dict create]
    set hw 40
    dict for {net ys} $reach {
        set cx [dict get $columns $net]
        set top [expr {[tcl::mathfunc::max {*}$ys] + $hw}]
        drop channel2 taps2 $net [expr {$cx - $hw}] [expr {$cx + $hw}] $top
    }

    # BLOCK PORTS: each column to its channel, the OTAs' VDD up to channel 2
    foreach {cell dx dy} $placed {
        set map [dict get [dict merge $row_otas $row_support] $cell]
        set lower [expr {[dict exists $row_otas $cell] ? "channel1" : "channel2"}]
        dict for {port net} $map {
            lassign [dict get $info $cell $port] lx ly
            lassign [dict get $info $cell $port.chunk] cx1 cy1 cx2 cy2
            set into $lower
            if {$lower eq "channel1" && $net eq "VDD"} {
                set into channel2
            }
            set taps [expr {$into eq "channel1" ? "taps1" : "taps2"}]
            drop $into $taps $net [expr {$cx1 + $dx}] [expr {$cx2 + $dx}] [expr {$ly + $dy}]
        }
    }

    # ARRAY: each bus leaves below the array in metal4, then metal3 to channel 1
    set below [expr {$base - $gap / 2}]
    foreach port {TA TB} {
        set net [dict get $capacitors $port]
        lassign [dict get $info $mim $port.chunk] bx1 by1 bx2 by2
        set bx [expr {($bx1 + $bx2) / 2 + $mim_dx}]
        rect m4 [expr {$bx1 + $mim_dx}] $below [expr {$bx2 + $mim_dx}] [expr {$by1 + $mim_dy + 1}]
        set pad [via3 $bx $below 2]
        drop channel1 taps1 $net [expr {$bx - $pad}] [expr {$bx + $pad}] $below
    }
    lassign [dict get $info $mim.bot BOT] lx ly
    drop channel1 taps1 VSS [expr {$lx + $mim_dx - 40}] [expr {$lx + $mim_dx + 40}] [expr {$ly + $mim_dy}]

    # RISERS between the array and the rows, then each track from its first to its last tap;
    # the ports' tracks of channel 1 reach the left edge for their labels
    set index 0
    foreach {net widths} $cuarel::taco::tracks {
        set rx [expr {$riser_left + $index * $riser_pitch}]
        lassign [dict get $channel1 $net] y1 width1
        lassign [dict get $channel2 $net] y2 width2
        set half [expr {max($width1, $width2) > 100 ? 80 : 40}]
        rect m3 [expr {$rx - $half}] [expr {$y1 - $width1 / 2 - 13}] [expr {$rx + $half}] \
            [expr {$y2 + $width2 / 2 + 13}]
        via2_across $rx $y1 $half $width1
        via2_across $rx $y2 $half $width2
        dict lappend taps1 $net $rx
        dict lappend taps2 $net $rx
        incr index
    }
    foreach index {1 2} {
        set channel [set channel$index]
        set taps [set taps$index]
        dict for {net track} $channel {
            lassign $track y width
            set xs [dict get $taps $net]
            set start [expr {[tcl::mathfunc::min {*}$xs] - $track_end}]
            if {$index == 1 && $net in $ports} {
                set start 0
            }
            set end [expr {[tcl::mathfunc::max {*}$xs] + $track_end}]
            rect m2 $start [expr {$y - $width / 2}] $end [expr {$y + $width / 2}]
        }
    }

    # PORTS on the left end of channel 1
    set spot 10
    set index 0
    foreach net $ports {
        lassign [dict get $channel1 $net] y
        cuarel::geom::pin $net m2 20 [expr {$y - $spot / 2}] [expr {20 + $spot}] [expr {$y + $spot / 2}] [incr index]
    }

    select clear
    cuarel::geom::save $name $folder
    return $name
}
