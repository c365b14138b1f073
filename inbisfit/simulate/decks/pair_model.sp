inbisfit pair of IBIS models driven by complementary edges into a coupled pair
viovdd iovdd 0 $iovdd
$sources
* the pullup and power clamp currents return to ground, so read no supply current here
bpadp padp 0 i=$positive
ccompp padp 0 $c_comp
bpadn padn 0 i=$negative
ccompn padn 0 $c_comp
$network
.save v(padp) v(padn) v(farp) v(farn)
.end
