# Rail: VA spike while VREF comes up

## Seen

rail_startup ramps VDD and then VREF from zero. With the current netlist VA rises far
above its final value for about 1 us just as VREF reaches its top, before VL has
started:

| figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| va_overshoot_mv_2u | 259.4 | 195.9 | 0.13 | 181.6 | 391.4 |
| va_overshoot_mv_100u | 261.6 | 196.0 | 0.13 | 185.2 | 388.8 |

The netlist of commit 98e0e8a gave 0.21 and 6.18 mV at tt and 0.27 mV at ff_cold. No
row bounds VA at power-up (rail_powerup_overshoot_* hold VL, which stays below
0.25 mV), but VA reaches 1.30 V at ff_cold, close to VDD.

## Cause

At 29.5..30.5 us in a scratch copy of the bench at ff_cold, VL is still at 0 V, so
VA's follower has no reference and I1A is zero. The down boost, now six units and
driving the smaller gate of the l=0.5u pass device, pulls GA down within 0.5 us and
VA climbs to 1.30 V. The up boost's copy is capped by XAUL, whose gate is NB, and NB
is itself still coming up. With XAUL's gate on VDD the spike was 159 mV at ff_cold,
so the cap adds to it but does not make it.

## Fix

None yet. A down boost that is held off until VL is up (its reference taken through
a device gated by VL) would remove it. Not tried.
