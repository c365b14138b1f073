inbisfit pad I-V sweep at the pad
$libraries
vvss vss 0 0
vvdd vdd 0 $vdd
viovss iovss 0 0
viovdd iovdd 0 $iovdd
vc2p c2p 0 0
ven c2p_en 0 0
$p2c_load
vpad pad 0 0
xpad $ports $cell
.save vpad#branch
.end
