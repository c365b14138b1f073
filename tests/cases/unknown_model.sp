unknown diode model
v1 a 0 1
r1 a b 1k
d1 b 0 nosuchdiode
.end
