* transfer: the channel's frequency at 7 log-spaced currents, 20 nA to 2 uA
.include $ROOT/benches/channel.sp
.control
let nper = 2
let tfloor = 5e-6
let textra = 0
compose iphs values 20e-9 43.09e-9 92.83e-9 200e-9 430.9e-9 928.3e-9 2e-6
compose vdds values 0 0 0 0 0 0 0
compose tempk values 0 0 0 0 0 0 0
compose rips values 0 0 0 0 0 0 0
compose ripd values 0 0 0 0 0 0 0
.endc
.include $ROOT/benches/points.ctl
.end
