amp_op: pl_amp operating points on pl_rail, loaded by pl_ring's input
* pl_rail from {vdd} and {vref} (20 kOhm) gives VA and NB. pl_ring is held static as in
* bias_op (G1 = VL, G2 = VSS, N1 = N2 = VL/2), so its regulated input sink is the
* amplifier's load; Bvm between IOUT and IIN sets V(IOUT) - V(IIN) and VM senses IOUT.
*
* Every figure comes from one DC sweep of Vt (t = -40..2226), each point started from the
* one before, so there is one op from scratch: at t = -40, with the rail at full supply
* and the amplifier's and ring's own supplies at zero. From t = -40 to 0 the amplifier's
* ideal 0.95 V, its local NB diode's current, the ring's ideal VL and Iph (2 uA) rise
* from zero (s = 0..1) with the three blocks apart (r = 0). At r = 1 the amplifier runs
* on the rail's VA (Bva, with Breta drawing its current from the rail) and NB, and the
* ring on VL (Bvl, Bret). Joined, or apart at full supply, the first op fails at one
* corner or another, and which one changes with any edit; separate sweeps after a reset
* fail the same way.
* Schedule (t: what moves; figures at the points named)
*   -40..0     s 0 -> 1
*   0..10      r 0 -> 1 at 2 uA
*   10..16     Iph 2 uA -> 20 nA, 1/3 decade a point: the 7 currents
*   16..85     VA moved at 20 nA and 2 uA: -50 mV (points 21, 27), +50 mV (37, 43),
*              0.90 V (53, 59), 1.00 V (69, 75)
*   85..190    20 nA: V(IOUT) - V(IIN) from -0.25 V to +0.25 V in 10 mV points (105..155)
*   190..336   2 uA: V(IOUT) - V(IIN) from -0.30 V to +0.25 V in 10 mV points (216..271);
*              lower, or higher with the way back, the sweep fails at ff_hot (V(IOUT)
*              above X there), so compl_hi_mv is at most V(IIN) + 250 mV
*   336..1876  VA to the ideal 0.95 V (u 1 -> 0; with NB and VL also moved, r, the
*              sweep fails at ff_hot), Iph 2 -> 100 uA in steps of 0.26 % (the clamp's
*              onset needs them), VA back to the rail's (u 0 -> 1). Upward on the
*              rail's VA the sweep fails near 3 uA at ss_cold, and converges on an
*              ideal VA.
*   1876..2226 overload, down: 100 -> 10 uA in 1 uA points, -> 4 uA in 100 nA points,
*              -> 2 uA in 10 nA points
*
* Figures
*   sat_min_mv_20n, sat_min_mv_2u   least |vds| - |vdsat| over the devices in plist and
*       nlist (mV); the clamp and hold devices, off in normal work, and the triode halves
*       of the series stacks (XNP0, XNKA, XNY1, 3, 5, 7) are printed apart
*   x_va_mv_20n, x_va_mv_2u   V(IPD) - VA
*   ratio_k_<I>, ratio_flat_pct, ratio_resid_pct   IOUT / (5 Iph) at 7 currents; the
*       flatness of (IOUT - c) / (5 Iph) and the worst residual of the fit IOUT = g Iph + c
*       (weights 1/Iph)
*   pd_move_mv            max - min of V(IPD) over the 7 currents
*   iva_ua_20n, iva_ua_2u, iva_ua_100u   current drawn by pl_amp from VA
*   iin_min_v, iin_max_v  the ring's input pin over the 7 currents
*   iout_clamp_ua_<I>, iout_over_2u_<I>, ipd_v_<I>   IOUT, IOUT over IOUT at 2 uA, and
*       V(IPD) at Iph = 4, 10, 100 uA
*   iout_fall_ua          largest fall of IOUT between successive points of 2..100 uA
*   ipd_min_v             least V(IPD) over 2..100 uA
*   zout_err_pct_<I>      (IOUT at V(IOUT) = 0.2 V - IOUT at 0.6 V) / IOUT, 20 nA and 2 uA
*   compl_lo_mv, compl_hi_mv   V(IOUT) range where IOUT stays within 0.1 % of its value
*       at 0.4 V (2 uA)
*   sat_min_mv_<I>_vam50 / _vap50, ratio_2u20n_vam50 / _vap50   VA moved by -50 / +50 mV
*   sat_min_mv_window, ratio_2u20n_va090 / _va100   VA set to 0.90 and 1.00 V

