* drift: the channel's frequency at 200 nA at -40, 0, 27, 55 and 85 C
.include $ROOT/benches/channel.sp
.control
let nper = 2
let tfloor = 5e-6
let textra = 0
compose iphs values 200e-9 200e-9 200e-9 200e-9 200e-9
compose vdds values 0 0 0 0 0
compose tempk values 233.15 273.15 300.15 328.15 358.15
compose rips values 0 0 0 0 0
compose ripd values 0 0 0 0 0
.endc
.include $ROOT/benches/points.ctl
.end
