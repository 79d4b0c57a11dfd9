ring: pl_ring period at seven input currents on pl_rail's VL, loaded by pl_shift (review findings R1, R13, R14)
.param cnom = 4.383e-12
.param nset = 3
.param nmeas = 4
.csparam cnomc = {cnom}
.csparam nsetc = {nset}
.csparam nmeasc = {nmeas}

* rails and shifter as in the channel
Vdd vdd 0 dc {vdd}
Vref vref_src 0 dc {vref}
Rref vref_src vref 20k
Xrail vdd 0 vref vl va nb pl_rail
Vvl vl vlr 0
Xring vlr 0 iin outp outn pl_ring
Xsh vdd 0 outp outn fout pl_shift
Cf fout 0 20f

* input: the ideal sink sets the current of a PMOS diode on VA; its twin sources it
* into IIN through the probe Vis
XMD pg pg va va sg13_lv_pmos w=10u l=2u ng=2
XMO is pg va va sg13_lv_pmos w=10u l=2u ng=2
Ii pg 0 dc 1u
Vis is iin 0

* kick: stage 1 starts its ramp on N1 with every latch in a state of the running ring
.ic v(xring.n1)={vref} v(xring.q1)=0 v(xring.p1)={vref} v(xring.q2)=0 v(xring.p2)={vref}
+ v(xring.q3)=0 v(xring.p3)={vref}
.nodeset v(vl)=0.749 v(va)=0.95 v(nb)=0.202 v(xrail.g)=0.62 v(xrail.vg1)=0.31 v(xrail.vga)=0.48 v(xrail.ga)=0.75
+ v(iin)=0.56 v(xring.d)=0.3 v(xring.vgh)=0.55 v(xring.rn)=0.25 v(xring.pr)=0.4 v(xring.pq)=0.4
.save v(outp) v(vl) i(Vvl) i(Vis)

.control
set noaskquit

* seven log-spaced currents 0.1 .. 10 uA (5 x 20 nA .. 5 x 2 uA)
let il = vector(7)
let il[0] = 1e-7
let il[1] = 2.15443e-7
let il[2] = 4.64159e-7
let il[3] = 1e-6
let il[4] = 2.15443e-6
let il[5] = 4.64159e-6
let il[6] = 1e-5
let cn = cnomc
let nset = nsetc
let nmeas = nmeasc
let need = nset + nmeas + 1
let r1 = nset + 1
let rh = nset + 1 + nmeas / 2
let r2 = nset + 1 + nmeas
set r1s = $&r1
set rhs = $&rh
set r2s = $&r2
set needs = $&need
let vlnom = 0.75
let vth = vlnom / 2
let vhi = 0.8 * vlnom
let vlo = 0.2 * vlnom
set vths = $&vth
set vhis = $&vhi
set vlos = $&vlo
set fail = 0
set nok = 0
set tlist = ( )
set ilist = ( )
set vlist = ( )
set ivl0 = -1
set ivl6 = -1
set pw6 = -1

