* rail: pl_rail operating point, regulation, VDD ripple, load steps and gate slew
.param nset = 40
.param nmeas = 10
.param tper = 500n
.param t1 = 2u tr = 1u th = 15u
.param vlo = 1u vhi = 20u alo = 10u ahi = 10u

Vdd vdd 0 dc {vdd} pulse({vdd-0.03} {vdd+0.03} 0 1n 1n {tper/2-1n} {tper})
Vref vref_src 0 {vref}
Rref vref_src vref 20k
Xdut vdd 0 vref vl va nb pl_rail
Iload vl 0 dc 1u pwl(0 {vlo} {t1} {vlo} {t1+tr} {vhi} {t1+tr+th} {vhi} {t1+2*tr+th} {vlo})
Iva va 0 dc 1u pwl(0 {alo} {t1} {alo} {t1+tr} {ahi} {t1+tr+th} {ahi} {t1+2*tr+th} {alo})

.options method=gear reltol=1e-4
.save v(vdd) v(vl) v(va) i(Vdd) v(vref_src) v(xdut.g) v(xdut.ga) v(xdut.vg1)

.control
set noaskquit

* ---------- DC ----------
* figures are copied into shell variables at once: vectors belong to their plot
alter Iload dc = 1u
alter Iva dc = 1u
op
let vddv = v(vdd)
let lo = vddv - 0.03
let hi = vddv + 0.03
set vdd_mid = $&vddv
set vdd_lo = $&lo
set vdd_hi = $&hi
let vrefv = v(vref_src)
set vref_s = $&vrefv
let x = v(vl)
set vl1 = $&x
let x = @n.xdut.xmp.nsg13_lv_pmos[vsat]*1000
set pm1 = $&x
let x = @n.xdut.xm1.nsg13_lv_pmos[vsat]*1000
set mm1 = $&x
let x = @n.xdut.xmp2.nsg13_lv_pmos[vsat]*1000
set gs1 = $&x
let x = @n.xdut.xmng.nsg13_lv_nmos[vsat]*1000
set gk1 = $&x
let x = v(xdut.g)
set g1 = $&x
let x = @n.xdut.xm1.nsg13_lv_pmos[ids]*1e6
set i1q = $&x
let x = @n.xdut.xm1a.nsg13_lv_pmos[ids]*1e6
set i1aq = $&x

alter Iload dc = 40u
alter Iva dc = 20u
op
let x = v(vl)
set vl40 = $&x
let x = v(va)
set va20 = $&x
let x = @n.xdut.xmp.nsg13_lv_pmos[vsat]*1000
set pm40 = $&x
let x = @n.xdut.xm1.nsg13_lv_pmos[vsat]*1000
set mm40 = $&x
let x = @n.xdut.xmp2.nsg13_lv_pmos[vsat]*1000
set gs40 = $&x
let x = @n.xdut.xmng.nsg13_lv_nmos[vsat]*1000
set gk40 = $&x
let x = @n.xdut.xmpa.nsg13_lv_pmos[vsat]*1000
set pam20 = $&x
let x = v(xdut.g)
set g40 = $&x

* VA at its heaviest load (pl_amp holding the photodiode at 100 uA)
alter Iva dc = 120u
op
let x = v(va)
set va120 = $&x
let x = @n.xdut.xmpa.nsg13_lv_pmos[vsat]*1000
set pam120 = $&x

alter Iload dc = 20u
alter Iva dc = 10u
op
let x = v(va)
set va10 = $&x
let x = @n.xdut.xnb.nsg13_lv_nmos[ids]*1e9
set ibr = $&x
let x = (-i(Vdd) - 20u - 10u)*1e6
set iqv = $&x

alter Iva dc = 0.1u
op
let x = v(va)
set va01 = $&x

* line regulation at 20 uA: VL over VDD 1.14 .. 1.32
alter Iva dc = 10u
dc Vdd 1.14 1.32 0.01
let x = (vecmax(v(vl)) - vecmin(v(vl)))*1000
set linereg = $&x

