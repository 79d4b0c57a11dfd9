* channel fixture included by the channel benches
.include $ROOT/benches/photodiode.sp
.include $ROOT/analog/pl_channel.spice
Vdd vdd vdd_rip DC {vdd}
* ripple: DC 0 unless a point turns it on (points.ctl alters it to a PULSE); a source
* with no waveform sets no breakpoints, which would restart the step every 250 ns
Vrip vdd_rip 0 DC 0
Vref vref_src 0 DC {vref}
Rref vref_src vref 20k
Xpd ipd pl_pd iph=200n cj=2p
Xdut vdd 0 vref ipd fout pl_channel
* kick: 20 uA drawn from stage 1's node for 100 ns at the start (~0.45 V on its 4.4 pF), so
* the ring never rests at its balanced operating point; lumen skips the first edges
Ikick xdut.xring.n1 0 DC 0 PULSE(0 20u 1n 1n 1n 100n 1)
* the operating point starts near the working one: the rails, the amplifier's bias and the
* ring's bias loops (values of a converged operating point at tt); the op can otherwise settle
* on the rails' dead state (VL ~ 0.4 V, IPD pulled below VSS)
.nodeset v(xdut.vl)=0.748 v(xdut.va)=0.952 v(xdut.nb)=0.202 v(ipd)=0.776
+ v(xdut.xrail.g)=0.681 v(xdut.xrail.vg1)=0.358 v(xdut.xrail.vga)=0.482 v(xdut.xrail.ga)=0.928
+ v(xdut.xamp.gp)=0.582 v(xdut.xamp.vg1)=0.478 v(xdut.xamp.nc)=0.320 v(xdut.xamp.pb)=0.555
+ v(xdut.iin)=0.378 v(xdut.xring.d)=0.243 v(xdut.xring.pd)=0.393 v(xdut.xring.vcn)=0.323 v(xdut.xring.vcp)=0.226
.csparam vddc = {vdd}
.save v(fout) v(ipd) i(vdd) i(vref) v(vdd) v(vref_src)