let k = 0
while k < 7
  let is = il[k]
  set iss = $&is
  set kk = $&k
  alter Ii dc = $&is
  let tnom = 3 * cn * vlnom / is
  let tstep = tnom / 400
  * step at most T/1600 and 10 ns: a longer step can jump a latch's flip, and a failed
  * Newton step never recovers with the kit's transistor models
  let tmax = tnom / 1600
  if tmax > 10n
    let tmax = 10n
  end
  * a point stops at its NSET + NMEAS + 1st OUTP rise, its fixed length only a limit
  let tlim = (nset + nmeas + 1.5) * tnom * 1.6
  set tlims = $&tlim
  delete all
  stop when v(outp) > $vhis
  tran $&tstep $&tlim 0 $&tmax
  * one stop per OUTP rise: count them, re-arm on the fall
  let nr = 0
  set more = 1
  while $more = 1
    let tl = time[length(time) - 1]
    set more = 0
    if tl < $tlims
      let nr = nr + 1
      if nr < $needs
        set more = 1
      end
    end
    if $more = 1
      delete all
      stop when v(outp) < $vlos
      resume
      delete all
      stop when v(outp) > $vhis
      resume
    end
  end
  delete all
  let ta = -1
  let th = -1
  let tb = -1
  meas tran ta when v(outp)=$vths rise=$r1s
  meas tran th when v(outp)=$vths rise=$rhs
  meas tran tb when v(outp)=$vths rise=$r2s
  set okp = 0
  if ta > 0
    if th > ta
      if tb > th
        set okp = 1
      end
    end
  end
  * an average whose two halves differ by more than 0.05 % is refused
  if $okp = 1
    let t1 = (th - ta) / (rh - r1)
    let t2 = (tb - th) / (r2 - rh)
    let drift = abs(t2 - t1) / t1 * 100
    if drift > 0.05
      echo "ERROR: Is = $iss: the two half-windows' periods differ by $&drift %"
      set okp = 0
    end
  else
    echo "ERROR: Is = $iss: fewer than $needs OUTP rises before $tlims s"
  end
  if $okp = 1
    let tper = (tb - ta) / nmeas
    let ivl = i(Vvl)
    let iis = i(Vis)
    let vlv = v(vl)
    meas tran iavg avg iis from=$&ta to=$&tb
    meas tran ivlavg avg ivl from=$&ta to=$&tb
    meas tran vlavg avg vlv from=$&ta to=$&tb
    let fk = 1 / tper
    let normk = tper * iavg / (3 * cn * vlavg)
    echo "is_$kk = $&iavg"
    echo "f_$kk = $&fk"
    echo "norm_$kk = $&normk"
    echo "vl_$kk = $&vlavg"
    set tlist = ( $tlist $&tper )
    set ilist = ( $ilist $&iavg )
    set vlist = ( $vlist $&vlavg )
    let x = $nok + 1
    set nok = $&x
    if k = 0
      let x = ivlavg / iavg
      set ivl0 = $&x
    end
    if k = 6
      let x = ivlavg * 1e6
      set ivl6 = $&x
      let x = ivlavg * vlavg * 1e6
      set pw6 = $&x
    end
  else
    set fail = 1
  end
  destroy all
  let k = k + 1
end

if $fail = 0
  setplot new
  compose tp values $tlist
  compose ip values $ilist
  compose vp values $vlist
  let fp = 1 / tp
  let norm = tp * ip / (3 * cnomc * vp)
  let flat = 100 * (vecmax(norm) - vecmin(norm)) / mean(norm)
  echo "flat_pct = $&flat"
  * weighted line f = a Is + b, weight 1/Is
  let nn = length(ip)
  let w = 1 / ip
  let sw = (nn * mean(w))
  let swi = (nn * mean(w * ip))
  let swii = (nn * mean(w * ip * ip))
  let swf = (nn * mean(w * fp))
  let swif = (nn * mean(w * ip * fp))
  let det = sw * swii - swi * swi
  let aa = (sw * swif - swi * swf) / det
  let bb = (swii * swf - swi * swif) / det
  let res = abs(fp - (aa * ip + bb)) / (aa * ip) * 100
  let inl = vecmax(res)
  echo "inl_pct = $&inl"
  * T Is = a + 6 td Is, plain least squares
  let y = tp * ip
  let n = length(ip)
  let sx = (nn * mean(ip))
  let sy = (nn * mean(y))
  let sxx = (nn * mean(ip * ip))
  let sxy = (nn * mean(ip * y))
  let slope = (n * sxy - sx * sy) / (n * sxx - sx * sx)
  let icpt = (sy - slope * sx) / n
  let td = slope / 6 * 1e9
  let gerr = 100 * (icpt / (3 * cnomc * mean(vp)) - 1)
  echo "td_ns = $&td"
  echo "gain_err_pct = $&gerr"
  echo "ivl_ua_10u = $ivl6"
  echo "power_uw_10u = $pw6"
  echo "ivl_over_is_100n = $ivl0"
else
  echo "ERROR: only $nok of 7 points measured: no line, flatness or fit"
end
.endc
.end