let e1 = abs($vl1 - $vref_s)*1000
let e2 = abs($vl40 - $vref_s)*1000
let vl_err = e1
if e2 > e1
  let vl_err = e2
end
let load_reg = abs($vl40 - $vl1)*1000
let vamin = min(min($va01, $va10), min($va20, $va120))
let vamax = max(max($va01, $va10), max($va20, $va120))

echo "vl_1u = $vl1"
echo "vl_40u = $vl40"
echo "vl_err_mv = $&vl_err"
echo "load_reg_mv = $&load_reg"
echo "line_reg_mv = $linereg"
echo "va_v = $va10"
echo "va_v_0u1 = $va01"
echo "va_v_20u = $va20"
echo "va_v_120u = $va120"
echo "va_min_v = $&vamin"
echo "va_max_v = $&vamax"
echo "pass_margin_mv_1u = $pm1"
echo "pass_margin_mv_40u = $pm40"
echo "m1_margin_mv_1u = $mm1"
echo "m1_margin_mv_40u = $mm40"
echo "g_src_margin_mv_1u = $gs1"
echo "g_src_margin_mv_40u = $gs40"
echo "g_sink_margin_mv_1u = $gk1"
echo "g_sink_margin_mv_40u = $gk40"
echo "va_pass_margin_mv_20u = $pam20"
echo "va_pass_margin_mv_120u = $pam120"
echo "g_v_1u = $g1"
echo "g_v_40u = $g40"
echo "i1_ua = $i1q"
echo "i1a_ua = $i1aq"
echo "ib_ref_na = $ibr"
echo "iq_ua = $iqv"

* ---------- ripple ----------
* VL load (ring) and VA load (amplifier) at 20 nA, 200 nA, 2 uA input
set ilist = ( 2u 6u 20u )
set alist = ( 0.4u 1.5u 12u )
let nsetv = 40
let nmeasv = 10
let tperv = 500n
let x = (nsetv + nmeasv + 1)*tperv
set tstops = $&x
let x = nsetv + 1
set r1s = $&x
let x = nsetv + nmeasv + 1
set r2s = $&x
let x = tperv/2 - 1n
set pws = $&x
set tpers = $&tperv
* uniform sampling after linearize: dt = tper/1000; rising edge k (1-based) crosses
* the mid level at (k-1)*tper + 0.5 ns (sample (k-1)*1000 + 1). The window starts a
* quarter period after edge nset+1 and holds nmeas*1000 samples: nmeas whole periods.
let dtv = tperv/1000
set dts = $&dtv
let x = nsetv*1000 + 250
set i1s = $&x
let x = (nsetv + nmeasv)*1000 + 249
set i2s = $&x
set nmeass = $&nmeasv
set k = 1
repeat 3
  alterparam vlo = $ilist[$k]
  alterparam vhi = $ilist[$k]
  alterparam alo = $alist[$k]
  alterparam ahi = $alist[$k]
  reset
  * with ripple
  alter @Vdd[pulse] = [ $vdd_lo $vdd_hi 0 1n 1n $pws $tpers ]
  tran $dts $tstops 0 2n
  linearize v(vdd) v(vl) v(va)
  let n = length(time)
  * count VDD rising edges (mid-level crossings) over the whole run
  let up = v(vdd) gt $vdd_mid
  let d = up[1,n-1] - up[0,n-2]
  let nrise = mean(d gt 0.5)*(n-1)
  if (nrise < $r2s) or (n < $i2s + 2)
    echo "ERROR: fewer VDD ripple edges or samples than needed"
    quit 1
  end
  * window: nmeas whole periods after nset settled ones
  let w = v(vl)[$i1s,$i2s]
  let wa = v(va)[$i1s,$i2s]
  let wd = d[$i1s,$i2s]
  if abs(mean(wd gt 0.5)*length(wd) - $nmeass) > 0.5
    echo "ERROR: the window does not hold nmeas ripple periods"
    quit 1
  end
  let x = (vecmax(w) - vecmin(w))*1000
  set rp = $&x
  let x = (vecmax(wa) - vecmin(wa))*1000
  set rpa = $&x
  let x = mean(w)
  set avgr = $&x
  * without ripple, the same window
  alter @Vdd[pulse] = [ $vdd_mid $vdd_mid 0 1n 1n $pws $tpers ]
  tran $dts $tstops 0 2n
  linearize v(vl)
  let n = length(time)
  if n < $i2s + 2
    echo "ERROR: fewer samples than needed"
    quit 1
  end
  let w = v(vl)[$i1s,$i2s]
  let x = ($avgr - mean(w))*1000
  set sh = $&x
  * (list items print as numbers, so the names are spelled out)
  if $k = 1
    echo "vl_ripple_pp_mv_2u = $rp"
    echo "vl_mean_shift_mv_2u = $sh"
    echo "va_ripple_pp_mv_2u = $rpa"
  end
  if $k = 2
    echo "vl_ripple_pp_mv_6u = $rp"
    echo "vl_mean_shift_mv_6u = $sh"
    echo "va_ripple_pp_mv_6u = $rpa"
  end
  if $k = 3
    echo "vl_ripple_pp_mv_20u = $rp"
    echo "vl_mean_shift_mv_20u = $sh"
    echo "va_ripple_pp_mv_20u = $rpa"
  end
  let x = $k + 1
  set k = $&x
