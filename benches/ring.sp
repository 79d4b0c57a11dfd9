ring: pl_ring's period against an ideal input current at 7 points, loaded by pl_shift
.param cnom = 4.383e-12
.param nset = 3
.param nmeas = 10
.csparam cnomc = {cnom}
.csparam nsetc = {nset}
.csparam nmeasc = {nmeas}
.csparam vlc = {vref}

Vl vl 0 dc {vref}
Iin 0 iin dc 1u
Dcl iin vcl dclamp
Vcl vcl 0 dc 0.5
.model dclamp d is=1e-14
Xring vl 0 iin outp outn pl_ring
* the level shifter loads the outputs, as in the channel; on pl_rail's VL the points
* stopped on "timestep too small" (doc/failures/ring-bench-on-rail.md), so VL is ideal
Vdd vdd 0 dc {vdd}
Xshift vdd 0 outp outn fout pl_shift
Cf fout 0 20f
.ic v(xring.n1)=0
.nodeset v(iin)=0.56 v(xring.d)=0.25 v(xring.pd)=0.4 v(xring.vcn)=0.34 v(xring.vcp)=0.21
.save v(outp) i(vl)

.control
set noaskquit
let il = vector(7)
let il[0] = 1e-7
let il[1] = 2.15443e-7
let il[2] = 4.64159e-7
let il[3] = 1e-6
let il[4] = 2.15443e-6
let il[5] = 4.64159e-6
let il[6] = 1e-5
let nset = nsetc
let nmeas = nmeasc
let vlv = vlc
let cn = cnomc
let vth = vlv / 2
let rise1 = nset + 1
let rise2 = nset + 1 + nmeas
set r1 = $&rise1
set r2 = $&rise2
let tper = vector(7)
let ok = vector(7)
let nok = 0
let ivl10 = -1
let k = 0
while k < 7
  let is = il[k]
  alter Iin dc = $&is
  let tnom = 3 * cn * vlv / is
  let tstep = tnom / 400
  let tmax = tnom / 800
  let tstop = (nset + nmeas + 1.5) * tnom * 1.15
  tran $&tstep $&tstop 0 $&tmax
  let ta = -1
  let tb = -1
  meas tran ta when v(outp)=$&vth rise=$r1
  meas tran tb when v(outp)=$&vth rise=$r2
  if ta > 0 and tb > ta
    let tper[k] = (tb - ta) / nmeas
    let ok[k] = 1
    let nok = nok + 1
    let fk = 1 / tper[k]
    let normk = tper[k] * is / (3 * cn * vlv)
    echo "is_$&k = $&is"
    echo "f_$&k = $&fk"
    echo "norm_$&k = $&normk"
    if k = 6
      let ivl = -i(vl)
      meas tran ivlm avg ivl from=$&ta to=$&tb
      let ivl10 = ivlm * 1e6
    end
  else
    echo "ERROR: fewer than $r2 OUTP rising edges at Is = $&is"
  end
  destroy
  let k = k + 1
end
if nok = 7
  let norm = tper * il / (3 * cn * vlv)
  let nmax = vecmax(norm)
  let nmin = vecmin(norm)
  let nmean = mean(norm)
  let flat = 100 * (nmax - nmin) / nmean
  echo "flat_pct = $&flat"
  * least squares y = a + b x, y = T*Is, x = Is
  let y = tper * il
  let sx = 7 * mean(il)
  let sy = 7 * mean(y)
  let sxx = 7 * mean(il * il)
  let sxy = 7 * mean(il * y)
  let bb = (7 * sxy - sx * sy) / (7 * sxx - sx * sx)
  let aa = (sy - bb * sx) / 7
  let gerr = 100 * (aa / (3 * cn * vlv) - 1)
  let tdns = bb / 6 * 1e9
  echo "gain_err_pct = $&gerr"
  echo "td_ns = $&tdns"
else
  echo "ERROR: only $&nok of 7 points measured: no flatness or fit"
end
if ivl10 > 0
  echo "ivl_10u_ua = $&ivl10"
end
.endc
.end
