channel_op: the whole channel's operating point at 200 nA, key nodes printed
.include $ROOT/benches/photodiode.sp
.include $ROOT/analog/pl_channel.spice
Vdd vdd vdd_rip DC {vdd}
Vrip vdd_rip 0 DC 0
Vref vref_src 0 DC {vref}
Rref vref_src vref 20k
Xpd ipd pl_pd iph=200n cj=2p
Xdut vdd 0 vref ipd fout pl_channel
.nodeset v(xdut.vl)=0.748 v(xdut.va)=0.952 v(xdut.nb)=0.202 v(ipd)=0.776
+ v(xdut.xrail.g)=0.681 v(xdut.xrail.vg1)=0.358 v(xdut.xrail.vga)=0.482 v(xdut.xrail.ga)=0.928
+ v(xdut.xamp.gp)=0.582 v(xdut.xamp.vg1)=0.478 v(xdut.xamp.nc)=0.320 v(xdut.xamp.pb)=0.555
+ v(xdut.iin)=0.378 v(xdut.xring.d)=0.243 v(xdut.xring.pd)=0.393 v(xdut.xring.vcn)=0.323
+ v(xdut.xring.vcp)=0.226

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
