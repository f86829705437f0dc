* part: included from top.sp, and it includes its neighbour by a relative path
.include leaf.spice
R9 n1 0 9k
