channel_op: the whole channel's operating point at 200 nA, key nodes printed
* the channel fixture and its nodesets; the kick's current is zero at the op
.include $ROOT/benches/channel.sp

.control
save all
op
let vl_v = v(xdut.vl)
echo "vl_v = $&vl_v"
let va_v = v(xdut.va)
echo "va_v = $&va_v"
let nb_v = v(xdut.nb)
echo "nb_v = $&nb_v"
let ipd_v = v(ipd)
echo "ipd_v = $&ipd_v"
let iin_v = v(xdut.iin)
echo "iin_v = $&iin_v"
let g_v = v(xdut.xrail.g)
echo "g_v = $&g_v"
let ga_v = v(xdut.xrail.ga)
echo "ga_v = $&ga_v"
let ivdd_ua = -vdd#branch * 1e6
echo "ivdd_ua = $&ivdd_ua"
let iout_ua = v.xdut.viout#branch * 1e6
echo "iout_ua = $&iout_ua"
let ivl_ua = v.xdut.vvl#branch * 1e6
echo "ivl_ua = $&ivl_ua"
let iva_ua = v.xdut.vva#branch * 1e6
echo "iva_ua = $&iva_ua"
.endc
.end