.include $ROOT/benches/photodiode.sp

Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 20k
XRAIL vdd 0 vref vl var nb pl_rail
Vt t 0 0
* the amplifier's and ring's ideal supplies from zero, t = -40..0
Bs s 0 V = min(max((v(t) + 40)/40, 0), 1)

* schedules
Br r 0 V = pwl(v(t), -41, 0, 0, 0, 10, 1, 2230, 1)
* VA alone, on the overload's way up: the ideal 0.95 V
Bu u 0 V = pwl(v(t), -41, 0, 0, 0, 10, 1, 336, 1, 376, 0, 1866, 0, 1876, 1, 2230, 1)
* ln(Iph / 1 uA)
Blni lni 0 V = pwl(v(t), -41, 0.693147, 10, 0.693147, 16, -3.912023, 21, -3.912023,
+ 27, 0.693147, 37, 0.693147, 43, -3.912023, 53, -3.912023, 59, 0.693147, 69, 0.693147,
+ 75, -3.912023, 190, -3.912023, 196, 0.693147, 376, 0.693147, 1866, 4.605170, 2230, 4.605170)
* Iph / 1 uA on the overload's way down
Biov iov 0 V = pwl(v(t), -41, 100, 1876, 100, 1966, 10, 2026, 4, 2226, 2, 2230, 2)
Bisw isw 0 V = v(t) < 1875.5 ? exp(v(lni)) : v(iov)
Bpsh psh 0 V = pwl(v(t), -41, 0, 16, 0, 21, -0.05, 27, -0.05, 37, 0.05, 43, 0.05, 53, 0, 2230, 0)
Bpabs pabs 0 V = pwl(v(t), -41, 0, 43, 0, 53, 1, 75, 1, 85, 0, 2230, 0)
Bpva pva 0 V = pwl(v(t), -41, 0.9, 59, 0.9, 69, 1, 2230, 1)
Bvmv vmv 0 V = pwl(v(t), -41, 0, 85, 0, 105, -0.25, 155, 0.25, 190, 0, 196, 0, 216, -0.3,
+ 271, 0.25, 336, 0, 2230, 0)

Binbl 0 nbl I = 50n*v(s)
XNBL nbl nbl 0 0 sg13_lv_nmos w=1u l=4u ng=1
Bnb nba 0 V = (1 - v(r))*v(nbl) + v(r)*v(nb)
Bmva mva 0 V = v(u)*(v(var) + v(psh) + v(pabs)*(v(pva) - v(var)))
Bva vas 0 V = (1 - v(u))*0.95*v(s) + v(mva)
VIA vas va 0
Breta var 0 I = v(u)*i(VIA)
XPD ipd pl_pd iph=0 cj=2p
* a plain 2 uA source for the first op, and the schedule's change on top of it
Bph ipd 0 I = 1u*v(isw)*v(s)
XDUT va 0 ipd nba iout pl_amp
VM iout im 0
Bvm im iin V = v(vmv)
XRING vlr 0 iin outp outn pl_ring
Bvl vlr0 0 V = (1 - v(r))*{vref}*v(s) + v(r)*v(vl)
Vsn vlr0 vlr 0
Bret vl 0 I = v(r)*i(Vsn)
Vg1 xring.g1 vlr 0
Vg2 xring.g2 0 0
Bn1 xring.n1 0 V = 0.5*v(vlr)
Bn2 xring.n2 0 V = 0.5*v(vlr)

.control
set noaskquit
* no transient operating point: a failed op must fail the run
optran 1 1 1 0 10u 0
* 1 TOhm from every node to ground (1 pA at 1 V, 5e-5 of 20 nA) and reltol 1e-3: without
* both the first op fails at one corner or another, and which one changes with any edit
option rshunt=1e12
option reltol=1e-3
set plist = ( xmp0 xmpc xmpb xma xm1 xmp xm2 xm3a xm3b xm3c xm3d xm3e xm4 xmp2 xmc xms )
set nlist = ( xnp1 xmnc xnpb xcpb xna xca xny2 xny4 xny6 xny8 xmf xnh1 xch1 xnh2 xch2 xnh3 xch3 xnh4 xch4 xnh5 xch5 xnkb xmg )
set offp = ( xmd xmu )
set offn = ( xnp0 xnka xny1 xny3 xny5 xny7 xnvh xmh )
set nodes = ( vg1 gp y h k gc nc pb pbd pb0 w vh )
set mid = _
set fail = 0
* the supply ramp's points come first in every vector
let o = 40
set idp = ( xm1 xm4 xmp xmp2 xmd xm2 )
set idn = ( xnpb xnkb xmg xmf )
set svl = ( )
foreach d $idp
  set svl = ( $svl @n.xdut.{$d}.nsg13_lv_pmos[ids] )
