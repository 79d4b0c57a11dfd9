* startup: the channel powered up from zero, VDD then VREF ramped, at 200 nA and 2 uA
.include $ROOT/benches/photodiode.sp
.include $ROOT/analog/pl_channel.spice
.param tvdd = 5u
.param tvref0 = 6u
.param tvref = 5u
.csparam vddc = {vdd}
.csparam t90c = {tvref0 + 0.9 * tvref}

* no nodeset, initial condition or kick: the run starts from the all-zero operating point
Vdd vdd vdd_rip PWL(0 0 {tvdd} {vdd})
Vrip vdd_rip 0 DC 0
Vref vref_src 0 PWL(0 0 {tvref0} 0 {tvref0 + tvref} {vref})
Rref vref_src vref 20k
Xpd ipd pl_pd iph=200n cj=2p
Xdut vdd 0 vref ipd fout pl_channel
.save v(fout) v(ipd) i(vdd) i(vref) v(vdd) v(vref_src)

.control
let nper = 8
let tfloor = t90c
let textra = 200e-6
echo "t90 = $&t90c"
compose iphs values 200e-9 2e-6
compose vdds values 0 0
compose tempk values 0 0
compose rips values 0 0
compose ripd values 0 0
.endc
.include $ROOT/benches/points.ctl
.end
