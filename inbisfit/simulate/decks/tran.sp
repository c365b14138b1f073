inbisfit pad V-t capture into a resistive fixture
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
rfixture pad fixture 50
vfixture fixture 0 0
xpad $ports $cell
.save v(pad) v(c2p)
.end
