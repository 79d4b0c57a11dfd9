# pl_ring: the steered ring with four bias loops held no operating point at the corners

The earlier attempt (commit f1f53ad) steered an N and a P starver onto each stage's one
node through switches whose on levels (VGH, VGL) were set by loops OTH and OTL, with OTN
holding IIN and OTP holding the P reference's drain.

**Seen:**
- ring bench at tt on pl_rail (`signoff sim signoff/pl_ring.toml ring --corner tt --out
  /tmp/ring/r0_ring_tt`): 2 of 7 points measured, norm 1.1230 at 0.47 uA and 1.1225 at
  1 uA; 0.1 and 0.22 uA stopped on "timestep too small" at node vref; 2.15..10 uA gave
  fewer than 7 OUTP rises. On an ideal VL (dev copy of the bench, /tmp/ring/ri_tt)
  norm rose from 1.1121 at 0.1 uA to 1.1506 at 10 uA: flat_pct 3.41.
- bias_op with the loops opened (dev runs /tmp/ring/b4_ss_cold, /tmp/ring/b5_ss_cold):
  at ss_cold and 10 uA VGH sat at 0.742 V and VGL at 0.0009 V, both loops at their
  rails, and at 100 nA the operating point failed (ngspice fell back on a transient one).
- /tmp/ring/b5_ff_hot, /tmp/ring/od_ff: at ff_hot and 100 nA the three reference units
  (w=48u l=2u in all) carried more than 100 nA with D at 0.45 mV, so IIN sank to
  0.012 V and OTN lost its input.

**Causes:** the N and P references in series put the N unit's drain (VL/4) and the P
unit's drain (3 VL/4) on one stack, so the switches had to run as cascodes with loop-set
gates, and at ss_cold a w=2u l=0.5u N switch needs more than VL - VL/4 of gate drive at
3.3 uA. At ff_hot a unit of W/L 8 passes about 100 nA at Vgs = 0, three times its share
of IIN at 100 nA.

**Fix:** the ring was rebuilt with N starvers alone (two timed nodes a stage, each
refilled from VL), so no P reference exists and two loops remain (OTN, OTH); units and
starvers are W/L 0.75 (w=3u l=4u), and the switches w=8u l=1u.
