* transfer_low: as transfer, with the range extended down to 5 nA: 8 log-spaced
* currents, 5 nA to 2 uA (stretch row inl_5na; figures by lumen.post transfer_low).
.include $ROOT/benches/channel.sp
.control
let nper = 2
compose iphs values 5e-9 11.77e-9 27.70e-9 65.18e-9 153.4e-9 361.1e-9 849.8e-9 2e-6
compose vdds values 0 0 0 0 0 0 0 0
compose tempk values 0 0 0 0 0 0 0 0
compose rips values 0 0 0 0 0 0 0 0
compose ripd values 0 0 0 0 0 0 0 0
.endc
.include $ROOT/benches/points.ctl
.end
