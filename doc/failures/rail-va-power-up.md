# Rail: VA spike while VREF comes up

## Seen

rail_startup ramps VDD and then VREF from zero. With the current netlist VA rises far
above its final value for about 1 us just as VREF reaches its top, before VL has
started:

| figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| va_overshoot_mv_2u | 234.3 | 180.8 | 0.17 | 130.8 | 321.7 |
| va_overshoot_mv_100u | 236.6 | 180.9 | 0.16 | 137.4 | 305.0 |

The netlist of commit 98e0e8a gave 0.21 and 6.18 mV at tt and 0.27 mV at ff_cold. No
row bounds VA at power-up (rail_powerup_overshoot_* hold VL, which stays below
0.25 mV), but VA reaches 1.26 V at ff_cold, close to VDD. The figures are from
`signoff sim signoff/pace_lumen.toml rail_startup --corner C` on the current netlist;
the scratch runs below had XM1A at w=5u and the pass device at w=600u.

## Cause

At 29.5..30.5 us in a scratch copy of the bench at ff_cold, VL is still at 0 V, so
VA's follower has no reference and I1A is zero. The down boost, now six units and
driving the smaller gate of the l=0.5u pass device, pulls GA down within 0.5 us and
VA climbs to 1.30 V. The up boost's copy is capped by XAUL, whose gate is NB, and NB
is itself still coming up. With XAUL's gate on VDD the spike was 159 mV at ff_cold,
so the cap adds to it but does not make it.

## Attempts

Holding the down boost off until VL passes about 0.3 V (a device shorting DA while a
node pulled down by VL is high) moved the spike to the moment VL reaches 0.43 V, and
it was no smaller: va_overshoot_mv_2u = 286 mV at ff_cold and 264 mV at tt (scratch
copy of rail_startup). The down boost still drives GA from VDD with its full
shortfall while I1A is zero, and VA passes its final value before the up boost pulls
GA back. The change was not kept.

## Next

A down boost whose output is limited while I1A is zero, or a pass gate that starts
from a preset near its working point, would address the cause. Neither was tried.
