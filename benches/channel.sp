* channel fixture, included by the channel benches: pl_channel fed from the corner's
* supply {vdd} (with a ripple source in series, off unless a bench sets it) and from the
* bench reference {vref} through its 20 kOhm source impedance; the photodiode model
* on IPD. The ring is kicked by holding one stage's node at VSS for the operating point.
.include $ROOT/benches/photodiode.sp
.include $ROOT/analog/pl_channel.spice
Vdd vdd vdd_rip DC {vdd}
Vrip vdd_rip 0 DC 0
Vref vref_src 0 DC {vref}
Rref vref_src vref 20k
Xpd ipd pl_pd iph=200n cj=2p
Xdut vdd 0 vref ipd fout pl_channel
.ic v(xdut.KICK)=0
.save v(fout) v(ipd) i(vdd) i(vref) v(vdd) v(vref_src)
