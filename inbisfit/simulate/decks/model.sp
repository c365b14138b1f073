inbisfit IBIS model played back in a playback network
viovdd iovdd 0 $iovdd
* unit edge, shaped to the edge's sense by the network's source
vedge edge 0 pwl(0 0 $edge_start 0 $edge_end 1)
vsense sense 0 1
$sources
* the pullup and power clamp currents return to ground, so read no supply current here
bpad pad 0 i=$current
ccomp pad 0 $c_comp
$network
.save v($near) v($far)
.end