end

* ---------- load steps ----------
* (every reset restores the ripple on VDD, so each transient below switches it off)
* Each rail in turn: 1 -> 20 uA over 1 us, held 30 us (six times the 5 us limit),
* back to 1 uA over 1 us, held 30 us; the other rail at 10 uA.
* dip: largest excursion from the value just before the ramp. Recovery: from the
* ramp's start until the rail stays within 2 mV of its final value, the mean over the
* last 1 us of the hold. That last microsecond must move less than 0.5 mV and the rail
* must be back inside 2 mV before the last 5 us of the hold, else ERROR.
let t1v = 2u
let trv = 1u
let thv = 30u
let dstep = 5n
let tend = t1v + 2*trv + 2*thv
set stend = $&tend
let i1 = floor(t1v/dstep + 0.5)
let i2 = floor((t1v + trv + thv)/dstep + 0.5)
let ilast = floor(tend/dstep + 0.5)
let imax = floor((thv + trv - 5u)/dstep + 0.5)
set si1 = $&i1
set si2 = $&i2
set silast = $&ilast
set simax = $&imax
set sdstep = $&dstep
let x = i2 - i1
set sd21 = $&x
let x = ilast - i2
set sdl2 = $&x
let x = i2 - 200
set si2m = $&x
let x = ilast - 200
set silm = $&x
set k = 1
repeat 2
  if $k = 1
    set node = vl
    set gnode = xdut.g
    alterparam vlo = 1u
    alterparam vhi = 20u
    alterparam alo = 10u
    alterparam ahi = 10u
  else
    set node = va
    set gnode = xdut.ga
    alterparam vlo = 10u
    alterparam vhi = 10u
    alterparam alo = 1u
    alterparam ahi = 20u
  end
  alterparam th = 30u
  reset
  alter @Vdd[pulse] = [ $vdd_mid $vdd_mid 0 1n 1n $pws $tpers ]
  tran 5n $stend 0 10n
  linearize v($node)
  let vv = v($node)
  let n = length(vv)
  if n < $silast + 1
    echo "ERROR: the step transient stopped early"
    quit 1
  end
  let ix = vector(n)
  let fhi = mean(vv[$si2m,$si2])
  let flo = mean(vv[$silm,$silast])
  let w = vv[$si1,$si2]
  let w2 = vv[$si2,$silast]
  let dipu = max(vecmax(w) - vv[$si1], vv[$si1] - vecmin(w))*1000
  let dipd = max(vecmax(w2) - vv[$si2], vv[$si2] - vecmin(w2))*1000
  let e = abs(w - fhi) gt 2m
  let lastu = vecmax(e*ix[0,$sd21])
  let e2 = abs(w2 - flo) gt 2m
  let lastd = vecmax(e2*ix[0,$sdl2])
  let setu = vecmax(vv[$si2m,$si2]) - vecmin(vv[$si2m,$si2])
  let setd = vecmax(vv[$silm,$silast]) - vecmin(vv[$silm,$silast])
  let x = lastu*$sdstep*1e6
  set l1 = $&x
  let x = lastd*$sdstep*1e6
  set l2 = $&x
  let x = setu*1000
  set s1 = $&x
  let x = setd*1000
  set s2 = $&x
  echo "info: $node last outside 2 mV at $l1 and $l2 us, last microsecond of each hold moves $s1 and $s2 mV"
  if (lastu > $simax) or (lastd > $simax) or (setu > 0.5m) or (setd > 0.5m)
    echo "ERROR: $node does not settle within its hold after a load step"
    quit 1
  end
  let recu = (lastu + 1)*$sdstep*1e6
  let recd = (lastd + 1)*$sdstep*1e6
  let dip = max(dipu, dipd)
  let rec = max(recu, recd)
  if $k = 1
    echo "vl_dip_up_mv = $&dipu"
    echo "vl_dip_dn_mv = $&dipd"
    echo "vl_rec_up_us = $&recu"
    echo "vl_rec_dn_us = $&recd"
    echo "vl_dip_mv = $&dip"
    echo "vl_rec_us = $&rec"
  else
    echo "va_dip_up_mv = $&dipu"
    echo "va_dip_dn_mv = $&dipd"
    echo "va_rec_up_us = $&recu"
    echo "va_rec_dn_us = $&recd"
    echo "va_dip_mv = $&dip"
    echo "va_rec_us = $&rec"
  end
  let x = $k + 1
  set k = $&x
