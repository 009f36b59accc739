* The cells of bench driver
.subckt replica a
.ends
