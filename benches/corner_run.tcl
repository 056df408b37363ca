# usage: tclsh benches/corner_run.tcl DECK TABLE POST
#
# A bench whose deck needs figures of its own corner (a start current, a node's DC level, a
# frequency) runs as a signoff command bench: this script writes the run's deck from signoff's
# header and netlist, the corner's section of TABLE (a .lib file with one section a corner)
# and DECK, runs ngspice on it in $SIGNOFF_DIR, and then `python3 -m POST`, whose figures are
# the bench's. A corner that TABLE does not hold fails the run.

proc fail {message} {
    puts stderr "corner_run: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ARGUMENTS AND ENVIRONMENT
if {[llength $argv] != 3} {
    fail "usage: tclsh benches/corner_run.tcl DECK TABLE POST"
}
lassign $argv deck table post
set root [pwd]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

# TABLE SECTION
set sections [regexp -all -inline -line -nocase {^\s*\.lib\s+(\S+)\s*$} [read_file $table]]
set names {}
foreach {line name} $sections {
    lappend names [string tolower $name]
}
if {[string tolower $corner] ni $names} {
    fail "$table holds no section for corner $corner (it holds: [join $names {, }])"
}

# RUN DECK: the deck's title line first, then signoff's header and cells
set lines [split [read_file $deck] \n]
set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
set run [file join $folder run.sp]
set channel [open $run w]
puts $channel "[lindex $lines 0] (at $corner)"
puts $channel ".include \"$env(SIGNOFF_HEADER)\""
puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
puts $channel ".lib \"[file normalize $table]\" $corner"
puts -nonewline $channel $body
close $channel
file copy -force [file join $root .spiceinit] [file join $folder .spiceinit]

# SIMULATION
# ngspice runs at a lower priority, so that signoff's tuning runs, the longest path of its run,
# keep the cores it shares with these benches. Its exit status does not show every failure, so
# a log line beginning with "Error" fails the run as it voids one of signoff's own deck runs.
set log [file join $folder run.log]
cd $folder
set status [catch {exec nice -n 10 ngspice -b run.sp >& $log} message]
cd $root
if {$status} {
    fail "ngspice failed at $corner (see $log): [lindex [split $message \n] 0]"
}
set errors [regexp -all -inline -line {^Error.*$} [read_file $log]]
if {[llength $errors]} {
    fail "ngspice reported at $corner: [lindex $errors 0] (see $log)"
}

# POST SCRIPT
if {[catch {exec python3 -m $post --dir $folder 2>@ stderr} figures]} {
    puts $figures
    fail "python3 -m $post failed at $corner"
}
puts $figures
