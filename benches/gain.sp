* gain: the amplifier's current gain I(IOUT)/Iph inside the channel, from the DC
* operating point: at 1 uA for the row gain_spread (sigma/mean over 40 mismatch
* samples), and at 20 nA, 200 nA and 2 uA for review finding R2 (the 1:5 ratio must not
* move with current). IOUT is the current through pl_channel's sense source between
* the amplifier and the ring.
.include $ROOT/benches/channel.sp
.save i(v.xdut.viout)
.control
alter @i.xpd.iph[dc] = 1e-6
op
let g = i(v.xdut.viout) / 1e-6
echo "gain = $&g"
alter @i.xpd.iph[dc] = 20e-9
op
let g = i(v.xdut.viout) / 20e-9
echo "gain_20n = $&g"
alter @i.xpd.iph[dc] = 200e-9
op
let g = i(v.xdut.viout) / 200e-9
echo "gain_200n = $&g"
alter @i.xpd.iph[dc] = 2e-6
op
let g = i(v.xdut.viout) / 2e-6
echo "gain_2u = $&g"
.endc
.end