end
foreach d $idn
  set svl = ( $svl @n.xdut.{$d}.nsg13_lv_nmos[ids] )
end
foreach d $plist $offp
  set svl = ( $svl @n.xdut.{$d}.nsg13_lv_pmos[vsat] )
end
foreach d $nlist $offn
  set svl = ( $svl @n.xdut.{$d}.nsg13_lv_nmos[vsat] )
end
let smin = 0
let ipv = vector(7)
let iov = vector(7)
let vxv = vector(7)
let viv = vector(7)
let vav = vector(7)
let olv = vector(351)
let xov = vector(351)
let ivo = vector(351)
let swin = 10
let lo = 1
let hi = 0

save v(t) v(r) v(isw) v(ipd) v(iin) v(iout) v(va) i(vm) i(via) i(vsn) v(xdut.w) v(xdut.gp) v(xdut.vh)
foreach n $nodes
  save v(xdut.{$n})
end
save $svl
dc Vt -40 2226 1
if length(v(t)) < 2267
  let nlen = length(v(t))
  echo "ERROR: sweep ended early, after $&nlen points"
  quit 1
end
let tr = v(r)
let tiph = v(isw)*1e-6

* ---------- 7 log-spaced currents, 2 uA down to 20 nA ----------
let tio = i(vm)
let tx = v(ipd)
let tin = v(iin)
let tva = v(va)
let tiva = -i(via)
let tib = @n.xdut.xnpb.nsg13_lv_nmos[ids]
let tsn = i(vsn)
let j = 0
while j < 7
  let ix = o + 10 + j
  let k = 6 - j
  if abs(tr[$&ix] - 1) > 1e-9
    echo "ERROR: main point $&j is not at r = 1"
    set fail = 1
  end
  let ipv[k] = tiph[$&ix]
  let iov[k] = tio[$&ix]
  let vxv[k] = tx[$&ix]
  let viv[k] = tin[$&ix]
  let vav[k] = tva[$&ix]
  if (k = 0) | (k = 6)
    if k = 0
      set cur = at_20n
    else
      set cur = at_2u
    end
    let vaa = tva[$&ix]
    let vx = tx[$&ix]
    let vio = tin[$&ix]
    let ivaa = -tiva[$&ix]*1e6
    let ib = tib[$&ix]*1e9
    let ilr = tsn[$&ix]*1e6
    echo "info Iph $cur: VA $&vaa V, IPD $&vx V, IIN $&vio V, I(VA) $&ivaa uA, Ib $&ib nA, ring's VL current $&ilr uA"
    foreach n $nodes
      let tv = v(xdut.{$n})
      let vn = tv[$&ix]
      echo "info Iph $cur: $n $&vn V"
    end
    foreach d $idp
      let tv = @n.xdut.{$d}.nsg13_lv_pmos[ids]
      let vn = tv[$&ix]*1e9
      echo "info Iph $cur: I($d) $&vn nA"
    end
    foreach d $idn
      let tv = @n.xdut.{$d}.nsg13_lv_nmos[ids]
      let vn = tv[$&ix]*1e9
      echo "info Iph $cur: I($d) $&vn nA"
    end
    let smin = 10
    set sname = none
    foreach d $plist
      let tm = @n.xdut.{$d}.nsg13_lv_pmos[vsat]
      let m = tm[$&ix]
      let mmv = m*1000
      echo "margin $d Iph=$cur: $&mmv mV"
      if m < smin
        let smin = m
        set sname = $d
      end
    end
    foreach d $nlist
      let tm = @n.xdut.{$d}.nsg13_lv_nmos[vsat]
      let m = tm[$&ix]
      let mmv = m*1000
      echo "margin $d Iph=$cur: $&mmv mV"
      if m < smin
        let smin = m
        set sname = $d
      end
    end
    foreach d $offp
      let tm = @n.xdut.{$d}.nsg13_lv_pmos[vsat]
      let mmv = tm[$&ix]*1000
      echo "margin (apart) $d Iph=$cur: $&mmv mV"
    end
    foreach d $offn
      let tm = @n.xdut.{$d}.nsg13_lv_nmos[vsat]
      let mmv = tm[$&ix]*1000
      echo "margin (apart) $d Iph=$cur: $&mmv mV"
    end
    let sminmv = smin*1000
    echo "info least margin at $cur: device $sname"
    let xva = 1000*(vx - vaa)
    if k = 0
      echo "x_va_mv_20n = $&xva"
      echo "sat_min_mv_20n = $&sminmv"
      echo "iva_ua_20n = $&ivaa"
    else
      echo "x_va_mv_2u = $&xva"
      echo "sat_min_mv_2u = $&sminmv"
      echo "iva_ua_2u = $&ivaa"
    end
  end
  let j = j + 1
