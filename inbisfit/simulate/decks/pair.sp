inbisfit pair of pads driven by complementary edges into a coupled pair
$libraries
vvss vss 0 0
vvdd vdd 0 $vdd
viovss iovss 0 0
viovdd iovdd 0 $iovdd
* unit edges of the inverting pin and of the non-inverting pin, which launches the lag later
vedge edge 0 pwl(0 0 $edge_start 0 $edge_end 1)
vlagged lagged 0 pwl(0 0 $lagged_start 0 $lagged_end 1)
vsense sense 0 1
bc2pp c2pp 0 v=v(vdd)*(v(sense)*v(lagged)+(1-v(sense))*(1-v(lagged)))
bc2pn c2pn 0 v=v(vdd)*((1-v(sense))*v(edge)+v(sense)*(1-v(edge)))
ven c2p_en 0 0
xpositive $positive_ports $cell
xnegative $negative_ports $cell
$network
.save v(padp) v(padn) v(farp) v(farn)
.end
