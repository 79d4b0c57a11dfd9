# gain: mismatch seeds whose operating point does not converge

## Seen

`signoff sim signoff/pace_lumen.toml gain --corner tt -j 2` (40 seeds):

| attempt | bench | void seeds | sigma/mean of the valid seeds |
|---|---|---|---|
| 1 | one reset and fresh op per current (2 uA, 1 uA, 200 nA, 20 nA) | 24 | - |
| 2 | one sweep 2 uA -> 1 uA, Iph a B source, ring holds from VL | 3 | 0.45 % (37 seeds) |
| 3 | as 2, ring holds fixed at VL/2 | 1 | - |
| 4 | as 3, Iph a fixed 2 uA source plus a B source that is zero at the first op | 0 | 0.442 % (40 seeds) |

## Cause

The op after each reset starts from scratch at a lower current, where the held ring's
bias loops and the amplifier's loops need gmin stepping; it fails in some seeds. The
first op at 2 uA with the three blocks apart converges; how the sources are written
changes the matrix order and with it the outcome.

## Fix

One continued sweep from the 2 uA start to 1 uA (attempt 4). The gain at lower currents
comes from amp_op's ratio_k_* instead.
