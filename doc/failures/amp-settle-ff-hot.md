# amp_loop: V(IPD) rings twice after a step at ff_hot, 2 uA, 5 pF

## Seen

`signoff sim signoff/pace_lumen.toml amp_loop --corner ff_hot`: settle_ok = 0. At
Iph = 2 uA with Cpd = 5 pF, every +-10 % photocurrent step gives a first V(IPD)
excursion of 21..23 mV, 25..29 % overshoot and two lobes past 10 % (one allowed). The
small-signal margins at that point are 82.3 deg (FVF) and 62.9 deg (cascode), and
pm_min_deg is 55.6 deg; tt and ss_hot settle (settle_ok = 1).

## Cause

Not found. The step transients keep the rail's VA as built (CVA out), so the rail's VA
loop is in the path, while the ac analyses hold VA at AC ground; a 22 mV excursion for a
0.2 uA step is also large for a loop with 82 deg of margin.

## Still open

Rerun the step with VA held (CVA in) to see whether the ringing is the rail's; the row
amp_settle stays unmet at ff_hot.
