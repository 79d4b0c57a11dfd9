# pl_ring: at 10 uA the idle node refills too slowly and the latches stall (open)

**Seen:** dev copy of the ring bench on an ideal VL at tt (/tmp/ring/ri7_tt): the 10 uA
point gave fewer than 8 OUTP rises in 13.4 us. A dev waveform run at 10 uA
(/tmp/ring/w10) oscillates with period x Is = 22.6 pC against 12.5 pC at 1 uA; N1 takes
about 700 ns to climb from 0.06 V back to VL, and for a while both steering gates of
stage 1 (GA1, GB1) sit low: stage 3's latch has both outputs high, because its refilling
node still reads below VM when the other node crosses.

**Cause:** the refill switch is two PMOS in series (w=1u l=1u each, about 84 kOhm on at tt),
so the refill ends with a time constant near 184 ns on C/2 = 2.19 pF, while a ramp at
10 uA lasts 164 ns and the idle time is three ramps.

**Attempt:** two w=2u l=0.5u in series (dev copy): the held-node ratio at ff_hot and
100 nA fell from 0.9940 to 0.9887 (/tmp/ring/bVC4), since the off switch leaks into the
timed node, and the 10 uA waveform's cold operating point failed (/tmp/ring/w11).

**Open:** the refill switch trades speed at 10 uA (ss_cold worst) against leakage at
100 nA (ff_hot worst); an off switch whose source is pulled below VL, or a source that is
itself turned off while idle, would cut the leakage without slowing the refill.
