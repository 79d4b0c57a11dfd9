# gain: mismatch seeds whose operating point does not converge

## Seen

`signoff sim signoff/pace_lumen.toml gain --corner tt -j 2` (40 seeds):

| attempt | bench | void seeds | sigma/mean |
|---|---|---|---|
| 1 | one reset and fresh op per current (2 uA, 1 uA, 200 nA, 20 nA) | 24 | - |
| 2 | one sweep 2 uA -> 1 uA, Iph a B source, ring holds from VL | 3 | 0.45 % (37 seeds) |
| 3 | as 2, ring holds fixed at VL/2 | 1 | - |
| 4 | as 3, Iph a fixed 2 uA source plus a B source that is zero at the first op | 0 | 0.442 % |
| 5 | as amp_op: supplies of the amplifier and ring from zero, rshunt, reltol 1e-3 | 0 | 0.442 % |

Attempt 4 failed at ff_cold once M1 changed width; attempt 5 passes at all five corners.

## Cause

The op from scratch sits near the edge of convergence (amp-op-convergence.md); each
reset at a lower current is a new draw, and mismatch is another.

## Fix

Attempt 5. The gain at lower currents comes from amp_op's ratio_k_*, since below about
100 nA the held ring's bias loops fold under mismatch.
