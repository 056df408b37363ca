# Rows without a diode, an nfet tail and a pfet word, for the mirror testbench of
# gen/sweep.tcl; no layout of them is built or signed off.
set mirrors {
    {device nfet_01v8_lvt w 0.42 l 0.5 nf 4 bits 0 base 8 diode 0 nd 1}
    {device pfet_01v8     w 1    l 0.5 nf 4 bits 2 base 1 diode 0 nd 1}
}
