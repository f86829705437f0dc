* the cells of a test run (tests/datasheet.test)
* The cells of bench linearity
* core, extracted by Magic
.subckt core A B
.ends
* bias
.subckt bias A B
.ends
