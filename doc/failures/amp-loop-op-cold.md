# amp_loop: no operating point at ss_cold and ff_cold

## Seen

`signoff sim signoff/pace_lumen.toml amp_loop --corner ss_cold` (and ff_cold): the op of
the first point (rail, amplifier and held ring joined, 20 nA) fails, so no loop is
measured and the locked row stability_amp has no figure at either corner.

## Attempts

1. rshunt 1 TOhm and reltol 1e-3, as in amp_op: the op still fails at ss_cold and
   ff_cold.
2. As 1, with the 1e15 Ohm resistors of the loop breaks' AC copies at 1e12 Ohm: fails.
3. VA and VL from ideal sources, pl_rail only for NB, then NB from a copy of pl_rail's
   NB generator: fails at ss_cold.
4. The DC lead-in of amp_op (the amplifier's and ring's supplies from zero, then joined)
   before the op: the sweep or the op after it fails at ss_cold.

## Still open

amp_op and gain reach every corner because their figures come from one continued DC
sweep; ac and tran each start their own op from scratch. A way forward is an op that
starts from the node voltages of that sweep's last point, or a loop measurement in the
time domain from the swept state.
