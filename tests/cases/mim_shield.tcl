# Two 10 um metal4 plates over one metal3 plate, the second with a capm plate between them
# that is contacted to the metal4 above, and one bare 2 um MiM unit drawn as gen/mim.tcl draws
# it, with no wiring. All are extracted as Magic extracts for sign-off.
# Usage: magic -dnull -noconsole -rcfile <kit magicrc> tests/cases/mim_shield.tcl, with the
# environment variable MIM_SHIELD naming an empty output folder.

if {[catch {
    cd $env(MIM_SHIELD)
    foreach {name capm} {plate_open 0 plate_shielded 1} {
        load $name -silent
        units internal
        snap internal
        box values 0 0 2400 2400
        paint m3
        box values 200 200 2200 2200
        paint m4
        if {$capm} {
            paint mimcap
            box values 300 300 2100 2100
            paint mimcc
        }
        box values 0 0 10 10
        label BOT c m3
        port make 1
        box values 1000 1000 1010 1010
        label TOP c m4
        port make 2
        save $name
        extract all
        ext2spice cthresh 0
        ext2spice
    }

    load unit_bare -silent
    units internal
    snap internal
    box values -28 -28 428 428
    paint m3
    box values 0 0 400 400
    paint m4
    paint mimcap
    box values 20 20 380 380
    paint mimcc
    box values -20 -20 -10 -10
    label BOT c m3
    port make 1
    box values 100 100 110 110
    label TOP c m4
    port make 2
    save unit_bare
    extract all
    ext2spice cthresh 0
    ext2spice
} message]} {
    puts stderr "mim_shield: $message"
    exit 1
}
exit 0
