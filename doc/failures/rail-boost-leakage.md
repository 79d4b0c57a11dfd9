# Rail boost: leakage and early turn-on at ff_hot

## Seen

Boost mirrors of long NMOS (w=40u l=4u on a diode of one unit) sat at their rest with
their gate at the comparator node's 24 mV, and each leaked 35 nA at tt, against 53 nA
of NB sink on G: I1 doubled and VL moved (scratch DC deck). With short single devices
(l=0.13u) and the up comparator's copy uncascoded, `rail_loop` at ff_hot gave

    signoff sim build/dev/x.toml rail_loop --corner ff_hot --out build/dev/loop_ff_hot
    pm_deg_1u = 35.5, pm_deg_40u = 38.3

and, after I1 went from 30 to 60 units with the thresholds at 0.75 and 1.5 times I1,
-6.8 and -21.4 deg: both boosts were partly on at rest.

## Cause

Long sg13_lv NMOS at l=4u have a threshold near 0.2 V (NB sits at 0.12 V at ff_hot),
so a 40x mirror leaks whenever its gate is a few tens of millivolts above ground. The
up comparator's NMOS copy of I1 sat with its drain near VDD while its diode sits at
0.15 V: its current rose by about 80 % (the kit's NMOS current grows by about 7 % per
100 mV of drain voltage at l=4u and one unit), so the threshold fell to the rest
current. At ff_hot the fold's own ratio errors move I1 from 60 to 42 units.

## Fix

Boost diodes and mirrors of the down boosts are stacked pairs of l=0.13u devices
(higher threshold, less drain-induced leakage); the up comparator's copy has a cascode
with its gate on VREF; the up reference went to six units; thresholds stay at half and
twice the rest current. Leakage at ff_hot is 2..3 nA a boost.

## Shown fixed

    signoff sim signoff/pace_lumen.toml rail_loop --corner ff_hot

boost_tmax_db stays below 0 dB at every corner and load (no boost loop at rest);
pm_min_deg in the report's table.
