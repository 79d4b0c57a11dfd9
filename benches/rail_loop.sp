* rail_loop: phase margin of the pl_rail loops (VL at 1 and 40 uA load, VA at 0.1 and 20 uA)
*
* Method: every VL loop path (the follower through M1 and the OTA through VG1 and M1)
* reaches the pass gate G as the drain current of MN2 -> MP2, whose input is the
* diode node N1. An AC test current is injected into G twice:
*   closed: as built, Zc = V(G)/I;
*   open:   N1 held at AC ground by 1 F (its DC point untouched), so MN2 returns no
*           AC current: Zo = V(G)/I.
* The return ratio of that path is T = Zo/Zc - 1 (all other local loops in place).
* The crossover is where |T| = 1; pm = 180 + phase(T) there. The VA loop is treated
* the same way at GA, with its diode node NA1 held. The deck fails when a crossover
* is missing (a loop with |T| < 1 at the lowest frequency or > 1 at the highest).
* Loads are ideal sinks; VL carries 20 uA while the VA loop is checked.
Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 20k
Xdut vdd 0 vref vl va nb pl_rail
Iload vl 0 dc 1u
Iva va 0 dc 1u
Iinj 0 xdut.g dc 0 ac 0
Iinja 0 xdut.ga dc 0 ac 0
Cbrk xdut.n1 0 1e-20
Cbrka xdut.na1 0 1e-20

.control
set noaskquit
set pmlist = ( 1u 40u )
set valist = ( 0.1u 20u 120u )
set k = 1
repeat 2
  alter Iload dc = $pmlist[$k]
  alter Iva dc = 1u
  alter @Iinj[acmag] = 1
  alter @Iinja[acmag] = 0
  alter Cbrk capacitance = 1e-20
  ac dec 40 10 1g
  let zc = v(xdut.g)
  set pc = $curplot
  alter Cbrk capacitance = 1
  ac dec 40 10 1g
  let zo = v(xdut.g)
  let t = zo/{$pc}.zc - 1
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  let n = length(tm)
  if (tm[0] < 1) or (tm[n-1] > 1)
    echo "ERROR: no crossover of the VL loop"
    quit 1
  end
  * first crossing of |T| = 1, interpolated in log f
  let f = real(frequency)
  let i = 0
  while tm[i] >= 1
    let i = i + 1
  end
  let j = i - 1
  let a = log10(tm[j])/(log10(tm[j]) - log10(tm[i]))
  let fc = 10^(log10(f[j]) + a*(log10(f[i]) - log10(f[j])))/1000
  let pm = 180 + tp[j] + a*(tp[i] - tp[j])
  let x = 20*log10(tm[0])
  * (list items print as numbers, so the names are spelled out)
  if $k = 1
    echo "pm_deg_1u = $&pm"
    echo "fc_khz_1u = $&fc"
    echo "t10hz_db_1u = $&x"
  else
    echo "pm_deg_40u = $&pm"
    echo "fc_khz_40u = $&fc"
    echo "t10hz_db_40u = $&x"
  end
  let x = $k + 1
  set k = $&x
end

* VA loop
alter Cbrk capacitance = 1e-20
alter Iload dc = 20u
set k = 1
repeat 3
  alter Iva dc = $valist[$k]
  alter @Iinj[acmag] = 0
  alter @Iinja[acmag] = 1
  alter Cbrka capacitance = 1e-20
  ac dec 40 10 1g
  let zc = v(xdut.ga)
  set pc = $curplot
  alter Cbrka capacitance = 1
  ac dec 40 10 1g
  let zo = v(xdut.ga)
  let t = zo/{$pc}.zc - 1
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  let n = length(tm)
  if (tm[0] < 1) or (tm[n-1] > 1)
    echo "ERROR: no crossover of the VA loop"
    quit 1
  end
  * first crossing of |T| = 1, interpolated in log f
  let f = real(frequency)
  let i = 0
  while tm[i] >= 1
    let i = i + 1
  end
  let j = i - 1
  let a = log10(tm[j])/(log10(tm[j]) - log10(tm[i]))
  let fc = 10^(log10(f[j]) + a*(log10(f[i]) - log10(f[j])))/1000
  let pm = 180 + tp[j] + a*(tp[i] - tp[j])
  if $k = 1
    echo "pm_deg_va_0u1 = $&pm"
    echo "fc_khz_va_0u1 = $&fc"
  end
  if $k = 2
    echo "pm_deg_va_20u = $&pm"
    echo "fc_khz_va_20u = $&fc"
  end
  if $k = 3
    echo "pm_deg_va_120u = $&pm"
    echo "fc_khz_va_120u = $&fc"
  end
  let x = $k + 1
  set k = $&x
end
.endc
.end
