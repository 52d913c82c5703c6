# ----------------------------------------------------------------------------
# pins.tcl    pin sides of the uvring test block
# ----------------------------------------------------------------------------

set_io_pin_constraint -pin_names {clock shift_in} -region left:*
set_io_pin_constraint -direction output -region right:*
