# pl_ring: the VL taps drifted for many periods after the kick

**Seen:** dev waveform run at tt, 1 uA, ideal VL (/tmp/ring/w6): periods 12.634, 12.624,
12.616 .. 12.596 us, each about 0.05 % shorter than the one before, while VM (VT2) rose
from 0.4957 to 0.4966 V; the ring bench refused most points (two half-windows differing
by 0.05..0.13 %, dev copy of the bench on an ideal VL, /tmp/ring/ri3_tt).

**Cause:** the three-diode tap (w=0.5u l=8u, 0.25 V each) carries well under a nanoampere,
so the detectors' gate kicks move its mean and it recovers over milliseconds.

**Fix:** tap diodes w=1u l=2u (VT chain) and w=1u l=1u (VQ chain): periods 12.4795,
12.4754, 12.4752 .. 12.4747 us, VM steady at 0.49952 V from the second period (/tmp/ring/w7).
The taps then draw a few nA at tt; at ff_hot they count against R14's 3 Is.
