# routing tracks from the tech LEF

# Make every layer's tracks at its own LEF pitch and offset, because the
# platform's make_tracks.tcl swaps the Metal1 and Metal2 pitches and Mufar
# pins sit on Metal2 tracks every 0.48 um.
make_tracks
