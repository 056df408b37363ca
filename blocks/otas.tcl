# The oscillator's three OTAs, sized by the study of doc/sizing.md. OTA4's tail is one unit
# against OTA1's 64; the blocks build and the views of cells/ come from this list.
set otas {
    {name cuarel_ota1}
    {name cuarel_ota2}
    {name cuarel_ota4 pair_w 0.42 pair_nf 4 load_w 0.5 load_nf 4 k 0.015625}
}
