floating node
v1 a 0 1
r1 a 0 1k
r2 b c 1k
.end
