* overload: the channel over range, at 4, 10 and 100 uA
.include $ROOT/benches/channel.sp
.control
let nper = 2
let tfloor = 5e-6
let textra = 0
compose iphs values 4e-6 10e-6 100e-6
compose vdds values 0 0 0
compose tempk values 0 0 0
compose rips values 0 0 0
compose ripd values 0 0 0
echo "clk_min_hz = 8e6"
.endc
.include $ROOT/benches/points.ctl
.end
