# bias_op: the static ring's operating point does not converge from a cold start (open at ss_cold)

**Seen:** `signoff sim signoff/pl_ring.toml bias_op` on the two-node ring, first with only
stage 1's inputs and the two measured nodes held: the operating point failed at 10 uA at
tt (/tmp/ring/b8_tt .. b10_tt) and ngspice fell back on a transient one, whose snapshot
read IIN at 1.03 V (the clamp) and D at 0.236 V. A slow transient of the same held
circuit from 100 nA to 10 uA (/tmp/ring/bT, dev deck) settles at IIN 0.567 V, D 0.368 V,
VGH 0.602 V, so the state exists and only Newton misses it. Nodesets (/tmp/ring/b15_tt),
gmin 1e-15 (/tmp/ring/bA6), more source steps (/tmp/ring/bC6) and a DC sweep before the
point (ngspice starts every operating point from zero, /tmp/ring/b16_tt) did not help.

**Causes found:**
- a free latch whose detector input is held exactly at VM sits at its balance point,
  a high-gain node that Newton does not settle: every latch output and every timed node
  is now a source;
- OTN's start-up tail on VL/3 carried almost nothing, so from a zero start D and OTN's
  tail stayed dead: its gate moved to 2 VL/3 (about 10 nA at tt).

**Fix:** with all latch outputs and nodes held, the start-up tail on 2 VL/3 and 400
Newton iterations a point, bias_op converges at tt, ss_hot, ff_cold and ff_hot at both
currents and at ss_cold at 10 uA (/tmp/ring/b22_tt, /tmp/ring/b23_ss_hot,
/tmp/ring/b23_ff_cold, /tmp/ring/b23_ff_hot, /tmp/ring/b22_ss_cold).

**Open:** at ss_cold and 100 nA the operating point fails and the post check voids the
run (/tmp/ring/b22_ss_cold); with the three-switch refill (note "at 10 uA the idle node
refilled too slowly") it fails at 10 uA as well (/tmp/ring/b27_ss_cold). The last iterate is NaN on every ring node. It fails the same
way with the taps of VL replaced by ideal sources (dev copy, /tmp/ring/bVC) and without
the clamp diode (/tmp/ring/bA7), so neither is the cause. A DC sweep from 1 uA down to
100 nA converged once (/tmp/ring/b21_ss_cold) and failed at its first point another time
(/tmp/ring/bT5), and ngspice starts every operating point from zero, so the sweep cannot
seed it. The ring bench's operating points fail at ss_cold at every current on an ideal
VL as well (dev copy, /tmp/ring/ri6_ss_cold), so the ring has no figure there.
