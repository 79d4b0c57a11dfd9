* typ: the whole channel at tt, photocurrent stepped 20 nA..2 uA, pl_counter co-simulated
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

* pl_counter in the VDD domain: input bridges at VDD/2, 1 ps delays (the defaults are 1 ns);
* no outputs (null): an output change would cut the analog time step
aad [rst fout start gs3 gs2 gs1 gs0] [drst dfin dstart dgs3 dgs2 dgs1 dgs0] typ_a2d
.model typ_a2d adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
acnt [drst dfin dstart dgs3 dgs2 dgs1 dgs0] null typ_counter
.model typ_counter d_cosim simulation="ivlng" sim_args=["pl_counter_typ.vvp"]
.save v(fout) v(vdd)
* typ_tmax: the channel's transients need an internal step of a few ns at most
* (doc/failures/channel-timestep-too-small.md)
.tran 50e-9 {typ_tstop} 0 {typ_tmax}

.control
shell iverilog -g2012 -s pl_counter_typ -o pl_counter_typ.vvp $ROOT/tb/pl_counter_typ.sv $ROOT/rtl/pl_counter.sv
run
set wr_singlescale
set wr_vecnames
wrdata typ.dat v(fout)
let vdd0 = v(vdd)[0]
echo "vdd_v = $&vdd0"
.endc
.end
