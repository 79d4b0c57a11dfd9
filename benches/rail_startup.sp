* rail_startup: pl_rail power-up from zero with pl_amp, the photodiode and a VL sink
* VDD ramps 0 -> {vdd} over 10 us, then VREF 0 -> {vref} over 10 us from 20 us; no
* nodeset, initial condition or kick: the run starts from every node at 0 V (uic), as
* the circuit is with both at zero. Figures per photocurrent (2 uA, 100 uA):
* VL's overshoot over its final value and the time from VREF at 90 % until VL and VA
* stay within 2 mV of their final values (the mean of the last 2 us, which must hold
* within 0.5 mV over the last 10 us).
.include $ROOT/benches/photodiode.sp
.param iphv = 2u

Vdd vdd 0 pwl(0 0 10u {vdd})
Vref vref_src 0 pwl(0 0 20u 0 30u {vref})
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

.options method=gear reltol=1e-4
.save v(vl) v(va) v(ipd) v(vref_src)

.control
set noaskquit
let dtv = 10n
let tv90 = 29u
let tend = 130u
set stend = $&tend
let x = floor(tv90/dtv + 0.5)
set si90 = $&x
let x = floor(20u/dtv + 0.5)
set si20 = $&x
let x = floor(tend/dtv + 0.5)
set siend = $&x
let x = floor((tend - 2u)/dtv + 0.5)
set sif = $&x
let x = floor((tend - 10u)/dtv + 0.5)
set sis = $&x
let x = floor((tend - 29u - 5u)/dtv + 0.5)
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
  linearize v(vl) v(va) v(ipd)
  let vlv = v(vl)
  let vav = v(va)
  let n = length(vlv)
  if n < $siend + 1
    echo "ERROR: the power-up transient stopped early"
    quit 1
  end
  let flv = mean(vlv[$sif,$siend])
  let fav = mean(vav[$sif,$siend])
  let wl = vlv[$sis,$siend]
  let wa = vav[$sis,$siend]
  if (vecmax(abs(wl - flv)) > 0.5m) or (vecmax(abs(wa - fav)) > 0.5m)
    echo "ERROR: VL or VA still moves at the end of the power-up run"
    quit 1
  end
  let ovs = (vecmax(vlv[$si20,$siend]) - flv)*1000
  let ovsa = (vecmax(vav[$si20,$siend]) - fav)*1000
  let w1 = vlv[$si90,$siend]
  let w2 = vav[$si90,$siend]
  let ix = vector(length(w1))
  let out = (abs(w1 - flv) gt 2m) + (abs(w2 - fav) gt 2m)
  let last = vecmax((out gt 0)*ix)
  if last > $simax
    echo "ERROR: VL or VA not within 2 mV of final before the run's last 5 us"
    quit 1
  end
  let st = (last + 1)*dtv*1e6
  let x = vecmin(v(ipd)[$si90,$siend])
  set ipdmin = $&x
  set sflv = $&flv
  set sfav = $&fav
  if $k = 1
    echo "vl_overshoot_mv = $&ovs"
    echo "va_overshoot_mv_2u = $&ovsa"
    echo "pu_settle_us_2u = $&st"
    echo "pu_vl_v_2u = $sflv"
    echo "pu_va_v_2u = $sfav"
    echo "pu_ipd_min_v_2u = $ipdmin"
  else
    echo "vl_overshoot_mv_100u = $&ovs"
    echo "va_overshoot_mv_100u = $&ovsa"
    echo "pu_settle_us_100u = $&st"
    echo "pu_vl_v_100u = $sflv"
    echo "pu_va_v_100u = $sfav"
    echo "pu_ipd_min_v_100u = $ipdmin"
  end
  let x = $k + 1
  set k = $&x
end
.endc
.end
