* points.ctl: the point loop shared by the channel benches (included after a .control
* block that composes, one entry a point: iphs (A), vdds (V, 0 keeps the corner's),
* temps (C, -300 keeps the corner's) and ripd (ripple start delay in s, -1 for none)).
* Each point runs one transient from the kicked operating point, long enough for the
* edges lumen.post needs (3 to settle, 10 to average) at 0.7 x the nominal
* 0.5 MHz/uA (1.5 MHz above 3 uA, the amplifier's clamp), with the step at most
* 1/400 of a nominal period. It writes pt<k>.dat and prints the point's settings.
.control
set wr_singlescale
set wr_vecnames
let k = 0
while k < length(iphs)
  let iph = iphs[k]
  alter @i.xpd.iph[dc] = iph
  if vdds[k] > 0
    let vset = vdds[k]
    alter @vdd[dc] = vset
  end
  if temps[k] > -300
    let tset = temps[k]
    option temp = $&tset
  end
  if ripd[k] >= 0
    let rd = ripd[k]
    alter @vrip[pulse] = [ -0.03 0.03 $&rd 1e-9 1e-9 249e-9 500e-9 ]
  else
    alter @vrip[pulse] = [ 0 0 0 1e-9 1e-9 249e-9 500e-9 ]
  end
  let fnom = iph * 5e11
  if iph > 3e-6
    let fnom = 1.5e6
  end
  let tstep = 1 / (fnom * 400)
  let tstop = 16 / (0.7 * fnom)
  tran $&tstep $&tstop
  wrdata pt{$&k}.dat v(fout) v(ipd) i(vdd) i(vref)
  let vdd0 = v(vdd)[0]
  let vref0 = v(vref_src)[0]
  echo "iph_$&k = $&iph"
  echo "vdd_$&k = $&vdd0"
  echo "vref_$&k = $&vref0"
  if temps[k] > -300
    echo "temp_$&k = $&tset"
  end
  if ripd[k] >= 0
    echo "ripple_$&k = 1"
  else
    echo "ripple_$&k = 0"
  end
  let k = k + 1
end
.endc
