# Channel benches: the operating point of each point failed or fell back on a transient op

**Seen.** With the reworked pl_rail and pl_amp, `signoff sim signoff/pace_lumen.toml
transfer --corner tt` lost its points: the 20 nA point's op failed ("Transient op failed,
timestep too small"), and with nodesets taken from a converged op at 200 nA the 43 nA
point fell back on ngspice's transient op and the 93 nA point failed. lumen refuses every
run in which the transient op started, so no transfer figure was left. The ring bench on
pl_rail (`signoff sim signoff/pl_ring.toml ring --corner tt`) lost its 4.64 uA point the
same way ("initial timepoint: trouble with node xrail.pr").

**Tried** (a scratch deck that takes the op at the seven transfer currents, tt):

| start | ops that fell back or failed, of 7 |
|---|---|
| the first cut's nodesets, values of the new circuits | 2 |
| nodesets on every rail, amplifier and ring-bias node | 2, and the 200 nA op itself failed in one run |
| the above with stage 1's node held at VSS (.ic) | 2 |
| .ic on stage 1, rshunt = 1e12 | 2 |
| rshunt = 1e11 or 1e10, itl1 = 1000 | 3 to 4 |
| uic from nodesets on the rail and amplifier only, other nodes at 0 V | none failed, but the ring ran at several times its frequency for tens of us and the photodiode diode stopped the points on "timestep too small" |

**Cause.** The channel's op is ill-conditioned: the ring is an oscillator held at its
balanced point, and pl_rail's class-AB boosts and pl_amp's loops each have high-gain
comparator nodes. Which currents converge changes with every small change of the start,
so no set of nodesets makes all of them converge.

**Attempt with uic.** Every point started with uic from a whole, consistent state, the
operating point of the channel at 200 nA and tt with every node in it, supplies at their
sources' values. At tt (`signoff sim signoff/pace_lumen.toml transfer --corner tt`) the
20 nA and 200 nA points settled, the 43 nA and 93 nA points stopped on "timestep too
small" 41 ns in, and the points from 431 nA to 2 uA ran to their limits unsettled, the
amplifier and rails still moving from the 200 nA state. A first try that left the
supply nodes out of the state drew 140 mA from VDD at the first step. The uic start
was taken out again.

**Status: open.** The channel benches take each point's operating point from the
nodesets in benches/channel.sp, which hold the op of the channel at 200 nA and tt. In
the CI run on 7a310b6 transfer lost points at every corner (at tt the ops of two points
fell back or failed), supply kept all four points only at ff_hot, and ripple kept its
points at tt and ss_hot. benches/channel_op.sp (`make nodes`) takes the same op at the
five corners: it converges at tt and ff_hot, falls back on a transient op at ss_cold
and ff_cold, and fails at ss_hot. The cure has to make the op of pl_rail and pl_amp
converge together, or start every point from a power-up as the startup bench does,
which costs about 100 us of settling a point.
