* rail: pl_rail operating point, regulation and VDD-ripple rejection (review findings R4, R7)
*
* DC: VL at 1 and 40 uA load (ideal sinks), load and line regulation, VA, the
* saturation margins of the pass devices, of M1 and of the devices on the pass gate G,
* IB_REF (current in the NB diode) and the quiescent current of pl_rail from VDD.
* Ripple: VDD carries a 60 mV p-p, 2 MHz square wave with 1 ns edges. VL ripple p-p
* and the shift of VL's mean (ripple against no ripple) at VL loads of 2, 6 and
* 20 uA (the ring at 20 nA, 200 nA, 2 uA input), with VA loaded by what the amplifier
* draws there (6 x (Ib + Iph): 0.4, 1.5, 12 uA). Each transient settles for NSET whole
* ripple periods, then averages over NMEAS whole periods between counted rising edges
* of VDD; the deck quits with an error when an edge or a measure is missing.
.param nset = 40
.param nmeas = 10
.param tper = 500n

Vdd vdd 0 dc {vdd} pulse({vdd-0.03} {vdd+0.03} 0 1n 1n {tper/2-1n} {tper})
Vref vref_src 0 {vref}
Rref vref_src vref 20k
Xdut vdd 0 vref vl va nb pl_rail
Iload vl 0 dc 1u
Iva va 0 dc 1u

.options method=gear reltol=1e-4
.save v(vdd) v(vl) v(va) i(Vdd) v(vref_src) v(xdut.g) v(xdut.ga) v(xdut.vg1)

.control
set noaskquit

* ---------- DC ----------
* every figure is copied into a shell variable at once: vectors belong to their plot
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
set pam = $&x
let x = v(xdut.g)
set g40 = $&x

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

echo "vl_1u = $vl1"
echo "vl_40u = $vl40"
echo "vl_err_mv = $&vl_err"
echo "load_reg_mv = $&load_reg"
echo "line_reg_mv = $linereg"
echo "va_v = $va10"
echo "va_v_0u1 = $va01"
echo "va_v_20u = $va20"
echo "pass_margin_mv_1u = $pm1"
echo "pass_margin_mv_40u = $pm40"
echo "m1_margin_mv_1u = $mm1"
echo "m1_margin_mv_40u = $mm40"
echo "g_src_margin_mv_1u = $gs1"
echo "g_src_margin_mv_40u = $gs40"
echo "g_sink_margin_mv_1u = $gk1"
echo "g_sink_margin_mv_40u = $gk40"
echo "va_pass_margin_mv_20u = $pam"
echo "g_v_1u = $g1"
echo "g_v_40u = $g40"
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
  alter Iload dc = $ilist[$k]
  alter Iva dc = $alist[$k]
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
.endc
.end
