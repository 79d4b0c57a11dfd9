* ripple: the channel's frequency at 200 nA without and with 60 mV 2 MHz square ripple on VDD at four start phases
.include $ROOT/benches/channel.sp
.control
let nper = 12
let tfloor = 5e-6
let textra = 0
compose iphs values 200e-9 200e-9 200e-9 200e-9 200e-9
compose vdds values 0 0 0 0 0
compose tempk values 0 0 0 0 0
compose rips values 0 1 1 1 1
compose ripd values 0 0 125e-9 250e-9 375e-9
.endc
.include $ROOT/benches/points.ctl
.end
