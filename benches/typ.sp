* typ: the whole channel at the typical corner with pl_counter co-simulated
* (ngspice d_cosim, Icarus), the photocurrent stepped from 20 nA to 2 uA. The
* stimulus (benches/typ_stim.sp) and the read-out times come from the plan in
* lumen/typ.py; lumen.typ post prints each step's Iph, f, count and the count
* expected from f and the gate, and writes typ.png.
.include $ROOT/benches/photodiode.sp
.include $ROOT/analog/pl_channel.spice
.include $ROOT/benches/typ_stim.sp
Vdd vdd 0 DC {vdd}
Vref vref_src 0 DC {vref}
Rref vref_src vref 20k
* the photodiode's junction and dark current; its light is Ilight in typ_stim.sp
Xpd ipd pl_pd iph=0 cj=2p
Xdut vdd 0 vref ipd fout pl_channel
* kick: 20 uA drawn from stage 1's node for 100 ns at the start (~0.45 V on its 4.4 pF), so
* the ring never rests at its balanced operating point; lumen skips the first edges
Ikick xdut.xring.n1 0 DC 0 PULSE(0 20u 1n 1n 1n 100n 1)
* the operating point starts near the working one: the rails, the amplifier's bias and the
* ring's bias loops (values of a converged operating point at tt); the op can otherwise settle
* on the rails' dead state (VL ~ 0.4 V, IPD pulled below VSS)
.nodeset v(xdut.vl)=0.749 v(xdut.va)=0.994 v(xdut.nb)=0.202 v(ipd)=0.785
+ v(xdut.xrail.g)=0.62 v(xdut.xrail.vg1)=0.31 v(xdut.xrail.vga)=0.48 v(xdut.xrail.ga)=0.75
+ v(xdut.xamp.gp)=0.51 v(xdut.xamp.vg1)=0.52 v(xdut.xamp.nc)=0.338 v(xdut.xamp.pb)=0.597
+ v(xdut.iin)=0.56 v(xdut.xring.d)=0.25 v(xdut.xring.pd)=0.4 v(xdut.xring.vcn)=0.34 v(xdut.xring.vcp)=0.21

* pl_counter in the VDD domain: bridges at VDD/2, 1 ps delays (the defaults are 1 ns)
aad [clk rst fout start gs3 gs2 gs1 gs0] [dclk drst dfin dstart dgs3 dgs2 dgs1 dgs0] typ_a2d
.model typ_a2d adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
acnt [dclk drst dfin dstart dgs3 dgs2 dgs1 dgs0]
+ [dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dovf dvalid] typ_counter
.model typ_counter d_cosim simulation="ivlng" sim_args=["pl_counter.vvp"] delay=1e-12
ada [dc15 dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dovf dvalid]
+ [c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ovf valid] typ_d2a
.model typ_d2a dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)
* the count as one number, for the read-out
Bcount count 0 V = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5)
+ + 64*v(c6) + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11)
+ + 4096*v(c12) + 8192*v(c13) + 16384*v(c14) + 32768*v(c15)
.save v(fout) v(count) v(ovf) v(valid) v(vdd)
.tran 50e-9 {typ_tstop} 0 12.5e-9

.control
shell iverilog -g2012 -o pl_counter.vvp $ROOT/rtl/pl_counter.sv
run
set wr_singlescale
set wr_vecnames
wrdata typ.dat v(fout) v(count) v(ovf) v(valid)
let vdd0 = v(vdd)[0]
echo "vdd_v = $&vdd0"
.endc
.end
