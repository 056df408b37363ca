# Guard ring sweep: bare rings of both kinds, from the smallest opening to long thin ones.
# The cell list of signoff/prims.toml and the layouts built by gen/build.tcl come from it.
set rings {
    {kind p w 0.5 h 0.5}
    {kind p w 6   h 2.5}
    {kind p w 1.2 h 14}
    {kind n w 0.5 h 0.5}
    {kind n w 4   h 8}
    {kind n w 12  h 3}
}
