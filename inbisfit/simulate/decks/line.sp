inbisfit pad into a 50 ohm line of 1 ns left open at the far end
$libraries
vvss vss 0 0
vvdd vdd 0 $vdd
viovss iovss 0 0
viovdd iovdd 0 $iovdd
* unit edge, shaped to vdd and to the edge's sense by bc2p
vedge edge 0 pwl(0 0 $edge_start 0 $edge_end 1)
vsense sense 0 1
bc2p c2p 0 v=v(vdd)*(v(sense)*v(edge)+(1-v(sense))*(1-v(edge)))
ven c2p_en 0 0
$p2c_load
* T element, since LTRA stops with "timestep too small" at the iovdd source on falling edges with the pad at its near end
tline pad 0 far 0 z0=50 td=1n
xpad $ports $cell
.save v(pad) v(far) v(c2p)
.end
