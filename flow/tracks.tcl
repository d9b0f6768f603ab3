# ============================================================================
# tracks.tcl : routing tracks on the standard cells' grid
# ============================================================================
# The platform's tracks miss the cells' pin grid (0.48 um sites, 3.78 um
# rows), which makes pin access and detailed routing slow. Metal1 to
# Metal5 follow the site in x and a ninth of the row in y instead.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