end
let base = iov[6]/iov[0]
let va2u = vav[6]

let rk = iov/(5*ipv)
let rk0 = rk[0]
let rk1 = rk[1]
let rk2 = rk[2]
let rk3 = rk[3]
let rk4 = rk[4]
let rk5 = rk[5]
let rk6 = rk[6]
echo "ratio_k_20n = $&rk0"
echo "ratio_k_43n = $&rk1"
echo "ratio_k_93n = $&rk2"
echo "ratio_k_200n = $&rk3"
echo "ratio_k_431n = $&rk4"
echo "ratio_k_928n = $&rk5"
echo "ratio_k_2000n = $&rk6"
* weighted fit IOUT = g Iph + c, weights 1/Iph
let w = 1/ipv
let s0 = 7*mean(w)
let sx = 7*mean(w*ipv)
let sxx = 7*mean(w*ipv*ipv)
let sy = 7*mean(w*iov)
let sxy = 7*mean(w*ipv*iov)
let g = (s0*sxy - sx*sy)/(s0*sxx - sx*sx)
let c = (sy - g*sx)/s0
let rr = (iov - c)/(5*ipv)
let rflat = 100*(vecmax(rr) - vecmin(rr))/mean(rr)
let res = 100*abs(iov - g*ipv - c)/(g*ipv)
let rres = vecmax(res)
let gk = g/5
let cna = c*1e9
echo "info fit: gain/5 = $&gk, offset = $&cna nA"
echo "ratio_flat_pct = $&rflat"
echo "ratio_resid_pct = $&rres"
let pdm = 1000*(vecmax(vxv) - vecmin(vxv))
echo "pd_move_mv = $&pdm"
let vimin = vecmin(viv)
let vimax = vecmax(viv)
echo "iin_min_v = $&vimin"
echo "iin_max_v = $&vimax"

* ---------- overload, down from 100 uA ----------
let tw = v(xdut.w)
let tgp = v(xdut.gp)
let tvh = v(xdut.vh)
let j = 0
while j < 351
  let ix = o + 2226 - j
  let olv[j] = tio[$&ix]
  let xov[j] = tx[$&ix]
  let ivo[j] = -tiva[$&ix]
  let j = j + 1
end
foreach j 50 100 200 220 260 270 290 350
  let ix = o + 2226 - $j
  let icl = tio[$&ix]*1e6
  let ipu = tiph[$&ix]*1e6
  let vx = tx[$&ix]
  let vw = tw[$&ix]
  let vgp = tgp[$&ix]
  let vh = tvh[$&ix]
  let vaa = tva[$&ix]
  let ivaa = -tiva[$&ix]*1e6
  echo "info overload Iph $&ipu uA: IOUT $&icl uA, IPD $&vx V, W $&vw V, GP $&vgp V, VH $&vh V, VA $&vaa V, I(VA) $&ivaa uA"
end
* 4, 10 and 100 uA are overload points 200, 260 and 350
let i2 = olv[0]
let ic4 = olv[200]*1e6
let ic10 = olv[260]*1e6
let ic100 = olv[350]*1e6
let ir4 = olv[200]/i2
let ir10 = olv[260]/i2
let ir100 = olv[350]/i2
let x4 = xov[200]
let x10 = xov[260]
let x100 = xov[350]
let iv100 = ivo[350]*1e6
echo "iout_clamp_ua_4u = $&ic4"
echo "iout_clamp_ua_10u = $&ic10"
echo "iout_clamp_ua_100u = $&ic100"
echo "iout_over_2u_4u = $&ir4"
echo "iout_over_2u_10u = $&ir10"
echo "iout_over_2u_100u = $&ir100"
echo "ipd_v_4u = $&x4"
echo "ipd_v_10u = $&x10"
echo "ipd_v_100u = $&x100"
echo "iva_ua_100u = $&iv100"
let dfall = olv[0,349] - olv[1,350]
let fall = vecmax(dfall)*1e6
if fall < 0
  let fall = 0
