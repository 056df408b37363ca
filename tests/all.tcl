package require tcltest

# Magic renames clock to orig_clock at startup, and runAllTests stamps its start and end
# times with clock, so the name is restored here.
if {[llength [info commands ::clock]] == 0 && [llength [info commands ::orig_clock]]} {
    interp alias {} ::clock {} ::orig_clock
}

# The files are sourced into this interpreter so that the draw tests see Magic's commands.
tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -file *.test -singleproc 1

# Magic ends with status 0 after an uncaught script error, so every outcome ends in an
# explicit exit.
if {[catch {tcltest::runAllTests} failed]} {
    puts stderr "all.tcl: $failed"
    exit 1
}
exit [expr {$failed ? 1 : 0}]
