amp_op: pl_amp operating points (review R2, R3, R5)
* What it does
* - pl_amp on VA and NB from pl_rail, fed from the corner's supply {vdd} and the bench
*   reference {vref} through 20 kOhm, as in the channel (VL loaded with 10 uA, the
*   ring's mid-range draw); VA also moved by -50 mV and +50 mV through a series source;
*   the photodiode model on IPD (2 pF) and IOUT into a diode-connected sg13_lv_nmos
*   w=2u l=0.5u (the ring's input diode).
* - DC operating points (.op) at Iph = 20 nA .. 2 uA (7 log-spaced points), at the
*   overload currents 4, 10, 100 uA, with IOUT into ideal 0.2 V / 0.6 V sources,
*   and a sweep of V(IOUT) for the compliance range.
* Figures
*   sat_min_mv_20n, sat_min_mv_2u  least saturation margin [vsat] = |vds| - |vdsat| (mV)
*       over the pl_amp devices that carry signal or bias; the clamp detector (XNW1..6,
*       XCW) sits in triode by design below the clamp and is printed apart.
*   ratio_k_<I>        IOUT / (5*Iph) at 7 currents
*   ratio_flat_pct     (max - min)/mean of (IOUT - c)/(5*Iph), c from a fit IOUT = g*Iph + c
*                      (weights 1/Iph, as the transfer fit)
*   ratio_resid_pct    worst |IOUT - g*Iph - c| / (g*Iph) of that fit, %
*   pd_move_mv         max - min of V(IPD) over the 7 currents
*   iout_clamp_ua_<I>  IOUT at Iph = 4, 10, 100 uA
*   zout_err_pct_<I>   (IOUT at 0.2 V - IOUT at 0.6 V) / IOUT, ideal sources, 20 nA and 2 uA
*   compl_lo_mv, compl_hi_mv  V(IOUT) range where IOUT stays within 0.1 % of its value at
*                      0.4 V (Iph = 2 uA, 10 mV steps from 0 to 0.8 V)
*   iva_ua_20n, iva_ua_2u  current drawn from VA
*   sat_min_mv_<I>_vam50 / _vap50  as sat_min with VA moved by -50 mV / +50 mV
*   ratio_2u20n_vam50 / _vap50  IOUT(2u)/IOUT(20n) with VA moved over its value at the rail's VA, minus 1, in %

.include $ROOT/benches/photodiode.sp
.param iphv=20n vash=0

Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 20k
XRAIL vdd 0 vref vl var nb pl_rail
ILVL vl 0 10u
* VA: the rail's VA plus vash (0, -50 mV, +50 mV); its current is the amplifier's draw
VA va var {vash}
XPD ipd pl_pd iph={iphv} cj=2p
XDUT va 0 ipd nb iout pl_amp
VM iout iod 0
* load: ring-like diode through RD, or the ideal source VF through RF (swapped by alter)
RD iod dd 1m
XLD dd dd 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
RF iod vf 1e15
VF vf 0 0.4

.control
set noaskquit
* devices of pl_amp: PMOS and NMOS lists (the clamp detector apart)
set plist = ( xmp0 xmpc xmpb xma xm1 xmp xm2 xm3a xm3b xm3c xm3d xm3e xm4 xmp2 xmc xms )
set nlist = ( xnp0 xmnc xnpb xcpb xna xca xny1 xny2 xmf xnh1 xch1 xnh2 xch2 xnh3 xch3 xnh4 xch4 xnh5 xch5 xmk1 xmk2 xck xmw )
set clist = ( xnw1 xnw2 xnw3 xnw4 xnw5 xnw6 xcw )
set fail = 0
* vectors that live across operating points (each op opens a new plot; these stay in const)
let iva20 = 0
let iva2u = 0
let base = 0
let idio = 0
let i02 = 0
let i06 = 0
let iref = 0
let lo = 1
let hi = 0
let vv = 0
let i20 = 0
let i2u = 0

* ---------- 7 log-spaced currents at VA = 1.0 V ----------
let ipv = vector(7)
let iov = vector(7)
let vxv = vector(7)
let k = 0
foreach cur 20n 43.09n 92.83n 200n 430.9n 928.3n 2u
  alterparam iphv = $cur
  reset
  op
  let ipv[k] = $cur
  let iov[k] = i(vm)
  let vxv[k] = v(ipd)
  if v(ipd) < 0.5
    echo "ERROR: IPD not held at Iph = $cur"
    set fail = 1
  end
  if k = 0
    let iva20 = -i(va)
  end
  if k = 6
    let iva2u = -i(va)
  end
  * saturation margins at 20 nA and 2 uA
  if (k = 0) | (k = 6)
    let smin = 10
    set sname = none
    foreach d $plist
      let m = @n.xdut.{$d}.nsg13_lv_pmos[vsat]
      let mmv = m*1000
      echo "margin $d Iph=$cur: $&mmv mV"
      if m < smin
        let smin = m
        set sname = $d
      end
    end
    foreach d $nlist
      let m = @n.xdut.{$d}.nsg13_lv_nmos[vsat]
      let mmv = m*1000
      echo "margin $d Iph=$cur: $&mmv mV"
      if m < smin
        let smin = m
        set sname = $d
      end
    end
    foreach d $clist
      let m = @n.xdut.{$d}.nsg13_lv_nmos[vsat]
      let mmv = m*1000
      echo "margin (clamp detector, dormant) $d Iph=$cur: $&mmv mV"
    end
    let sminmv = smin*1000
    if k = 0
      echo "sat_min_mv_20n = $&sminmv"
      echo "least margin at 20 nA: device $sname"
    else
      echo "sat_min_mv_2u = $&sminmv"
      echo "least margin at 2 uA: device $sname"
    end
  end
  let k = k + 1
end
if k < 7
  echo "ERROR: only $&k of 7 operating points"
  set fail = 1
end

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
* weighted fit IOUT = g*Iph + c, weights 1/Iph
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
echo "fit: gain/5 = $&gk, offset = $&cna nA"
echo "ratio_flat_pct = $&rflat"
echo "ratio_resid_pct = $&rres"
let pdm = 1000*(vecmax(vxv) - vecmin(vxv))
echo "pd_move_mv = $&pdm"
let va20 = iva20*1e6
let va2u = iva2u*1e6
echo "iva_ua_20n = $&va20"
echo "iva_ua_2u = $&va2u"
let base = iov[6]/iov[0]

* ---------- overload: the clamp ----------
foreach cur 4u 10u 100u
  alterparam iphv = $cur
  reset
  op
  let icl = i(vm)*1e6
  if $cur = 4u
    echo "iout_clamp_ua_4u = $&icl"
  end
  if $cur = 10u
    echo "iout_clamp_ua_10u = $&icl"
  end
  if $cur = 100u
    echo "iout_clamp_ua_100u = $&icl"
  end
end

* ---------- output impedance against ideal 0.2 V / 0.6 V ----------
foreach cur 20n 2u
  alterparam iphv = $cur
  reset
  op
  let idio = i(vm)
  alter rd = 1e15
  alter rf = 1m
  alter vf dc = 0.2
  op
  let i02 = i(vm)
  alter vf dc = 0.6
  op
  let i06 = i(vm)
  let zerr = 100*(i02 - i06)/idio
  if $cur = 20n
    echo "zout_err_pct_20n = $&zerr"
  else
    echo "zout_err_pct_2u = $&zerr"
  end
end

* ---------- compliance at 2 uA (sweep V(IOUT), ideal source) ----------
alterparam iphv = 2u
reset
alter rd = 1e15
alter rf = 1m
alter vf dc = 0.4
op
let iref = i(vm)
while vv < 0.805
  alter vf dc = vv
  op
  let er = abs(i(vm) - iref)/iref
  if er < 0.001
    if vv < lo
      let lo = vv
    end
    if vv > hi
      let hi = vv
    end
  end
  let vv = vv + 0.01
end
let lomv = lo*1000
let himv = hi*1000
echo "compl_lo_mv = $&lomv"
echo "compl_hi_mv = $&himv"

* ---------- VA moved by -50 mV and +50 mV ----------
foreach vaq -0.05 0.05
  alterparam vash = $vaq
  foreach cur 20n 2u
    alterparam iphv = $cur
    reset
    op
    if $cur = 20n
      let i20 = i(vm)
    else
      let i2u = i(vm)
    end
    let smin = 10
    set sname = none
    foreach d $plist
      let m = @n.xdut.{$d}.nsg13_lv_pmos[vsat]
      if m < smin
        let smin = m
        set sname = $d
      end
    end
    foreach d $nlist
      let m = @n.xdut.{$d}.nsg13_lv_nmos[vsat]
      if m < smin
        let smin = m
        set sname = $d
      end
    end
    let sminmv = smin*1000
    if $vaq < 0
      if $cur = 20n
        echo "sat_min_mv_20n_vam50 = $&sminmv"
      else
        echo "sat_min_mv_2u_vam50 = $&sminmv"
      end
    else
      if $cur = 20n
        echo "sat_min_mv_20n_vap50 = $&sminmv"
      else
        echo "sat_min_mv_2u_vap50 = $&sminmv"
      end
    end
    echo "least margin at VA shifted by $vaq V, Iph = $cur: device $sname"
  end
  let dr = 100*((i2u/i20)/base - 1)
  if $vaq < 0
    echo "ratio_2u20n_vam50 = $&dr"
  else
    echo "ratio_2u20n_vap50 = $&dr"
  end
end
alterparam vash = 0

if $fail = 1
  echo "ERROR: amp_op failed"
  quit 1
end
quit 0
.endc
.end