end

* ---------- gate slew ----------
* The heaviest step each rail sees, in 10 ns, each way (VL 1 <-> 40 uA, VA 1 <-> 120 uA,
* the other rail at 10 uA): the fastest change of the pass gate over any 100 ns,
* falling on the way up and rising on the way down; the figure is the lesser.
let ts1 = 2u
let tsh = 8u
let tsend = ts1 + 2*tsh
set stsend = $&tsend
let x = floor(tsend/5n + 0.5)
set snslew = $&x
let x = floor(ts1/5n + 0.5)
set sj1 = $&x
let x = floor((ts1 + tsh)/5n + 0.5)
set sj2 = $&x
let x = floor((ts1 + tsh)/5n + 0.5) - 20
set sj2m = $&x
let x = floor(ts1/5n + 0.5) + 20
set sj1p = $&x
let x = floor((ts1 + tsh)/5n + 0.5) + 20
set sj2p = $&x
set k = 1
repeat 2
  if $k = 1
    set gnode = xdut.g
    alterparam vlo = 1u
    alterparam vhi = 40u
    alterparam alo = 10u
    alterparam ahi = 10u
  else
    set gnode = xdut.ga
    alterparam vlo = 10u
    alterparam vhi = 10u
    alterparam alo = 1u
    alterparam ahi = 120u
  end
  alterparam tr = 10n
  alterparam th = 8u
  reset
  alter @Vdd[pulse] = [ $vdd_mid $vdd_mid 0 1n 1n $pws $tpers ]
  tran 5n $stsend 0 10n
  linearize v($gnode)
  let gg = v($gnode)
  let n = length(gg)
  if n < $snslew + 1
    echo "ERROR: the slew transient stopped early"
    quit 1
  end
  let gdn = (gg[$sj1,$sj2m] - gg[$sj1p,$sj2])/100n/1e6
  let gup = (gg[$sj2p,n-1] - gg[$sj2,n-21])/100n/1e6
  let sdn = vecmax(gdn)
  let sup = vecmax(gup)
  let sl = min(sdn, sup)
  if $k = 1
    echo "g_slew_dn_vus = $&sdn"
    echo "g_slew_up_vus = $&sup"
    echo "g_slew_vus = $&sl"
  else
    echo "ga_slew_dn_vus = $&sdn"
    echo "ga_slew_up_vus = $&sup"
    echo "ga_slew_vus = $&sl"
  end
  alterparam tr = 1u
  alterparam th = 15u
  let x = $k + 1
  set k = $&x
end
.endc
.end
