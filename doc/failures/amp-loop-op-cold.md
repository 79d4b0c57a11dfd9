# amp_loop: no operating point at ss_cold and ff_cold

## Seen

`signoff sim signoff/pace_lumen.toml amp_loop --corner ss_cold` (and ff_cold): the op
of the first point (rail, amplifier and held ring joined, 20 nA) fails in gmin and
source stepping, so no loop is measured and the locked row stability_amp has no figure
at either corner. At ss_hot the op inside the ac analysis of the cascode loop at 2 uA ran
out of iterations (V(Y) moving by 1 uV an iteration) and that loop had no crossover.

## Attempts

1. rshunt 1 TOhm and reltol 1e-3, as in amp_op: the cold ops still fail; ss_hot still
   runs out of iterations at 2 uA.
2. As 1, with the resistors of the loop breaks' AC copies (GPAC, KAC) at 1e12 instead of
   1e15 Ohm: the cold ops fail.
3. VA and VL from ideal sources and pl_rail only for NB, then NB from a copy of
   pl_rail's NB generator: fails at ss_cold.
4. amp_op's DC lead-in (the amplifier's and ring's supplies from zero, then joined)
   before the op: the op after it starts from scratch again and fails at ss_cold.
5. As 1, with those resistors at 1 GOhm (the AC copy still passes everything above
   1e-9 Hz): ss_hot measures every loop; ss_cold and ff_cold still fail.

## Still open

amp_op and gain reach every corner because their figures come from one continued DC
sweep; ac and tran start their own op from scratch. A way forward is an op that starts
from the node voltages of that sweep's last point, or the loop gain measured in the time
domain from the swept state. The cold corners have no stability_amp figure until then.
