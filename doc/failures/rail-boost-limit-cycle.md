# Rail boost: limit cycle with a switched boost

## Seen

With the first cut's VL follower and a switched class-AB boost (a current comparator
on I1 switching 40 NB units onto G through a short NMOS switch, and the same upwards),
a 1 -> 20 uA load ramp on VL at tt left VL swinging between 0.60 and 0.90 V at about
1 MHz for the whole 20 us hold (scratch deck build/dev/step.sp in a copy of the
configuration):

    signoff sim build/dev/x.toml step --corner tt --out build/dev/step_tt

## Cause

The comparator's output node is charged by one unit (about 50 nA) across about 1 V,
so each boost switched about 0.2 us after VL crossed its threshold. G integrates the
boost current and VL integrates the pass current, so the loop through a relay with
that delay oscillates. The dead zone (I1 between 0.5 and 2 times its rest value,
about +-24 mV of VL) was too narrow to stop it.

## Fix

Each boost is now a current rectifier: the comparator node is a diode that carries
only the shortfall (or the excess) of I1 against a reference of NB units, and a
mirror multiplies it onto G (15x down, 20x up). The diode clamps the node's swing, so
the boost starts within tens of nanoseconds and grows in proportion to the error. VL's
decoupling went from 13.5 to 20 pF; G's capacitor from 6 to 3 pF with the fold ratio
from 1/30 to 1/60 (I1 from 30 to 60 units), which keeps the loop's crossover.

## Shown fixed

    signoff sim signoff/pace_lumen.toml rail --corner tt

settles after both ramps (vl_rec_up_us, vl_rec_dn_us in the report's table); no
oscillation at any corner in the rail bench.
