* rail_loop: phase margin of every pl_rail loop, lightest to heaviest load of each rail
*
* Each return ratio is T = Zo/Zc - 1 (Blackman): a 1 A AC test current into a node of
* the loop, Zc its impedance as built, Zo the same with the loop's path broken for AC
* only by 1 F from a node of that path to ground (its DC point untouched).
*   VL loop (follower and trim together): test at G, break at N1.
*   follower alone: test at G, break at N1, with VG1 held at AC ground.
*   trim: test at VG1, break at the trim amplifier's diodes OA and OB.
*   VA loop: test at GA, break at NA1.
*   boosts (VL down and up, VA down and up): test at the pass gate, break at the
*   boost's comparator node; at rest each must stay below 0 dB (no crossover).
* Crossover: first fall of |T| through 1, interpolated in log f, 10 Hz to 1 GHz at
* 40 points a decade; pm = 180 + phase(T) there. A missing crossover is an ERROR.
* Loads are ideal sinks: VL 1 and 40 uA with VA at 10 uA; VA 0.1, 20, 120 uA with VL
* at 20 uA.
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 20k
Xdut vdd 0 vref vl va nb pl_rail
Iload vl 0 dc 1u
Iva va 0 dc 10u
Iinj 0 xdut.g dc 0 ac 0
Iinja 0 xdut.ga dc 0 ac 0
Iinjv 0 xdut.vg1 dc 0 ac 0
Cbn1 xdut.n1 0 1e-20
Cbvg xdut.vg1 0 1e-20
Cboa xdut.oa 0 1e-20
Cbob xdut.ob 0 1e-20
Cbna xdut.na1 0 1e-20
Cbdl xdut.dl 0 1e-20
Cbul xdut.ul 0 1e-20
Cbda xdut.da 0 1e-20
Cbua xdut.ua 0 1e-20

