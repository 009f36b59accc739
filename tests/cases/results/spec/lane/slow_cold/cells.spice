* The cells of bench lane
.subckt clkbuf a
.ends
