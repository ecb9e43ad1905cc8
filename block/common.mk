# floorplan and flow settings shared by the Mufar block and its baseline

# The platform's TopMetal straps need a core of about 54 um or more (PDN-0185).
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90

# tracks at the tech LEF pitches, which the platform's make_tracks.tcl swaps
export MAKE_TRACKS = $(MUFAR_ROOT)/block/tracks.tcl

# Decap cells break M1.b in the kit's deck, so rows are filled with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export PLACE_DENSITY = 0.30
export OR_SEED = 1
