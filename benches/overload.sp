* overload (review finding R5): the channel at full scale (2 uA) and over range
* (4, 10 and 100 uA). The amplifier's clamp must keep the reading above full scale
* and below a quarter of the slowest counter clock (8 MHz), so that the count is over
* range and the counter's phase check sees no aliasing (figures by lumen.post overload).
.include $ROOT/benches/channel.sp
.control
let nper = 2
compose iphs values 2e-6 4e-6 10e-6 100e-6
compose vdds values 0 0 0 0
compose tempk values 0 0 0 0
compose rips values 0 0 0 0
compose ripd values 0 0 0 0
echo "clk_min_hz = 8e6"
.endc
.include $ROOT/benches/points.ctl
.end
