.subckt cmp inp inn outp outn vdd vss
.ends cmp
