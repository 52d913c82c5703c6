# ----------------------------------------------------------------------------
# tapcell.tcl    row cutting of the uvring cells
# ----------------------------------------------------------------------------

# Every uvring cell taps its own wells, so rows get no tap or end cell.
cut_rows
