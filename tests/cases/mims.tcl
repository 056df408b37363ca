# MiM array sweep: the cell list of signoff/prims.toml, the layouts built by gen/build.tcl
# and the instances of benches/mim.sp all come from this list.
set mims {
    {w 2  l 2  nx 1 ny 8 nd 0}
    {w 5  l 5  nx 2 ny 8 nd 1}
    {w 8  l 8  nx 2 ny 8 nd 1}
    {w 3  l 6  nx 3 ny 8 nd 1}
    {w 30 l 30 nx 1 ny 8 nd 0}
    {w 2  l 2  nx 8 ny 8 nd 1}
    {w 8  l 8  nx 4 ny 8 nd 0}
    {w 3.3 l 3.3 nx 2 ny 8 nd 1}
    {w 4  l 4  nx 1 ny 8 nd 1}
    {w 5  l 5  nx 1 ny 8 nd 1}
    {w 4  l 4  nx 2 ny 16 nd 1}
    {w 7.6 l 7.6 nx 2 ny 8 nd 1}
}
