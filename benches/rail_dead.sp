* rail_dead: pl_rail from a forced dead state, with pl_amp, the photodiode and a VL sink
* VDD and VREF at their values from the start; the run starts (uic) with VL and VA at
* 0 V, the pass gates G and GA at VDD (.ic) and every other node at 0 V. Figures per
* photocurrent (2 uA, 100 uA): the time until VL and VA stay within 2 mV of their final
* values (the mean of the last 2 us, which must hold within 0.5 mV over the last 10 us).
.include $ROOT/benches/photodiode.sp
.param iphv = 2u

Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 20k
Xrail vdd 0 vref vl va nb pl_rail

* VL: a 10 uA sink that fades to zero with VL, as the ring's starvers do
Vbias bias 0 1.2
Ibias bias ld 10u
XLD ld ld 0 0 sg13_lv_nmos w=4u l=1u ng=1
XLC vl ld 0 0 sg13_lv_nmos w=4u l=1u ng=1

* VA: the amplifier with the photodiode, IOUT into the ring's input diode
XPD ipd pl_pd iph={iphv} cj=2p
Xamp va 0 ipd nb iout pl_amp
XLI iout iout 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

.ic v(vl)=0 v(va)=0 v(xrail.g)={vdd} v(xrail.ga)={vdd}
.options method=gear reltol=1e-4
.save v(vl) v(va) v(xrail.g) v(xrail.ga)

.control
set noaskquit
let dtv = 10n
let tend = 80u
set stend = $&tend
let x = floor(tend/dtv + 0.5)
set siend = $&x
let x = floor((tend - 2u)/dtv + 0.5)
set sif = $&x
let x = floor((tend - 10u)/dtv + 0.5)
set sis = $&x
let x = floor((tend - 5u)/dtv + 0.5)
set simax = $&x
set k = 1
repeat 2
  if $k = 1
    alterparam iphv = 2u
  else
    alterparam iphv = 100u
  end
  reset
  tran 10n $stend 0 20n uic
  linearize v(vl) v(va) v(xrail.g)
  let vlv = v(vl)
  let vav = v(va)
  let n = length(vlv)
  if n < $siend + 1
    echo "ERROR: the dead-start transient stopped early"
    quit 1
  end
  let x = vlv[0]
  set vl0 = $&x
  let x = vav[0]
  set va0 = $&x
  if (vlv[0] > 0.3) or (vav[0] > 0.3)
    echo "ERROR: the run did not start below 0.3 V"
    quit 1
  end
  let flv = mean(vlv[$sif,$siend])
  let fav = mean(vav[$sif,$siend])
  let wl = vlv[$sis,$siend]
  let wa = vav[$sis,$siend]
  if (vecmax(abs(wl - flv)) > 0.5m) or (vecmax(abs(wa - fav)) > 0.5m)
    echo "ERROR: VL or VA still moves at the end of the dead-start run"
    quit 1
  end
  let ix = vector(n)
  let out = (abs(vlv - flv) gt 2m) + (abs(vav - fav) gt 2m)
  let last = vecmax((out gt 0)*ix)
  if last > $simax
    echo "ERROR: VL or VA not within 2 mV of final before the run's last 5 us"
    quit 1
  end
  let st = (last + 1)*dtv*1e6
  set sflv = $&flv
  set sfav = $&fav
  if $k = 1
    echo "dead_vl_start_v_2u = $vl0"
    echo "dead_va_start_v_2u = $va0"
    echo "dead_settle_us_2u = $&st"
    echo "dead_vl_v_2u = $sflv"
    echo "dead_va_v_2u = $sfav"
  else
    echo "dead_vl_start_v_100u = $vl0"
    echo "dead_va_start_v_100u = $va0"
    echo "dead_settle_us_100u = $&st"
    echo "dead_vl_v_100u = $sflv"
    echo "dead_va_v_100u = $sfav"
  end
  let x = $k + 1
  set k = $&x
end
.endc
.end
