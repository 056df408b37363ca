# Mirror array sweep: the cell list of signoff/prims.toml, the layouts built by gen/build.tcl
# and the instances of benches/mirror.sp all come from this list.
set mirrors {
    {device nfet_01v8_lvt w 0.42 l 0.15 nf 4 bits 3 nd 1}
    {device nfet_01v8_lvt w 1   l 0.5 nf 4 bits 4 nd 1}
    {device nfet_01v8_lvt w 2   l 1   nf 4 bits 3 base 2 nd 2}
    {device nfet_01v8     w 0.5 l 0.5 nf 8 bits 3 nd 1}
    {device pfet_01v8     w 1   l 0.5 nf 4 bits 3 nd 1}
    {device pfet_01v8     w 2   l 1   nf 4 bits 4 base 1 nd 2}
    {device pfet_01v8     w 0.42 l 0.15 nf 4 bits 4 base 4 nd 1}
    {device nfet_01v8_lvt w 5    l 0.15 nf 4 bits 1 nd 1}
}
