# ----------------------------------------------------------------------------
# make_tracks.tcl    routing tracks on the uvring pin pitch
# ----------------------------------------------------------------------------

# Vertical tracks run over the cells' pin wires, on site centres; horizontal
# ones keep the 0.42 um Metal1 pitch of the cell template.
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.00 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.00 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.00 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.00 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.00 -y_pitch 0.42
