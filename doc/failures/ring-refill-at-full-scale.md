# pl_ring: at 10 uA the idle node refilled too slowly and the latches stalled

**Seen:** dev copy of the ring bench on an ideal VL at tt (/tmp/ring/ri7_tt): the 10 uA
point gave fewer than 8 OUTP rises in 13.4 us. A dev waveform run at 10 uA
(/tmp/ring/w10) oscillates with period x Is = 22.6 pC against 12.5 pC at 1 uA; N1 takes
about 700 ns to climb from 0.06 V back to VL, and for a while both steering gates of
stage 1 (GA1, GB1) sit low: stage 3's latch has both outputs high, because its refilling
node still reads below VM when the other node crosses.

**Cause:** the refill switch is two PMOS in series (w=1u l=1u each, about 84 kOhm on at tt),
so the refill ends with a time constant near 184 ns on C/2 = 2.19 pF, while a ramp at
10 uA lasts 164 ns and the idle time is three ramps.

**Attempts:**

| # | refill switch | 10 uA, tt: period x Is | ff_hot, 100 nA: held-node ratio |
|---|---|---|---|
| 1 | two w=1u l=1u in series | 22.6 pC (/tmp/ring/w10) | 0.9940 (/tmp/ring/b23_ff_hot) |
| 2 | two w=2u l=0.5u in series | cold operating point failed (/tmp/ring/w11) | 0.9887 (/tmp/ring/bVC4) |
| 3 | three w=2u l=0.5u in series | 13.18 pC, drifting 0.03 % a period (/tmp/ring/w12) | 0.9913 (/tmp/ring/b27_ff_hot) |

Against 12.48 pC at 1 uA (/tmp/ring/w9), attempt 3 still runs 5.6 % long at 10 uA: the
ramp's slope is 0.979 of IIN/3 over C/2 (0.9915 at 1 uA) and the detector's delay times
Is is 0.448 pC (0.406 pC at 1 uA).

**Result:** three in series (attempt 3) is in the netlist. The refill switch trades speed
at 10 uA (ss_cold worst) against leakage into the timed node at 100 nA (ff_hot worst),
and neither end meets its budget yet; an off switch whose source is pulled below VL, or a
refill source that is itself turned off while idle, would cut the leakage without slowing
the refill.
