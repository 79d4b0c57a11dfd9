ring: pl_ring period against an ideal input current at 7 points (review finding R1)
*
* pl_ring on an ideal VL = {vref} with an ideal current Is into IIN at 7 log-spaced
* points 0.1 .. 10 uA (the source carries a clamp diode to ~1 V standing for the
* amplifier's output compliance, so the operating point cannot park IIN at volts).
* OUTP and OUTN each carry 10 fF and the gate of an NMOS w=2u l=0.13u (the level
* shifter's input). Each point is one transient from the kicked operating point
* (stage 1's node N1 held at VSS), step 1/400 of the nominal period (internal step at
* most 1/800: coarser steps stall on the input node); it settles NSET
* OUTP rising edges (at VL/2) and measures the period over the next NMEAS; fewer
* edges than that is an ERROR and the point's figures are left out.
* Prints, per point k: is_k, f_k (Hz), norm_k = T*Is/(3*C*VL) with C = CNOM, the
* nominal design capacitance a stage (cap_cmim 54u x 54u: 2916 um2 x 1.5 fF/um2 +
* 216 um x 0.04 fF/um). Then flat_pct = 100*(max - min)/mean of norm_k, and the
* least-squares line T*Is = a + b*Is over the 7 points (T = a/Is + 6*td, each point
* weighted by its relative error): gain_err_pct = 100*(a/(3*CNOM*VL) - 1) and
* td_ns = b/6. ivl_10u_ua: mean current from VL over the measured periods at 10 uA.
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
Cop outp 0 10f
Con outn 0 10f
XLP 0 outp 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XLN 0 outn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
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
