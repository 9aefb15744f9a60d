# ==============================================================================
# tracks.tcl  routing tracks of the March C- controller's floorplan
# ==============================================================================
# Sourced by the flow's floorplan step through MAKE_TRACKS. With no options,
# make_tracks takes each routing layer's pitch and offset from the technology
# LEF, so the vertical tracks fall on the 0.48 um site and the horizontal
# ones on the 3.78 um row (config.mk says why).
make_tracks
