* supply: the channel's frequency at 200 nA with VDD at 1.14, 1.20, 1.26 and 1.32 V
.include $ROOT/benches/channel.sp
.control
let nper = 2
let tfloor = 5e-6
let textra = 0
compose iphs values 200e-9 200e-9 200e-9 200e-9
compose vdds values 1.14 1.20 1.26 1.32
compose tempk values 0 0 0 0
compose rips values 0 0 0 0
compose ripd values 0 0 0 0
.endc
.include $ROOT/benches/points.ctl
.end
