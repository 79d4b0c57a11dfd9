* transfer_low: the channel's frequency at 7 log-spaced currents from 5 nA, below and between transfer's own
.include $ROOT/benches/channel.sp
.control
let nper = 2
let tfloor = 5e-6
let textra = 0
compose iphs values 5e-9 11.77e-9 27.70e-9 65.18e-9 153.4e-9 361.1e-9 849.8e-9
compose vdds values 0 0 0 0 0 0 0
compose tempk values 0 0 0 0 0 0 0
compose rips values 0 0 0 0 0 0 0
compose ripd values 0 0 0 0 0 0 0
.endc
.include $ROOT/benches/points.ctl
.end
