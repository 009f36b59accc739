* The cells of bench model
* pulsegen, extracted by Magic
.subckt pulsegen a b
.ends
