inbisfit Out4mA driving the In pad through a 50 ohm, 2 ns line
$libraries
vvss vss 0 0
vvdd vdd 0 $vdd
viovss iovss 0 0
viovdd iovdd 0 $iovdd
vc2p c2p 0 $vdd
xdriver $driver_ports sg13g2_IOPadOut4mA
oline near 0 far 0 line50
.model line50 ltra r=0 g=0 l=100n c=40p len=1
xreceiver $receiver_ports sg13g2_IOPadIn
cp2c p2c 0 10f
.end
