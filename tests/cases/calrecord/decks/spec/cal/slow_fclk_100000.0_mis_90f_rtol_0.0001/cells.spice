.subckt cmp inp inn outp outn vdd vss
* changed
.ends cmp
