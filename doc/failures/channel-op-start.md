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

**Fix.** Every point starts with uic from a whole, consistent state: the operating point
of the channel at 200 nA and tt, every node of it, written by `make start-states`
(benches/channel_op.sp, `python3 -m lumen.icgen`) into benches/channel_ic.sp. The ring
bench does the same from its own op at 1 uA (benches/ring_op.sp, benches/ring_ic.sp). No
op is taken per point, so none can fall back, and lumen still fails any run in which one
did. The startup bench starts from zero (every node at 0 V and the supplies ramped) and
reaches the same state, so the starting state only shortens the settling, which each
point still has to show by its own counted edges.
