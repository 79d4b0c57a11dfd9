gain: current gain I(IOUT)/Iph of pl_amp on pl_rail, into pl_ring's input held static
* No oscillating ring, so the DC points exist. pl_ring is held as in bias_op (G1 = VL,
* G2 = VSS, N1 = N2 = VL/2) and its regulated input sink is the load.
* One DC sweep of Vt, each point started from the one before. From t = -20 to 0 r goes
* 0 to 1 at 2 uA: at r = 0 the rail, the amplifier (on an ideal 0.95 V and a local NB
* diode) and the ring (on an ideal VL) are apart and their op converges from scratch in
* every mismatch seed; at r = 1 they are joined as in the channel (Bva and Breta, Bvl and
* Bret). From t = 0 to 10 Iph falls from 2 uA to 1 uA in equal ratios at r = 1.
* Sweeps that restart at lower currents fail to converge in some seeds, and below about
* 100 nA the held ring's bias loops fold under mismatch, so the ratio at low currents
* comes from amp_op (ratio_k_*).
* Figures: gain at 1 uA (row gain_spread) and gain_2u.

.include $ROOT/benches/photodiode.sp

Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 20k
XRAIL vdd 0 vref vl var nb pl_rail
Vt t 0 0
Br r 0 V = min(max((v(t) + 20)/20, 0), 1)
XPD ipd pl_pd iph=0 cj=2p
Iph ipd 0 2u
Bph ipd 0 I = 2u*(pwr(0.5, max(v(t), 0)/10) - 1)
Inbl 0 nbl 50n
XNBL nbl nbl 0 0 sg13_lv_nmos w=1u l=4u ng=1
Bnb nba 0 V = (1 - v(r))*v(nbl) + v(r)*v(nb)
XDUT va 0 ipd nba iout pl_amp
VM iout iin 0
XRING vlr 0 iin outp outn pl_ring
Bvl vlr0 0 V = (1 - v(r))*{vref} + v(r)*v(vl)
Vsn vlr0 vlr 0
Bret vl 0 I = v(r)*i(Vsn)
Bva vas 0 V = (1 - v(r))*0.95 + v(r)*v(var)
VIA vas va 0
Breta var 0 I = v(r)*i(VIA)
Vg1 xring.g1 vlr 0
Vg2 xring.g2 0 0
Vn1 xring.n1 0 {vref/2}
Vn2 xring.n2 0 {vref/2}
.nodeset v(vl)={vref} v(ipd)=0.7 v(iin)={vref/2} v(xdut.h)=0.7 v(xdut.gp)=0.55 v(xdut.vg1)=0.5

.control
set noaskquit
* no transient operating point: a failed op must fail the run
optran 1 1 1 0 10u 0
dc Vt -20 10 1
if length(v(t)) < 31
  echo "ERROR: sweep ended early"
  quit 1
end
let tr = v(r)
let io = i(vm)
let ip = 2e-6*0.5^(v(t)/10)
if abs(tr[20] - 1) > 1e-9
  echo "ERROR: sweep did not reach r = 1"
  quit 1
end
let g2 = io[20]/ip[20]
let g1 = io[30]/ip[30]
echo "gain_2u = $&g2"
echo "gain = $&g1"
quit 0
.endc
.end
