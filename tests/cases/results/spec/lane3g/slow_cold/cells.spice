* The cells of bench lane3g
.subckt clkbuf a
.ends
