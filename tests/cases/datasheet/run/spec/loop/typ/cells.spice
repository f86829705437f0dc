* The cells of bench loop
* bias
.subckt bias A B
.ends
