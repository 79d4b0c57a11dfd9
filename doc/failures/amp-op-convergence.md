# amp_op and gain: operating points that do not converge

## Seen

`signoff sim signoff/pl_amp.toml amp_op --corner C` and `signoff sim
signoff/pace_lumen.toml gain --corner C`, pl_rail from the rail branch:

- The first op of the joined circuit (rail, amplifier and held ring) failed at ss_cold
  in the committed bench. With the blocks apart at full supply (r = 0) it failed at tt,
  ss_cold, ff_cold or ff_hot, and the corner moved with the node order, the starting
  current, an added B source, a reset before it, or M1's width.
- Apart, each block converges from scratch at ss_cold and ff_cold: pl_rail alone, and
  pl_amp on an ideal 0.95 V into the held ring.
- Ramping every supply from zero failed at 5 % of the supply at ss_cold.
- The overload sweep upward from 2 uA fails near 2.97 uA at ss_cold on the rail's VA
  (I(VA) 18..20 uA as the hold turns on) and converges on an ideal 0.95 V VA. In the
  earlier design at ff_hot VA stepped from 0.927 to 0.838 V at the same point.
- Moving NB and VL back to the ideal sources at 2 uA fails at ff_hot; V(IOUT) more than
  0.25 V above V(IIN) at 2 uA, with the way back, fails at ff_hot.

## Fix

Each bench is one continued DC sweep with one op from scratch. The rail starts at full
supply and the amplifier's and ring's own ideal supplies, NB current and Iph rise from
zero in 40 points (20 in gain), then the blocks are joined. Both benches carry
`rshunt=1e12` (1 pA at 1 V, 5e-5 of 20 nA) and `reltol=1e-3`. The overload goes up on
the ideal VA alone in 0.26 % steps and is measured on the way down; the compliance
sweeps stop at V(IIN) + 0.25 V.

## Shown fixed

amp_op runs op_*36 (and op_tt37 after the cascode change) and gain5_* pass at all five
corners; gain over 40 seeds at tt has no void seed and gives 0.442 % both with
reltol 1e-4 (before the ramp) and 1e-3.
