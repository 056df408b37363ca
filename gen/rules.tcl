# Design rules in Magic internal units (5 nm) after `snap internal`, named as in the
# kit's rule manual. Values are read from sky130A.tech (drc section) and sky130A_mr.drc.

namespace eval cuarel::rules {
    # GRID
    variable grid_nm 5

    # DIFF AND TAP
    variable difftap.1 30       ;# diff width 0.15
    variable difftap.3 54       ;# diff to diff 0.27
    variable difftap.10 36      ;# nwell around ntap 0.18
    variable nsd.10b   14022    ;# tap area 0.07011 um2 (units^2)

    # POLY
    variable poly.1a 30         ;# gate length 0.15
    variable poly.2  42         ;# poly spacing 0.21
    variable poly.4  15         ;# field poly to diff 0.075
    variable poly.7  50         ;# diff past gate 0.25
    variable poly.8  26         ;# poly endcap 0.13

    # LICON
    variable licon.1   34       ;# contact size 0.17
    variable licon.2   34       ;# contact spacing 0.17
    variable licon.5a  8        ;# diff around contact 0.04
    variable licon.5c  12       ;# diff around contact, one direction 0.06
    variable licon.7   24       ;# tap around contact, one direction 0.12
    variable licon.8   10       ;# poly around contact 0.05
    variable licon.8a  16       ;# poly around contact, one direction 0.08
    variable licon.11  11       ;# diff contact to gate 0.055
    variable licon.14  38       ;# poly contact to diff 0.19
    variable licon.9   22       ;# poly contact to psdm 0.11
    variable psdm.5a   25       ;# psdm around pdiff 0.125

    # LI
    variable li.1 34            ;# width 0.17
    variable li.3 34            ;# spacing 0.17
    variable li.5 16            ;# around contact, one direction 0.08
    variable li.6 2244          ;# area 0.0561 um2

    # MCON
    variable mcon.1 34          ;# size 0.17
    variable mcon.2 38          ;# spacing 0.19

    # MET1
    variable met1.1 28          ;# width 0.14
    variable met1.2 28          ;# spacing 0.14
    variable met1.4 6           ;# around mcon 0.03
    variable met1.5 12          ;# around mcon, one direction 0.06
    variable met1.6 3320        ;# area 0.083 um2

    # VIA (drawn as Magic's via1, cut plus via.4a on every side)
    variable via.1a 30          ;# cut 0.15
    variable via.4a 11          ;# met1 around cut 0.055
    variable via.5a 17          ;# met1 around cut, one direction 0.085
    variable via1_area 52       ;# via.1a + 2 via.4a

    # MET2
    variable met2.1 28          ;# width 0.14
    variable met2.2 28          ;# spacing 0.14
    variable met2.3b 56         ;# spacing to metal2 wider than 3 um 0.28
    variable met2.4 11          ;# around via 0.055
    variable met2.5 17          ;# around via, one direction 0.085
    variable met2.6 2704        ;# area 0.0676 um2

    # VIA2 (drawn as Magic's via2, cut plus via2.4 on every side)
    variable via2.1a 40         ;# cut 0.2
    variable via2.4  8          ;# met2 around cut 0.04
    variable via2.4a 17         ;# met2 around cut, one direction 0.085
    variable via2_area 56       ;# via2.1a + 2 via2.4
    variable met3.4  13         ;# met3 around via2 0.065

    # MET3
    variable met3.1 60          ;# width 0.3
    variable met3.2 60          ;# spacing 0.3

    # VIA3 (drawn as Magic's via3 or mimcc, cut plus via3.4 on every side)
    variable via3.4    12       ;# met3 around cut 0.06
    variable via3.5    18       ;# met3 around cut on two adjacent edges 0.09
    variable via3.2    40       ;# cut spacing 0.2
    variable via3_area 64       ;# via3.1 0.2 + 2 via3.4
    variable met4.3    13       ;# met4 around via3 0.065

    # MET4
    variable met4.1  60         ;# width 0.3
    variable met4.5b 80         ;# spacing beside metal4 wider than 3 um 0.4

    # CAPM
    variable capm.2a 168        ;# capm spacing 0.84
    variable capm.2b 240        ;# spacing between separate metal3 bottom plates 1.2
    variable capm.3  28         ;# met3 around capm 0.14
    variable capm.4  28         ;# capm around via3 cut 0.14
    variable capm.5  28         ;# capm to via3 cut 0.14
}

# Rule value by its kit name, e.g. [cuarel::rules::get licon.11]
proc cuarel::rules::get {name} {
    variable $name
    if {![info exists $name]} {
        error "rules: no rule named $name"
    }
    return [set $name]
}
