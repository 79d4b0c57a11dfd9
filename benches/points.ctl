* points.ctl: point loop of the channel benches
.control
set wr_singlescale
set wr_vecnames
let nskip = 2
let tolhalf = 3e-4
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
  * A longer internal step can jump a stage's detector in one step, and a failed Newton
  * step never recovers with the kit's models (doc/failures/channel-timestep-too-small.md).
  let tmax = 1 / (fnom * 1600)
  if iph >= 1e-6
    let tmax = 1 / (fnom * 800)
  end
  let tcap = 10e-9 * 20e-9 / iph
  if tcap < 10e-9
    let tcap = 10e-9
  end
  if tmax > tcap
    let tmax = tcap
  end
  * the old fixed stop time stays as the limit; a point that reaches it unsettled is
  * printed as such and lumen.post refuses it
  let tsettle = tfloor
  let tlimit = textra + tsettle + (nper + nskip + 8) / (0.75 * fnom)
  let vddp = vddc
  if vdds[k] > 0
    let vddp = vdds[k]
  end
  let vhi = 0.7 * vddp
  let vlo = 0.3 * vddp
  let tedge = vector(nper + nskip + 200)
  let nedge = 0
  let done = 0
  let armed = -1
  let tfirst = 4 * tmax
  let tlast = 0

  * each point starts from the netlist as read, then sets its own conditions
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

  * first stop a few steps in (a stop at the operating point itself upsets the run),
  * then look for FOUT low, since an edge counts only once FOUT has been low
  delete all
  stop when time > $&tfirst
  tran $&tstep $&tlimit 0 $&tmax
  let nstop = 0
  while done = 0
    let nt = length(time)
    let tlast = vecmax(time)
    let vlast = v(fout)[nt - 1]
    let nstop = nstop + 1
    * a run that ended without meeting its stop condition was aborted (done = 4)
    let hit = 0
    if armed = -1
      let hit = tlast gt tfirst
    end
    if armed = 0
      let hit = vlast lt vlo
    end
    if armed = 1
      let hit = vlast gt vhi
    end
    if tlast >= 0.999 * tlimit
      let done = 2
    else
      if hit = 0
        let done = 4
      end
    end
    if nstop > 2 * length(tedge) + 4
      let done = 5
    end
    if done = 0
      delete all
      if armed = 1
        * a rising edge: its time at vhi, between the last two samples
        let v0 = v(fout)[nt - 2]
        let t0 = time[nt - 2]
        let tedge[nedge] = t0 + (vhi - v0) * (tlast - t0) / (vlast - v0)
        let nedge = nedge + 1
        let need = nskip + nper + 2
        if nedge >= need
          let ia = nedge - nper - 2
          if tedge[ia] >= tsettle
            * the halves of the last two windows of nper periods must agree: one window
            * centred on a peak of a ringing f has equal halves
            let ok = 1
            let w = 0
            while w < 2
              let e0 = nedge - 1 - w - nper
              let em = e0 + nper / 2
              let e1 = e0 + nper
              let ta = tedge[em] - tedge[e0]
              let tb = tedge[e1] - tedge[em]
              if abs(ta / tb - 1) > tolhalf
                let ok = 0
              end
              let w = w + 1
            end
            if ok = 1
              let done = 1
            end
          end
        end
        if nedge >= length(tedge)
          let done = 3
        end
        stop when v(fout) < $&vlo
        let armed = 0
      else
        if armed = 0
          stop when v(fout) > $&vhi
          let armed = 1
        else
          stop when v(fout) < $&vlo
          let armed = 0
        end
      end
      if done = 0
        resume
      end
    end
  end
  delete all

  * copy what the point prints into shell variables: vectors belong to their plot
  let tend = time[length(time) - 1]
  let nsteps = length(time)
  set tendstr = "$&tend"
  set stepstr = "$&nsteps"
  set edgestr = "$&nedge"
  set donestr = "$&done"
  let vdd0 = v(vdd)[nsteps - 1]
  let vref0 = v(vref_src)[nsteps - 1]
  set vddstr = "$&vdd0"
  set vrefstr = "$&vref0"
  wrdata pt{$&k}.dat v(fout) v(ipd) i(vdd) i(vref)
  setplot const
  echo "iph_$&k = $&iph"
  echo "tsettle_$&k = $&tsettle"
  echo "periods_$&k = $&nper"
  echo "tlimit_$&k = $&tlimit"
  echo "tend_$&k = $tendstr"
  echo "steps_$&k = $stepstr"
  echo "edges_$&k = $edgestr"
  if $donestr = 1
    echo "settled_$&k = 1"
  else
    echo "settled_$&k = 0"
  end
  echo "vdd_$&k = $vddstr"
  echo "vref_$&k = $vrefstr"
  if tempk[k] > 0
    echo "temp_$&k = $&tset"
  end
  if rips[k] > 0
    echo "ripple_$&k = 1"
  else
    echo "ripple_$&k = 0"
  end
  let k = k + 1
end
.endc
