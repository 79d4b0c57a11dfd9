amp_op: pl_amp operating points on pl_rail, loaded by pl_ring's input
* pl_rail from {vdd} and {vref} (20 kOhm) gives VA and NB. pl_ring is held static as in
* bias_op (G1 = VL, G2 = VSS, N1 = N2 = VL/2), so its regulated input sink is the
* amplifier's load; Bvm between IOUT and IIN sets V(IOUT) - V(IIN) and VM senses IOUT.
*
* Every figure comes from a DC sweep of Vt, each point started from the one before.
* Points t = -50..-1 are a lead-in to the first point of the analysis (t = 0), figures use
* t >= 0 only. From t = -50 to -10 the supplies rise from zero (s = 0..1) at 20 nA with
* the rail, the amplifier (on an ideal 0.95 V and a local NB diode) and the ring (on an
* ideal VL) apart; from -10 to 0 r goes 0 to 1, and at r = 1 the amplifier runs on the
* rail's VA (Bva, with Breta drawing its current from the rail) and NB, and the ring on
* VL (Bvl, Bret). The first op starts from amp_start's guesses.
* Parameters of an analysis: Iph = 20 nA x 10^(pe0 r + pke t), plus with pol = 1 a ramp
* of 10 nA a point to 4 uA (t = 200), 100 nA a point to 10 uA (t = 260) and 1 uA a point
* to 100 uA (t = 350): the clamp's onset needs the fine steps to converge,
* V(IOUT) - V(IIN) going to pvm0 over t = 0..20, then pvm0 + pkvm (t - 20), VA = V(rail's VA) + psh0, or pva when pabs = 1.
*
* Figures
*   sat_min_mv_20n, sat_min_mv_2u   least |vds| - |vdsat| over the devices in plist and
*       nlist (mV); the clamp and hold devices, off in normal work, and the triode halves
*       of the series stacks (XNP0, XNKA, XNY1, 3, 5, 7) are printed apart
*   ratio_k_<I>, ratio_flat_pct, ratio_resid_pct   IOUT / (5 Iph) at 7 currents; the
*       flatness of (IOUT - c) / (5 Iph) and the worst residual of the fit IOUT = g Iph + c
*       (weights 1/Iph)
*   pd_move_mv            max - min of V(IPD) over the 7 currents
*   iva_ua_20n, iva_ua_2u, iva_ua_100u   current drawn by pl_amp from VA
*   iin_min_v, iin_max_v  the ring's input pin over the 7 currents
*   x_va_mv_20n, x_va_mv_2u   V(IPD) - VA
*   iout_clamp_ua_<I>, iout_over_2u_<I>, ipd_v_<I>   IOUT, IOUT over IOUT at 2 uA, and
*       V(IPD) at Iph = 4, 10, 100 uA
*   iout_fall_ua          largest fall of IOUT between successive points of 2..100 uA
*   ipd_min_v             least V(IPD) over 2..100 uA
*   zout_err_pct_<I>      (IOUT at V(IOUT) = 0.2 V - IOUT at 0.6 V) / IOUT, 20 nA and 2 uA
*   compl_lo_mv, compl_hi_mv   V(IOUT) range where IOUT stays within 0.1 % of its value
*       at 0.4 V (2 uA, 10 mV steps from about 80 mV: lower, the sweep fails at ff_hot)
*   sat_min_mv_<I>_vam50 / _vap50, ratio_2u20n_vam50 / _vap50   VA moved by -50 / +50 mV
*   sat_min_mv_window, ratio_2u20n_va090 / _va100   VA set to 0.90 and 1.00 V

.include $ROOT/benches/photodiode.sp
.param npre=10 nramp=40 s0=0.6
.param pe0=2 pke=0 pol=0 pvm0=0 pkvm=0 psh0=0 pabs=0 pva=0.9

Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 20k
XRAIL vdd 0 vref vl var nb pl_rail
Vt t 0 0
Bs s 0 V = {s0} + (1 - {s0})*min(max((v(t) + {npre} + {nramp})/{nramp}, 0), 1)
Br r 0 V = min(max((v(t) + {npre})/{npre}, 0), 1)
Btp tp 0 V = max(v(t), 0)
Btq tq 0 V = 350 - max(v(t), 0)
Binbl 0 nbl I = 50n*v(s)
XNBL nbl nbl 0 0 sg13_lv_nmos w=1u l=4u ng=1
Bnb nba 0 V = (1 - v(r))*v(nbl) + v(r)*v(nb)
Bva vas 0 V = (1 - v(r))*0.95*v(s) + v(r)*(v(var) + {psh0} + {pabs}*({pva} - v(var)))
VIA vas va 0
Breta var 0 I = v(r)*i(VIA)
XPD ipd pl_pd iph=0 cj=2p
Bph ipd 0 I = v(s)*20n*pwr(10, {pe0}*v(r) + {pke}*v(tp))
+ + {pol}*(10n*min(v(tq), 200) + 100n*min(max(v(tq) - 200, 0), 60) + 1u*max(v(tq) - 260, 0))
XDUT va 0 ipd nba iout pl_amp
VM iout im 0
Bvm im iin V = {pvm0}*min(v(tp)/20, 1) + {pkvm}*max(v(tp) - 20, 0)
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
set plist = ( xmp0 xmpc xmpb xma xm1 xmp xm2 xm3a xm3b xm3c xm3d xm3e xm4 xmp2 xmc xms )
set nlist = ( xnp1 xmnc xnpb xcpb xna xca xny2 xny4 xny6 xny8 xmf xnh1 xch1 xnh2 xch2 xnh3 xch3 xnh4 xch4 xnh5 xch5 xnkb xmg )
set offp = ( xmd xmu )
set offn = ( xnp0 xnka xny1 xny3 xny5 xny7 xnvh xmh )
set nodes = ( vg1 gp y h k gc nc pb pbd pb0 w vh )
set mid = _
set fail = 0
let n0 = 50
* the save list, given again after every reset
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
* vectors that outlive each analysis's plot
let smin = 0
let base = 0
let ipv = vector(7)
let iov = vector(7)
let vxv = vector(7)
let viv = vector(7)
let vav = vector(7)
let i20 = 0
let i2u = 0
let va2u = 0
let olv = vector(393)
let xov = vector(393)
let ivo = vector(393)
let swin = 10
let vsh = 0
let izr = 0
let lo = 1
let hi = 0

* ---------- 7 log-spaced currents, 2 uA down to 20 nA ----------
alterparam pe0 = 2
alterparam pke = -0.333333333
reset
save all $svl
dc Vt -50 6.001 1
if length(v(t)) < 57
  let nlen = length(v(t))
  echo "ERROR: main sweep ended early, after $&nlen points"
  quit 1
end
let tr = v(r)
let tt = v(tp)
let tio = i(vm)
let tx = v(ipd)
let tin = v(iin)
let tva = v(va)
let tiva = -i(via)
let tib = @n.xdut.xnpb.nsg13_lv_nmos[ids]
let tsn = i(vsn)
let j = 0
while j < 7
  let ix = n0 + j
  let k = 6 - j
  if abs(tr[$&ix] - 1) > 1e-9
    echo "ERROR: main sweep point $&j is not at r = 1"
    set fail = 1
  end
  let e = 2 - tt[$&ix]/3
  let ipv[k] = 20e-9*10^e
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

* ---------- overload: 2 uA to 100 uA in 1 uA steps ----------
alterparam pke = 0
alterparam pol = 1
reset
save all $svl
dc Vt -50 350 1
if length(v(t)) < 401
  let nlen = length(v(t))
  echo "ERROR: overload sweep ended early, after $&nlen points"
  let nl1 = nlen - 1
  let nl8 = nlen - 8
  let dv = v(ipd)
  print dv[$&nl8,$&nl1]
  let dv = v(xdut.w)
  print dv[$&nl8,$&nl1]
  let dv = v(xdut.vh)
  print dv[$&nl8,$&nl1]
  let dv = v(xdut.y)
  print dv[$&nl8,$&nl1]
  let dv = v(xdut.gp)
  print dv[$&nl8,$&nl1]
  let dv = i(vm)
  print dv[$&nl8,$&nl1]
  quit 1
end
let tio = i(vm)
let tx = v(ipd)
let tiva = -i(via)
let tva = v(va)
let tw = v(xdut.w)
let tgp = v(xdut.gp)
let tvh = v(xdut.vh)
let j = 0
while j < 351
  let ix = n0 + 350 - j
  let olv[j] = tio[$&ix]
  let xov[j] = tx[$&ix]
  let ivo[j] = -tiva[$&ix]
  let j = j + 1
end
foreach j 50 100 200 220 260 270 290 350
  let ix = n0 + 350 - $j
  let icl = tio[$&ix]*1e6
  let vx = tx[$&ix]
  let vw = tw[$&ix]
  let vgp = tgp[$&ix]
  let vh = tvh[$&ix]
  let vaa = tva[$&ix]
  let ivaa = -tiva[$&ix]*1e6
  echo "info overload point $j: IOUT $&icl uA, IPD $&vx V, W $&vw V, GP $&vgp V, VH $&vh V, VA $&vaa V, I(VA) $&ivaa uA"
end
* 4, 10 and 100 uA are points 200, 260 and 350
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

* ---------- output impedance and compliance: V(IOUT) swept by VM ----------
alterparam pol = 0
alterparam pkvm = 0.01
foreach s 0 2
  alterparam pe0 = $s
  if $s = 0
    alterparam pvm0 = -0.25
    set nvs = 55
  else
    alterparam pvm0 = -0.30
    set nvs = 75
  end
  reset
  save all $svl
  let nve = $nvs + 20
  dc Vt -50 $&nve 1
  if length(v(t)) < $nvs + 71
    echo "ERROR: output sweep at pe0 = $s ended early"
    quit 1
  end
  let nv = $nvs + 1
  let vo = vector(nv)
  let io = vector(nv)
  let j = 0
  let tvo = v(iout)
  let tio = i(vm)
  while j < nv
    let ix = n0 + 20 + j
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
alterparam pe0 = 2
alterparam pvm0 = 0
alterparam pkvm = 0

* ---------- VA moved: -50 mV, +50 mV, to 0.90 V and to 1.00 V ----------
foreach q 1 2 3 4
  if $q = 1
    set vaq = vam50
    alterparam psh0 = -0.05
    alterparam pabs = 0
  end
  if $q = 2
    set vaq = vap50
    alterparam psh0 = 0.05
    alterparam pabs = 0
  end
  if $q = 3
    set vaq = va090
    alterparam psh0 = 0
    alterparam pabs = 1
    alterparam pva = 0.90
  end
  if $q = 4
    set vaq = va100
    alterparam psh0 = 0
    alterparam pabs = 1
    alterparam pva = 1.00
  end
  alterparam pke = -0.333333333
  reset
  save all $svl
  dc Vt -50 6.001 1
  if length(v(t)) < 57
    echo "ERROR: sweep with VA moved ($vaq) ended early"
    quit 1
  end
  let tio = i(vm)
  let tva = v(va)
  foreach j 0 1
    let ix = n0 + 6*$j
    if $j = 0
      set cur = at_2u
      let i2u = tio[$&ix]
    else
      set cur = at_20n
      let i20 = tio[$&ix]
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
    foreach n $nodes
      let tv = v(xdut.{$n})
      let vn = tv[$&ix]
      echo "info VA $&vanow V, Iph $cur: $n $&vn V"
    end
    foreach d $idp
      let tv = @n.xdut.{$d}.nsg13_lv_pmos[ids]
      let vn = tv[$&ix]*1e9
      echo "info VA $&vanow V, Iph $cur: I($d) $&vn nA"
    end
    foreach d $idn
      let tv = @n.xdut.{$d}.nsg13_lv_nmos[ids]
      let vn = tv[$&ix]*1e9
      echo "info VA $&vanow V, Iph $cur: I($d) $&vn nA"
    end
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
alterparam psh0 = 0
alterparam pabs = 0
let swinmv = swin*1000
echo "sat_min_mv_window = $&swinmv"

if $fail = 1
  echo "ERROR: amp_op failed"
  quit 1
end
quit 0
.endc
.end
