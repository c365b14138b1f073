inbisfit pad in a playback network
$libraries
vvss vss 0 0
vvdd vdd 0 $vdd
viovss iovss 0 0
viovdd iovdd 0 $iovdd
* unit edge, shaped to the edge's sense by bc2p and by the network's source
vedge edge 0 pwl(0 0 $edge_start 0 $edge_end 1)
vsense sense 0 1
bc2p c2p 0 v=v(vdd)*(v(sense)*v(edge)+(1-v(sense))*(1-v(edge)))
ven c2p_en 0 0
$p2c_load
$network
xpad $ports $cell
.save v($near) v($far)
.end
