* drift: the channel's frequency at 200 nA at -40, 0, 27, 55 and 85 C, on the corner's
* process and supply (stretch row drift; figures by lumen.post drift).
.include $ROOT/benches/channel.sp
.control
compose iphs values 200e-9 200e-9 200e-9 200e-9 200e-9
compose vdds values 0 0 0 0 0
compose temps values -40 0 27 55 85
compose ripd values -1 -1 -1 -1 -1
.endc
.include $ROOT/benches/points.ctl
.end
