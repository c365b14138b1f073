resistor divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.save v(b) v1#branch
.end
