# ==============================================================================
# stream_gds.tcl  Write each cell's GDS from its Magic layout
# ==============================================================================

# cells and folders
set cells  [split $::env(CELLS)]
set source $::env(MAG_DIR)
set target $::env(GDS_DIR)

addpath $source
gds library false
foreach cell $cells {
    load $cell -dereference
    gds write $target/$cell.gds
}
quit -noprompt
