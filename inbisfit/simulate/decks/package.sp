inbisfit package of one pin, driven by an ideal step at its die pad and open at its pin
vstep pad 0 pwl(0 0 $start 0 $end $level)
$package
.save v(pin)
.end
