# Input pins on the top edge

# Keep the inputs on the top edge
# The rails leave at the bottom edge, towards the switch blocks.
set_io_pin_constraint -direction input -region top:*
