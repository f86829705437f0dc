Title line of a test deck
* a comment
.include sub/part.spice
.subckt keep A B
R1 A B 1k
.ends keep
.subckt cellx A B
R1 A B 2k
.ends cellx
X1 n1 0 keep
X2 n1 0 cellx
V1 n1 0 1
.end
