bias_op: pl_ring bias nodes, starver ratios, switch drop and bias loop margins at 100 nA and 10 uA (review findings R6, R12, R24)
.param vtrip = {2*vref/3}
Vl vl 0 dc {vref}
Iin 0 iin dc 100n
Dcl iin vcl dclamp
Vcl vcl 0 dc 0.5
.model dclamp d is=1e-14
* more Newton iterations: the taps of VL carry picoamperes at ss_cold
.option itl1=400 itl6=400
Xring vl 0 iin outp outn pl_ring

* ring held static: stage 1 steers onto N1 and stage 2 onto M2, both held where a ramp
* ends (VM = 2 VL/3); the idle nodes sit at VL, so the off precharge switches leak into
* the held nodes as they do in a ring
Vp3 xring.p3 0 dc {vref}
Vq3 xring.q3 0 dc 0
Vq1 xring.q1 0 dc 0
Vp1 xring.p1 0 dc {vref}
Vn1 xring.n1 0 dc {vtrip}
Vm2 xring.m2 0 dc {vtrip}
Vq2 xring.q2 0 dc 0
Vp2 xring.p2 0 dc {vref}
Vm1 xring.m1 0 dc {vref}
Vn2 xring.n2 0 dc {vref}
Vn3 xring.n3 0 dc {vref}
Vm3 xring.m3 0 dc {vref}

.control
set noaskquit
let ivals = vector(2)
let ivals[0] = 100e-9
let ivals[1] = 10e-6
let pmmin = 1000
let k = 0
while k < 2
  let is = ivals[k]
  alter Iin dc = $&is
  if k = 0
    set sfx = "_100n"
  else
    set sfx = "_10u"
  end
  op
  let viin = v(iin)
  let vd = v(xring.d)
  let vrn = v(xring.rn)
  let vgh = v(xring.vgh)
  * starver currents over Is/3, out of the held nodes' sources
  let istn = -3 * i(vn1) / is
  let istm = -3 * i(vm2) / is
  let dropn = v(xring.n1) - v(xring.y1)
  echo "viin$sfx = $&viin"
  echo "vd$sfx = $&vd"
  echo "vrn$sfx = $&vrn"
  echo "vgh$sfx = $&vgh"
  echo "istn$sfx = $&istn"
  echo "istm$sfx = $&istm"
  echo "dropn$sfx = $&dropn"

  * loop gains: each loop opened at its 0 V probe by voltage injection, exact at a gate input
  set loops = ( otn oth )
  set probes = ( vkn vkh )
  set gates = ( xring.iins xring.rns )
  set returns = ( iin xring.rn )
  let j = 1
  while j <= 2
    set lp = $loops[$&j]
    set pr = $probes[$&j]
    set gn = $gates[$&j]
    set rt = $returns[$&j]
    alter v.xring.$pr acmag = 1
    ac dec 40 1 1g
    let tl = -v($rt) / v($gn)
    let tdb = db(tl)
    let tph = cph(tl) * 180 / pi
    let fc = -1
    meas ac fc when tdb=0 fall=1
    if fc > 0
      let phc = 0
      meas ac phc find tph at=fc
      let pm = 180 + phc
      echo "pm_$lp$sfx = $&pm"
      echo "fc_$lp$sfx = $&fc"
      if pm < pmmin
        let pmmin = pm
      end
    else
      echo "ERROR: loop $lp at $sfx: no unity crossing of the loop gain"
      let pmmin = -1000
    end
    alter v.xring.$pr acmag = 0
    destroy
    let j = j + 1
  end
  destroy
  let k = k + 1
end
echo "pm_min_deg = $&pmmin"
.endc
.end
