resistor divider with a resistor line that lacks its second node
v1 a 0 1
r1 a b 1k
r2 b
r3 b 0 3k
.save v(b) v1#branch
.end
