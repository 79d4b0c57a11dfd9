amp_loop: pl_amp loop stability (FVF loop, regulated-cascode loop) and small-signal steps
* pl_amp on VA and NB from pl_rail, fed from the corner's supply {vdd} and the bench
* reference {vref} through 20 kOhm; the photodiode model on IPD (Cpd = cj). IOUT goes into
* pl_ring's input, its regulated sink, with the ring held static on VL as in amp_op
* (G1 = VL, G2 = VSS, N1 = N2 = VL/2).
*
* Method: Bode's return ratio of each loop with respect to one transistor's
* transconductance, the loop broken for AC only (the DC point is untouched).
*   FVF loop (X -> M1 -> Y -> MF -> GP -> M2 -> X, Miller C1 on GP-X): M2's gm is
*     cancelled by Gf, a VCCS driven by an AC-only copy of V(GP) - V(VA) (1 F in series,
*     1 GOhm to VA: 0 V at DC, V(GP) - V(VA) above ~1e-9 Hz). A test current Iif (1 A AC) is driven
*     into X where M2's drain current enters; M2's gm would return -gm2*(V(GP) - V(VA)), so
*     T = gm2*(V(GP) - V(VA)).
*   Regulated-cascode loop (H -> M4 -> K -> MG -> GC -> MC -> H, Miller C2 on GC-K): MG's
*     gm is cancelled the same way from an AC copy of V(K); the test current Iir is drawn
*     out of GC as MG's drain current is, so T = -gmg*V(K).
*   Check (an info line, not a figure): with the test current at the same node and the loop
*   intact, Zc; with the gm cancelled, Zo; Blackman's formula (the node shorted kills
*   the loop) gives T = Zo/Zc - 1, which must agree with the direct T at the crossover;
*   a disagreement over 5 % fails the deck (the cancellation did not match the model).
* Crossover: first frequency where |T| falls through 1 (interpolated in log f), from
* 1 Hz to 10 GHz, 40 points a decade; pm = 180 + phase(T) there. The deck prints ERROR
* and leaves the figures out when a crossover is missing or T < 0 at 1 Hz.
* Points: Iph = 20 nA, 200 nA, 2 uA, each with Cpd = 2 pF and 5 pF.
*
* Step check (Iph = 20 nA and 2 uA, Cpd 2 pF and 5 pF): tau = 1/(2 pi fc), fc the lower
* of the two loops' crossovers at that point. An extra source Istp steps the photocurrent
* by +10 % (after a lead of 10 tau), back, -10 %, back: four steps, 60 tau apart, each
* rising in tau/20; the run is resampled at tau/20. The loop breaks are switched off
* (gains 0, AC-copy capacitors 1e-20 F). A run that stops early, or a V(IPD) excursion
* under 1 uV, prints ERROR and leaves the step figures and settle_ok out.
* For each step, with d = V(IPD) - final (final: mean over the last 6 tau of the step):
*   first excursion p1 = the largest |d|; overshoot = the largest excursion on the
*   opposite side after p1, in % of |p1|, to 0.01 % (for a second-order loop this equals
*   the step overshoot of the loop, exp(-pi zeta/sqrt(1-zeta^2)));
*   lobes = excursions beyond 10 % of |p1| after p1 (either side, each counted once);
*   settled = V(IPD) moves less than 5 % of |p1| peak to peak over the last 10 tau.
* settle_ok = 1 when every step at every point has lobes <= 1 and is settled, else 0.
* Also IOUT's step overshoot (peak beyond final, in % of the step, against the mean over
* the 6 tau before it), for information.
* Figures
*   pm_deg_fvf_<I>_<C>, fc_khz_fvf_<I>_<C>   FVF loop, I = 20n 200n 2u, C = 2p 5p
*   pm_deg_rc_<I>_<C>,  fc_khz_rc_<I>_<C>    regulated-cascode loop
*   ovs_pct_<I>_<C>       worst V(IPD) overshoot of the four steps, I = 20n 2u
*   ovs_iout_pct_<I>_<C>  worst IOUT overshoot of the four steps
*   settle_ok             1 or 0
*   pm_min_deg            the least of every pm_deg_* above

.include $ROOT/benches/photodiode.sp
.param iphv=20n cjv=2p tauv=1u dipv=2n

Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 20k
XRAIL vdd 0 vref vl va nb pl_rail
* VA held at AC ground for the loop analyses only (CVA is switched to 1e-20 F for the
* step transients, which keep the rail's VA as built): the loops measured are the
* amplifier's own; the rail's VA loop has its own bench (rail_loop)
CVA va 0 1
XPD ipd pl_pd iph={iphv} cj={cjv}
XDUT va 0 ipd nb iout pl_amp
VM iout iin 0
XRING vl 0 iin outp outn pl_ring
Vg1 xring.g1 vl 0
Vg2 xring.g2 0 0
Bn1 xring.n1 0 V = 0.5*v(vl)
Bn2 xring.n2 0 V = 0.5*v(vl)

* photocurrent steps (transient only): lead 10 tau, steps 60 tau apart, rise tau/20
Istp ipd 0 dc 0 pwl(0 0 {10*tauv} 0 {10.05*tauv} {dipv} {70*tauv} {dipv} {70.05*tauv} 0
+ {130*tauv} 0 {130.05*tauv} {-dipv} {190*tauv} {-dipv} {190.05*tauv} 0)

* AC-only loop breaks (gains and test currents are set from the control section)
Iif va ipd dc 0 ac 0
* M2's gm acts on V(GP) - V(VA): its AC copy is taken against VA (VA is the rail's, not ideal)
Cf xdut.gp gpac 1
Rf gpac va 1e9
Gf 0 ipd gpac va 0
Iir xdut.gc 0 dc 0 ac 0
Cr xdut.k kac 1
Rr kac 0 1e9
Gr 0 xdut.gc kac 0 0

