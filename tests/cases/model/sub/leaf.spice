.subckt celly A B
.subckt inner C D
R2 C D 1
.ends inner
R3 A B 3k
.ends celly
C9 n1 0 1p
