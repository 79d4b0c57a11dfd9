* drift: the channel's frequency at 200 nA at -40, 0, 27, 55 and 85 C, on the corner's
* process and supply (stretch row drift; figures by lumen.post drift).
.include $ROOT/benches/channel.sp
.control
let nper = 3
compose iphs values 200e-9 200e-9 200e-9 200e-9 200e-9
compose vdds values 0 0 0 0 0
compose tempk values 233.15 273.15 300.15 328.15 358.15
compose rips values 0 0 0 0 0
compose ripd values 0 0 0 0 0
.endc
.include $ROOT/benches/points.ctl
.end
