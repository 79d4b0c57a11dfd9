shift: pl_shift delays, duty, supply current, leakage and edge count

Vdd vdd 0 dc {vdd}
Vvl vl  0 dc {vref}
Vdp dp  0 pulse({vref} 0 500n 2n 2n 498n 1u)
Vdn dn  0 pulse(0 {vref} 500n 2n 2n 498n 1u)
* ring-like output inverters on VL
XIPN inp dp 0  0  sg13_lv_nmos w=0.3u l=0.13u ng=1
XIPP inp dp vl vl sg13_lv_pmos w=0.6u l=0.13u ng=1
XINN inn dn 0  0  sg13_lv_nmos w=0.3u l=0.13u ng=1
XINP inn dn vl vl sg13_lv_pmos w=0.6u l=0.13u ng=1
Xdut vdd 0 inp inn out pl_shift
Cload out 0 20f

.options method=gear reltol=1e-4
.save v(vdd) v(vl) v(inp) v(inn) v(out) i(Vdd)

.control
set noaskquit
set fail = 0
op
let x = v(vdd)
set vdds = $&x
let x = v(vl)
set vls = $&x
let x = v(vdd)/2
set vmid = $&x
let x = v(vl)/2
set lmid = $&x

* ---------- switching runs: 10 kHz, 1 MHz, 1.5 MHz ----------
set pers = ( 100u 1u 666.6667n )
set nsets = ( 2 3 3 )
set nmeass = ( 3 10 10 )
set edges_all = 1
set k = 1
repeat 3
  * vectors belong to the plot they were made in: everything that outlives a
  * tran is kept in a shell variable
  let perv = $pers[$k]
  let nsetv = $nsets[$k]
  let nmeasv = $nmeass[$k]
  let x = perv/2
  set tds = $&x
  let x = perv/2 - 2n
  set pws = $&x
  set pers_k = $&perv
  let x = nsetv*perv + perv/4
  set t1s = $&x
  let x = (nsetv + nmeasv)*perv + perv/4
  set t2s = $&x
  let x = (nsetv + nmeasv + 0.5)*perv
  set tstops = $&x
  let x = perv/5000
  set tmaxs = $&x
  set nm = $&nmeasv
  alter @Vdp[pulse] = [ $vls 0 $tds 2n 2n $pws $pers_k ]
  alter @Vdn[pulse] = [ 0 $vls $tds 2n 2n $pws $pers_k ]
  tran $tmaxs $tstops 0 $tmaxs
  let n = length(time)
  let tw = time[1,n-1]
  let win = (tw gt $t1s)*(tw le $t2s)
  let upo = v(out) gt $vmid
  let upi = v(inp) gt $lmid
  let ro = (upo[1,n-1] - upo[0,n-2]) gt 0.5
  let ri = (upi[1,n-1] - upi[0,n-2]) gt 0.5
  let nro = mean(ro*win)*length(ro)
  let nri = mean(ri*win)*length(ri)
  * each check passes only when its test evaluates true (a failed evaluation fails)
  set eok = 0
  if abs(nri - $nm) < 0.5
    if abs(nro - nri) < 0.5
      set eok = 1
    end
  end
  echo "rising edges counted over $nm periods of $pers_k s: INP $&nri, OUT $&nro"
  if $eok = 0
    echo "ERROR: OUT and INP rising edges differ, or INP lacks edges (period $pers_k)"
    set edges_all = 0
  end
  if $k = 2
    * delays in the first counted period
    let tpr = -1
    let tpf = -1
    meas tran tpr trig v(inp) val=$lmid td=$t1s rise=1 targ v(out) val=$vmid td=$t1s rise=1
    meas tran tpf trig v(inp) val=$lmid td=$t1s fall=1 targ v(out) val=$vmid td=$t1s fall=1
    if tpr > 0
      let x = tpr*1e9
      echo "tpd_rise_ns = $&x"
    else
      echo "ERROR: tpd_rise not measured"
      set fail = 1
    end
    if tpf > 0
      let x = tpf*1e9
      echo "tpd_fall_ns = $&x"
    else
      echo "ERROR: tpd_fall not measured"
      set fail = 1
    end
    * duty: mean of each comparator over the NMEAS whole periods
    let dout = -1
    let dinp = -1
    let iav = 1
    meas tran dout avg upo from=$t1s to=$t2s
    meas tran dinp avg upi from=$t1s to=$t2s
    meas tran iav avg i(Vdd) from=$t1s to=$t2s
    if (dout >= 0) and (dinp >= 0)
      let x = (dout - dinp)*100
      echo "duty_err_pct = $&x"
    else
      echo "ERROR: duty not measured"
      set fail = 1
    end
    if iav < 0
      let x = -iav*1e6
      echo "ivdd_ua_1m = $&x"
    else
      echo "ERROR: mean VDD current not measured"
      set fail = 1
    end
  end
  let x = $k + 1
  set k = $&x
end
if $edges_all = 1
  echo "edges_ok = 1"
else
  echo "ERROR: OUT rising edges do not match INP rising edges"
  set fail = 1
end

* ---------- static current: INP held low, then held high ----------
let nlk = 10
let x = 2*nlk*1u
set tlks = $&x
let x = nlk*1u
set tl1s = $&x
alter @Vdp[pulse] = [ $vls $vls 500n 2n 2n 498n 1u ]
alter @Vdn[pulse] = [ 0 0 500n 2n 2n 498n 1u ]
tran 1n $tlks 0 10n
let ilo = 1
meas tran ilo avg i(Vdd) from=$tl1s to=$tlks
set okl = 0
if ilo < 0
  set okl = 1
end
let x = -ilo*1e9
set ilos = $&x
let x = vecmax(v(inp))
set inplo = $&x
alter @Vdp[pulse] = [ 0 0 500n 2n 2n 498n 1u ]
alter @Vdn[pulse] = [ $vls $vls 500n 2n 2n 498n 1u ]
tran 1n $tlks 0 10n
let ihi = 1
meas tran ihi avg i(Vdd) from=$tl1s to=$tlks
set okh = 0
if ihi < 0
  set okh = 1
end
let x = -ihi*1e9
set ihis = $&x
let x = vecmin(v(inp))
set inphi = $&x
echo "static VDD current, nA: INP low $ilos (INP max $inplo V), INP high $ihis (INP min $inphi V)"
if ($okl = 1) and ($okh = 1)
  let x = $ilos
  if $ihis > $ilos
    let x = $ihis
  end
  echo "ileak_na = $&x"
else
  echo "ERROR: static VDD current not measured"
  set fail = 1
end
if $fail = 1
  echo "ERROR: some shift figures are missing"
end
.endc
.end
