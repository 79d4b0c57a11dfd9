* ripple: the channel's frequency at 200 nA without and with a 60 mV peak-to-peak,
* 2 MHz square wave (1 ns edges) on VDD, the ripple starting at four phases a quarter
* period apart, since f(200 nA) ~ 100 kHz is near a sub-harmonic of 2 MHz and one
* phase could hide the worst (review finding R8). lumen.post ripple averages each
* over the same whole number of ripple periods (row supply_ripple).
.include $ROOT/benches/channel.sp
.control
let nper = 4
compose iphs values 200e-9 200e-9 200e-9 200e-9 200e-9
compose vdds values 0 0 0 0 0
compose tempk values 0 0 0 0 0
compose rips values 0 1 1 1 1
compose ripd values 0 0 125e-9 250e-9 375e-9
.endc
.include $ROOT/benches/points.ctl
.end