.control
option noinit
* no transient operating point: a failed op must fail the run
optran 1 1 1 0 10u 0
* 1 TOhm from every node to ground (1 pA at 1 V) and reltol 1e-3, as in amp_op: without
* them the op inside ac runs out of iterations at ss_hot, 2 uA
option rshunt=1e12
option reltol=1e-3
set noaskquit
* counts: lead, step spacing (must match the PWL above), final window, settled window
let nlead = 10
let nseg = 60
let nfin = 6
let nset = 10
let nres = 20
let lobemax = 1
set mid = _
set fail = 0
let sok = 1
* vectors kept in const across plots
let g2 = 0
let gk = 0
let fcmin = 0
let pm = 0
let pmin = 1000
let fc = 0
let tau = 0
let isstep = 0
let dip = 0
let ts = 0
let tstop = 0
let tend = 0

foreach cj 2p 5p
  set sfx = _$cj
  foreach cur 20n 200n 2u
    alterparam iphv = $cur
    alterparam cjv = $cj
    reset
    save v(ipd) v(va) v(xdut.gp) v(xdut.k) v(xdut.gc)
    op
    let g2 = abs(@n.xdut.xm2.nsg13_lv_pmos[gm])
    let gk = abs(@n.xdut.xmg.nsg13_lv_nmos[gm])
    let fcmin = 1e30
    foreach lp 1 2
      if $lp = 1
        set lname = fvf
        alter @Iif[acmag] = 1
        alter @Iir[acmag] = 0
        alter @Gf[gain] = 0
        alter @Gr[gain] = 0
        ac dec 40 1 10g
        let zc = v(ipd)
        set pc = $curplot
        alter @Gf[gain] = $&g2
        ac dec 40 1 10g
        let t = g2*(v(xdut.gp) - v(va))
        let tb = v(ipd)/{$pc}.zc - 1
      else
        set lname = rc
        alter @Iif[acmag] = 0
        alter @Iir[acmag] = 1
        alter @Gf[gain] = 0
        alter @Gr[gain] = 0
        ac dec 40 1 10g
        let zc = v(xdut.gc)
        set pc = $curplot
        alter @Gr[gain] = $&gk
        ac dec 40 1 10g
        let t = -gk*v(xdut.k)
        let tb = v(xdut.gc)/{$pc}.zc - 1
      end
      alter @Gf[gain] = 0
      alter @Gr[gain] = 0
      let tm = mag(t)
      let tp = 180/pi*cph(t)
      let n = length(tm)
      let f = real(frequency)
      if real(t[0]) < 0
        echo "ERROR: $lname loop at Iph $cur, Cpd $cj: T < 0 at 1 Hz (positive feedback)"
        set fail = 1
      else
        if (tm[0] < 1) or (tm[n-1] > 1)
          echo "ERROR: no crossover of the $lname loop at Iph $cur, Cpd $cj"
          set fail = 1
        else
          let i = 0
          while tm[i] >= 1
            let i = i + 1
          end
          let j = i - 1
          let a = log10(tm[j])/(log10(tm[j]) - log10(tm[i]))
          let fc = 10^(log10(f[j]) + a*(log10(f[i]) - log10(f[j])))
          let pm = 180 + tp[j] + a*(tp[i] - tp[j])
          * the unwrapped phase can sit a turn away: pm is taken in -180..180
          let pm = pm - 360*floor((pm + 180)/360)
          let fck = fc/1000
          let t0db = 20*log10(tm[0])
          let nre = mean((tm gt 1)*(f gt fc))*n
          let chk = 100*mag(tb[i]/t[i] - 1)
          echo "pm_deg_$lname$mid$cur$sfx = $&pm"
          if pm < pmin
            let pmin = pm
          end
          echo "fc_khz_$lname$mid$cur$sfx = $&fck"
          echo "info $lname $cur $cj: |T| at 1 Hz $&t0db dB; Blackman vs direct at fc: $&chk %"
          if nre > 0
            echo "note: $lname loop at Iph $cur, Cpd $cj: |T| rises above 1 again above fc ($&nre points)"
          end
          if chk > 5
            echo "ERROR: $lname loop at Iph $cur, Cpd $cj: Blackman and direct return ratios differ by $&chk %"
            set fail = 1
          end
          if fc < fcmin
            let fcmin = fc
          end
        end
      end
    end

    * ---------- small-signal steps at 20 nA and 2 uA ----------
    let isstep = 0
    if $cur = 20n
      let isstep = 1
    end
    if $cur = 2u
      let isstep = 1
    end
    if isstep = 1
      if fcmin > 1e29
        echo "ERROR: no crossover at Iph $cur, Cpd $cj: step check not run"
        set fail = 1
      else
        let tau = 1/(2*pi*fcmin)
        let dip = 0.1*$cur
        alterparam tauv = $&tau
        alterparam dipv = $&dip
        reset
        save v(ipd) i(vm)
        alter @Iif[acmag] = 0
        alter @Iir[acmag] = 0
        alter @Gf[gain] = 0
        alter @Gr[gain] = 0
        * the AC-copy capacitors and CVA are left out of the transient (1 F would swamp GP, K and VA)
        alter Cf capacitance = 1e-20
        alter Cr capacitance = 1e-20
        alter CVA capacitance = 1e-20
        let ts = tau/nres
        let tstop = (nlead + 4*nseg)*tau
        tran $&ts $&tstop 0 $&ts
        let tend = time[length(time)-1]
        if tend < 0.999*tstop
          echo "ERROR: transient at Iph $cur, Cpd $cj stopped early"
          set fail = 1
          let sok = 0
          let isstep = 0
        end
      end
    end
    if isstep = 1
      if fcmin < 1e29
        linearize v(ipd) i(vm)
        let vx = v(ipd)
        let io = i(vm)
        let ovmax = 0
        let oimax = 0
        let nlmax = 0
        let stl = 1
        let ok = 1
        let k = 0
        while k < 4
          * step k: samples ia..ib; the window before it: ip..ia-1
          let ia = floor((nlead + k*nseg)*nres + 0.5)
          let ib = ia + nseg*nres - 1
          let ip = ia - nfin*nres
          let ia1 = ia - 1
          let ifa = ib - nfin*nres + 1
          let isa = ib - nset*nres + 1
          let w = vx[$&ia,$&ib]
          let wf = vx[$&ifa,$&ib]
          let ws = vx[$&isa,$&ib]
          let vfin = mean(wf)
          let d = w - vfin
          let phi = vecmax(d)
          let plo = vecmin(d)
          let s = 1
          if -plo > phi
            let s = -1
          end
          let p1 = vecmax(s*d)
          if p1 < 1e-6
            echo "ERROR: Iph $cur, Cpd $cj, step $&k: V(IPD) excursion below 1 uV, not measurable"
            let ok = 0
          else
            let m = length(w)
            let idx = vector(m)
            let sd = s*d/p1
            let pkm = (sd ge 0.999999)
            let ipk = mean(idx*pkm)/mean(pkm)
            let aft = (idx ge ipk)
            let u = -sd
            let ov = floor(10000*vecmax(u*aft) + 0.5)/100
            let m2 = m - 2
            let m1 = m - 1
            let aft1 = aft[1,$&m1]
            let lob = (u[1,$&m1] gt 0.1)*(u[0,$&m2] le 0.1)*aft1
            let lob = lob + (sd[1,$&m1] gt 0.1)*(sd[0,$&m2] le 0.1)*aft1
            let nl = mean(lob)*m1
            let pp = (vecmax(ws) - vecmin(ws))/p1
            echo "info Iph $cur Cpd $cj step $&k: V(IPD) first excursion $&p1 V, overshoot $&ov %, lobes $&nl, last-window p-p $&pp of it"
            if ov > ovmax
              let ovmax = ov
            end
            if nl > nlmax
              let nlmax = nl
            end
            if pp > 0.05
              let stl = 0
            end
          end
          * IOUT: step overshoot against the mean before the step
          let wi = io[$&ia,$&ib]
          let ifin = mean(io[$&ifa,$&ib])
          let i0 = mean(io[$&ip,$&ia1])
          let di = ifin - i0
          let si = 1
          if di < 0
            let si = -1
          end
          if abs(di) < 1e-12
            echo "ERROR: Iph $cur, Cpd $cj, step $&k: IOUT step below 1 pA"
            let ok = 0
          else
            let oi = floor(10000*vecmax(si*(wi - ifin))/abs(di) + 0.5)/100
            if oi > oimax
              let oimax = oi
            end
          end
          let k = k + 1
        end
        if ok = 0
          set fail = 1
          let sok = 0
        else
          echo "ovs_pct_$cur$sfx = $&ovmax"
          echo "ovs_iout_pct_$cur$sfx = $&oimax"
          echo "info Iph $cur Cpd $cj: most lobes $&nlmax (allowed $&lobemax), settled $&stl"
          if (nlmax > lobemax) or (stl = 0)
            let sok = 0
          end
        end
      end
    end
  end
end

if $fail = 1
  echo "ERROR: amp_loop failed"
  quit 1
end
echo "settle_ok = $&sok"
echo "pm_min_deg = $&pmin"
quit 0
.endc
.end
