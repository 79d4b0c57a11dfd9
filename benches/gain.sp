gain: current gain I(IOUT)/Iph of pl_amp on pl_rail, into pl_ring's input held static
* No oscillating ring, so the DC points exist. pl_ring is held as in bias_op (G1 = VL,
* G2 = VSS, N1 = N2 = VL/2) and its regulated input sink is the load.
* One DC sweep of Vt, each point started from the one before, with the one op from
* scratch at t = -40: the rail at full supply, the amplifier's and ring's own supplies at
* zero. From t = -40 to -20 the amplifier's ideal 0.95 V, its local NB diode's current,
* the ring's ideal VL and Iph (2 uA) rise from zero (s) with the three blocks apart; from
* -20 to 0 r goes 0 to 1 and joins them as in the channel (Bva and Breta, Bvl and Bret);
* from 0 to 10 Iph falls from 2 uA to 1 uA in equal ratios. An op of the joined circuit,
* or of the blocks apart at full supply, fails at one corner or another; below about
* 100 nA the held ring's bias loops fold under mismatch, so the ratio at low currents
* comes from amp_op (ratio_k_*).
* Figures: gain at 1 uA (row gain_spread) and gain_2u.

.include $ROOT/benches/photodiode.sp

Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 20k
XRAIL vdd 0 vref vl var nb pl_rail
Vt t 0 0
Bs s 0 V = min(max((v(t) + 40)/20, 0), 1)
Br r 0 V = min(max((v(t) + 20)/20, 0), 1)
XPD ipd pl_pd iph=0 cj=2p
Bph ipd 0 I = 2u*v(s)*pwr(0.5, max(v(t), 0)/10)
Binbl 0 nbl I = 50n*v(s)
XNBL nbl nbl 0 0 sg13_lv_nmos w=1u l=4u ng=1
Bnb nba 0 V = (1 - v(r))*v(nbl) + v(r)*v(nb)
XDUT va 0 ipd nba iout pl_amp
VM iout iin 0
XRING vlr 0 iin outp outn pl_ring
Bvl vlr0 0 V = (1 - v(r))*{vref}*v(s) + v(r)*v(vl)
Vsn vlr0 vlr 0
Bret vl 0 I = v(r)*i(Vsn)
Bva vas 0 V = (1 - v(r))*0.95*v(s) + v(r)*v(var)
VIA vas va 0
Breta var 0 I = v(r)*i(VIA)
Vg1 xring.g1 vlr 0
Vg2 xring.g2 0 0
Bn1 xring.n1 0 V = 0.5*v(vlr)
Bn2 xring.n2 0 V = 0.5*v(vlr)

.control
set noaskquit
* no transient operating point: a failed op must fail the run
optran 1 1 1 0 10u 0
* 1 TOhm from every node to ground and reltol 1e-3, as in amp_op: the first op fails at
* one corner or another without them
option rshunt=1e12
option reltol=1e-3

dc Vt -40 10 1
if length(v(t)) < 51
  echo "ERROR: sweep ended early"
  quit 1
end
let tr = v(r)
let io = i(vm)
let ip = 2e-6*0.5^(v(t)/10)
if abs(tr[40] - 1) > 1e-9
  echo "ERROR: sweep did not reach r = 1"
  quit 1
end
let g2 = io[40]/ip[40]
let g1 = io[50]/ip[50]
echo "gain_2u = $&g2"
echo "gain = $&g1"
quit 0
.endc
.end