.control
set noaskquit
set pmm = 1000
set tbm = -1000
* cases: loop, load, test node, broken nodes (1 F), figure suffix
* cases 1..9: VL at 1, 40 uA; follower at 1, 40 uA; trim at 1, 40 uA; VA at 0.1, 20, 120 uA
set cs = 1
repeat 9
  alter @Iinj[acmag] = 0
  alter @Iinja[acmag] = 0
  alter @Iinjv[acmag] = 0
  if ($cs = 1) or ($cs = 3) or ($cs = 5)
    alter Iload dc = 1u
    alter Iva dc = 10u
  end
  if ($cs = 2) or ($cs = 4) or ($cs = 6)
    alter Iload dc = 40u
    alter Iva dc = 10u
  end
  if $cs = 7
    alter Iload dc = 20u
    alter Iva dc = 0.1u
  end
  if $cs = 8
    alter Iload dc = 20u
    alter Iva dc = 20u
  end
  if $cs = 9
    alter Iload dc = 20u
    alter Iva dc = 120u
  end
  set tnode = xdut.g
  if ($cs = 5) or ($cs = 6)
    set tnode = xdut.vg1
    alter @Iinjv[acmag] = 1
  else
    if ($cs = 7) or ($cs = 8) or ($cs = 9)
      set tnode = xdut.ga
      alter @Iinja[acmag] = 1
    else
      alter @Iinj[acmag] = 1
    end
  end
  * follower alone: VG1 held for both runs
  if ($cs = 3) or ($cs = 4)
    alter Cbvg capacitance = 1
  end
  ac dec 40 10 1g
  let zc = v($tnode)
  set pc = $curplot
  if ($cs = 1) or ($cs = 2) or ($cs = 3) or ($cs = 4)
    alter Cbn1 capacitance = 1
  end
  if ($cs = 5) or ($cs = 6)
    alter Cboa capacitance = 1
    alter Cbob capacitance = 1
  end
  if ($cs = 7) or ($cs = 8) or ($cs = 9)
    alter Cbna capacitance = 1
  end
  ac dec 40 10 1g
  let zo = v($tnode)
  alter Cbn1 capacitance = 1e-20
  alter Cbvg capacitance = 1e-20
  alter Cboa capacitance = 1e-20
  alter Cbob capacitance = 1e-20
  alter Cbna capacitance = 1e-20
  let t = zo/{$pc}.zc - 1
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  let n = length(tm)
  if (tm[0] < 1) or (tm[n-1] > 1)
    echo "ERROR: no crossover in case $cs (see the list above)"
    quit 1
  end
  let f = real(frequency)
  let i = 0
  while tm[i] >= 1
    let i = i + 1
  end
  let j = i - 1
  let a = log10(tm[j])/(log10(tm[j]) - log10(tm[i]))
  let fc = 10^(log10(f[j]) + a*(log10(f[i]) - log10(f[j])))/1000
  let pm = 180 + tp[j] + a*(tp[i] - tp[j])
  let pmmin = min($pmm, pm)
  set pms = $&pm
  set fcs = $&fc
  * (names spelled out: list items print as numbers)
  if $cs = 1
    echo "pm_deg_1u = $pms"
    echo "fc_khz_1u = $fcs"
  end
  if $cs = 2
    echo "pm_deg_40u = $pms"
    echo "fc_khz_40u = $fcs"
  end
  if $cs = 3
    echo "pm_deg_fol_1u = $pms"
    echo "fc_khz_fol_1u = $fcs"
  end
  if $cs = 4
    echo "pm_deg_fol_40u = $pms"
    echo "fc_khz_fol_40u = $fcs"
  end
  if $cs = 5
    echo "pm_deg_trim_1u = $pms"
    echo "fc_khz_trim_1u = $fcs"
  end
  if $cs = 6
    echo "pm_deg_trim_40u = $pms"
    echo "fc_khz_trim_40u = $fcs"
  end
  if $cs = 7
    echo "pm_deg_va_0u1 = $pms"
    echo "fc_khz_va_0u1 = $fcs"
  end
  if $cs = 8
    echo "pm_deg_va_20u = $pms"
    echo "fc_khz_va_20u = $fcs"
  end
  if $cs = 9
    echo "pm_deg_va_120u = $pms"
    echo "fc_khz_va_120u = $fcs"
  end
  set pmm = $&pmmin
  let x = $cs + 1
  set cs = $&x
end

* boost loops at rest: largest |T| over frequency
* boost cases: VL at 1, 40 uA; VA at 0.1, 20, 120 uA
set cs = 1
repeat 5
  alter @Iinj[acmag] = 0
  alter @Iinja[acmag] = 0
  alter @Iinjv[acmag] = 0
  if $cs = 1
    alter Iload dc = 1u
    alter Iva dc = 10u
  end
  if $cs = 2
    alter Iload dc = 40u
    alter Iva dc = 10u
  end
  if $cs = 3
    alter Iload dc = 20u
    alter Iva dc = 0.1u
  end
  if $cs = 4
    alter Iload dc = 20u
    alter Iva dc = 20u
  end
  if $cs = 5
    alter Iload dc = 20u
    alter Iva dc = 120u
  end
  if ($cs = 1) or ($cs = 2)
    set tnode = xdut.g
    alter @Iinj[acmag] = 1
    set b1 = Cbdl
    set b2 = Cbul
  else
    set tnode = xdut.ga
    alter @Iinja[acmag] = 1
    set b1 = Cbda
    set b2 = Cbua
  end
  ac dec 40 10 1g
  let zc = v($tnode)
  set pc = $curplot
  foreach bk $b1 $b2
    alter $bk capacitance = 1
    ac dec 40 10 1g
    let zo = v($tnode)
    alter $bk capacitance = 1e-20
    let tb = 20*log10(vecmax(mag(zo/{$pc}.zc - 1)))
    let tbmax = max($tbm, tb)
    set tbm = $&tbmax
  end
  let x = $cs + 1
  set cs = $&x
end
echo "boost_tmax_db = $tbm"
if $tbm > 0
  echo "ERROR: a boost loop reaches 0 dB at rest"
  quit 1
end
echo "pm_min_deg = $pmm"
.endc
.end
