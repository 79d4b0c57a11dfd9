* points.ctl: the point loop shared by the channel benches (included after a .control
* block that composes, one entry a point: iphs (A), vdds (V, 0 keeps the corner's),
* tempk (kelvin, 0 keeps the corner's), rips (1: ripple on) and ripd (ripple start
* delay in s). No entry is negative: compose reads '-1 -1' as a subtraction.) The bench
* also sets nper, the number of whole periods to average.
* Each point runs one transient from the kicked operating point, long enough for the
* edges lumen.post needs at 0.75 x the nominal 0.5 MHz/uA (1.5 MHz above 3 uA, the
* amplifier's clamp): 3 edges to settle, or more where the rails take longer, then nper
* periods to average, and one edge more. Two things settle after the kick. The ring's
* own period is steady from its second period at low current; but the photodiode
* node's mean moves from its stalled operating point when the ring starts (24 mV at
* 200 nA) and the ring's input current rings at about 100 kHz, a rate that does not
* scale with Iph: at 2 uA at tt f swings +-1.5 % and is within +-0.3 % after 16 us,
* and at 200 nA the periods after the third edge are within 0.05 % of the settled one
* at 27 C but within 0.8 % at 85 C (transfer and drift benches at tt). So every point
* skips 3 edges and every edge before tsettle = 16 us, 5 time constants of VL's
* slowest loop (crossover 50 kHz at light load: 3.2 us), printed as tsettle_<k>.
* The print step is 1/400 of a nominal period and the internal step at most 1/1600 of
* it and at most 10 ns (10 ns x 20 nA / Iph below 20 nA): a longer step can jump a
* stage's detector and inverters from one state to the other, and a Newton iteration that
* fails there never recovers (docs/failures/channel-timestep-too-small.md). A flip is
* driven by the starving currents and the detector's tail, all proportional to Iph, so
* below 20 nA the cap grows as 1/Iph: the 5 nA and 11.77 nA points at tt ran through
* with 40 ns and 17 ns, their f within 0.002 % of the 10 ns run. The point prints
* how far it got (tend_<k> against tstop_<k>); lumen.post fails a point that stopped
* early. The point writes pt<k>.dat and prints its settings.
.control
set wr_singlescale
set wr_vecnames
let k = 0
while k < length(iphs)
  * bookkeeping vectors live in the const plot, which every tran plot sees
  setplot const
  let iph = iphs[k]
  let fnom = iph * 5e11
  if iph > 3e-6
    let fnom = 1.5e6
  end
  let tstep = 1 / (fnom * 400)
  let tmax = 1 / (fnom * 1600)
  * the 10 ns cap grows as 1/Iph below 20 nA, where a stage's flip is as much slower
  let tcap = 10e-9 * 20e-9 / iph
  if tcap < 10e-9
    let tcap = 10e-9
  end
  if tmax > tcap
    let tmax = tcap
  end
  let tsettle = 5 * 3.2e-6
  let tstop = (nper + 4) / (0.75 * fnom)
  if tsettle + (nper + 1) / (0.75 * fnom) > tstop
    let tstop = tsettle + (nper + 1) / (0.75 * fnom)
  end
  * each point starts from the netlist as read (reset), then sets its photocurrent,
  * supply, temperature and ripple
  reset
  alter @i.xpd.iph[dc] = iph
  if vdds[k] > 0
    let vset = vdds[k]
    alter @vdd[dc] = vset
  end
  if tempk[k] > 0
    let tset = tempk[k] - 273.15
    option temp = $&tset
  end
  if rips[k] > 0
    let rd = ripd[k]
    alter @vrip[pulse] = [ -0.03 0.03 $&rd 1e-9 1e-9 249e-9 500e-9 ]
  end
  tran $&tstep $&tstop 0 $&tmax
  set lastplot = $curplot
  set tendstr = 0
  if length(time) > 1
    let tlast = time[length(time) - 1]
    set tendstr = "$&tlast"
  end
  setplot const
  let tend = $tendstr
  setplot $lastplot
  wrdata pt{$&k}.dat v(fout) v(ipd) i(vdd) i(vref)
  let vdd0 = v(vdd)[0]
  let vref0 = v(vref_src)[0]
  echo "iph_$&k = $&iph"
  echo "tsettle_$&k = $&tsettle"
  echo "periods_$&k = $&nper"
  echo "tstop_$&k = $&tstop"
  echo "tend_$&k = $&tend"
  echo "vdd_$&k = $&vdd0"
  echo "vref_$&k = $&vref0"
  if tempk[k] > 0
    echo "temp_$&k = $&tset"
  end
  if rips[k] > 0
    echo "ripple_$&k = 1"
  else
    echo "ripple_$&k = 0"
  end
  setplot const
  let k = k + 1
end
.endc
