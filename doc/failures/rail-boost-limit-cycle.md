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

# VA boosts: limit cycle at heavy load

## Seen

rail_hold steps VA through 0.1 .. 120 uA in 10 ns and requires VA to hold still at
the end of each 40 us hold. These changes left VA in a relaxation oscillation of
about 1.6 MHz and 0.4 to 0.6 V peak-to-peak at 50 uA, after the 120 -> 50 uA step:

| change | run | va_hold_pp_mv |
|---|---|---|
| XRZA halved to 10 kOhm, down reference six units (XAD1) | rail_hold, tt | 384 |
| pass w=600u l=0.5u, XCGA 2 pF | hold (scratch copy of rail_hold), tt | 536 |
| pass w=600u l=0.5u, down reference six units, up reference six units | hold, tt | 461 |
| as above with XRZA 40 kOhm, up reference eight units, XM1A w=5u | hold, tt | 478 |

## Cause

A waveform of the 120 -> 50 uA step (scratch deck) shows both boosts firing in turn.
The up boost copies the whole excess of I1A, which grows without bound while VA is
high, so it drove up to tens of microamperes into GA, and XRZA turns that into an
immediate step of GA. VA then fell below the down threshold, the down boost fired,
and so on. The window between the down threshold (about half the rest current) and
the up threshold (1.1 to 1.5 times the rest current) was too narrow for a relay with
that much gain.

## Fix

XAUL caps the up comparator's copy of I1A at 16 units, so the up boost can never
exceed about 160 units. With it, the up reference stays at eight units, which puts
the up threshold at 1.5 to 2 times the rest current. Seven units and XCGA at 3 pF
both brought the limit cycle back, at tt and at ss_cold.

## Shown fixed

    signoff sim signoff/pace_lumen.toml rail_hold --corner C

va_hold_pp_mv below 0.001 mV at every corner (report's table).
