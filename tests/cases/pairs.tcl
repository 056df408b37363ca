# Pair size sweep: the cell list of signoff/prims.toml, the layouts built by gen/build.tcl
# and the instances of benches/pair.sp all come from this list.
set pairs {
    {style id device nfet_01v8_lvt w 0.42 l 0.15 nf 4  nd 1}
    {style id device nfet_01v8_lvt w 2    l 0.5  nf 8  nd 2}
    {style id device nfet_01v8_lvt w 4    l 0.3  nf 16 nd 1}
    {style id device nfet_01v8     w 1    l 1    nf 12 nd 2}
    {style cc device nfet_01v8_lvt w 0.42 l 0.15 nf 4  nd 1}
    {style cc device nfet_01v8_lvt w 2    l 0.5  nf 4  nd 1}
    {style cc device nfet_01v8_lvt w 1    l 0.3  nf 8  nd 2}
    {style cc device nfet_01v8     w 4    l 1    nf 16 nd 2}
    {style id device nfet_01v8     w 0.42 l 0.15 nf 4  nd 2}
    {style cc device nfet_01v8_lvt w 0.5  l 0.15 nf 12 nd 1}
    {style id device nfet_01v8_lvt w 1    l 0.15 nf 4  nd 1 ring p}
    {style cc device nfet_01v8_lvt w 2    l 0.3  nf 8  nd 1 ring p}
    {style id device pfet_01v8     w 0.42 l 0.15 nf 4  nd 1 ring n}
    {style id device pfet_01v8     w 2    l 0.15 nf 8  nd 2 ring n}
    {style cc device pfet_01v8     w 4    l 0.5  nf 4  nd 1 ring n}
    {style cc device pfet_01v8     w 1    l 0.3  nf 12 nd 2 ring n}
}
