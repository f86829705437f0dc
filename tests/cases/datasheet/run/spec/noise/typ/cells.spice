* The cells of bench noise
* bias
.subckt bias A B
.ends
