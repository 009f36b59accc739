# Jurtex logic pins

# Put sym and wclk_sym together in the middle of the core's right edge
# The sym registers sit next to their pins, so gathering the pins keeps wclk_sym's tree short.
set_io_pin_constraint -pin_names {wclk_sym sym*} -region right:286-486