end
echo "iout_fall_ua = $&fall"
let xmin = vecmin(xov)
echo "ipd_min_v = $&xmin"

* ---------- output impedance and compliance ----------
let tvo = v(iout)
foreach s 0 2
  if $s = 0
    set nvs = 50
    let i0 = 105
  else
    set nvs = 55
    let i0 = 216
  end
  let nv = $nvs + 1
  let vo = vector(nv)
  let io = vector(nv)
  let j = 0
  while j < nv
    let ix = o + i0 + j
    let vo[j] = tvo[$&ix]
    let io[j] = tio[$&ix]
    let j = j + 1
  end
  * IOUT at V(IOUT) = 0.2, 0.4 and 0.6 V, interpolated
  let iat = vector(3)
  let q = 0
  foreach vt 0.2 0.4 0.6
    let j = 0
    while vo[j+1] < $vt
      let j = j + 1
      if j > nv - 3
        break
      end
    end
    let a = ($vt - vo[j])/(vo[j+1] - vo[j])
    let iat[q] = io[j] + a*(io[j+1] - io[j])
    let q = q + 1
  end
  let zerr = 100*(iat[0] - iat[2])/iat[1]
  if $s = 0
    echo "zout_err_pct_20n = $&zerr"
  else
    echo "zout_err_pct_2u = $&zerr"
    let ok = abs(io - iat[1])/iat[1] lt 0.001
    let lo = 1
    let hi = 0
    let j = 0
    while j < nv
      if ok[j] > 0.5
        if vo[j] < lo
          let lo = vo[j]
        end
        if vo[j] > hi
          let hi = vo[j]
        end
      end
      let j = j + 1
    end
    let lomv = lo*1000
    let himv = hi*1000
    echo "compl_lo_mv = $&lomv"
    echo "compl_hi_mv = $&himv"
  end
end

* ---------- VA moved: -50 mV, +50 mV, to 0.90 V and to 1.00 V ----------
foreach q 1 2 3 4
  if $q = 1
    set vaq = vam50
    let i2p = 27
    let i20p = 21
  end
  if $q = 2
    set vaq = vap50
    let i2p = 37
    let i20p = 43
  end
  if $q = 3
    set vaq = va090
    let i2p = 59
    let i20p = 53
  end
  if $q = 4
    set vaq = va100
    let i2p = 69
    let i20p = 75
  end
  let i2x = o + i2p
  let i20x = o + i20p
  let i2u = tio[i2x]
  let i20 = tio[i20x]
  foreach j 0 1
    if $j = 0
      set cur = at_2u
      let ix = o + i2p
    else
      set cur = at_20n
      let ix = o + i20p
    end
    let smin = 10
    set sname = none
    foreach d $plist
      let tm = @n.xdut.{$d}.nsg13_lv_pmos[vsat]
      let m = tm[$&ix]
      if m < smin
        let smin = m
        set sname = $d
      end
    end
    foreach d $nlist
      let tm = @n.xdut.{$d}.nsg13_lv_nmos[vsat]
      let m = tm[$&ix]
      if m < smin
        let smin = m
        set sname = $d
      end
    end
    let sminmv = smin*1000
    let vanow = tva[$&ix]
    let ionow = tio[$&ix]*1e9
    echo "info VA $&vanow V, Iph $cur: least margin $&sminmv mV at $sname, IOUT $&ionow nA"
    if $q < 3
      if $j = 0
        echo "sat_min_mv_2u$mid$vaq = $&sminmv"
      else
        echo "sat_min_mv_20n$mid$vaq = $&sminmv"
      end
    else
      if smin < swin
        let swin = smin
      end
    end
  end
  let dr = 100*((i2u/i20)/base - 1)
  echo "ratio_2u20n$mid$vaq = $&dr"
end
let swinmv = swin*1000
echo "sat_min_mv_window = $&swinmv"

if $fail = 1
  echo "ERROR: amp_op failed"
  quit 1
end
quit 0
.endc
.end
