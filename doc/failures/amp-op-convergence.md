# amp_op: operating points that do not converge

## Seen

`signoff sim signoff/pl_amp.toml amp_op --corner C` with pl_rail from the rail branch:

- The first op of a sweep (rail, amplifier and held ring at once) fails at ss_cold in
  the committed bench before this change, and in later versions at tt, ss_cold, ff_cold
  or ff_hot depending on the node order, the starting current and whether a reset came
  before it. Runs of the same circuit passed and failed with one added B source.
- Apart, each piece converges from scratch at ss_cold: pl_rail alone, pl_amp on an
  ideal 0.95 V into the held ring.
- A lead-in that raises the amplifier's and ring's supplies from zero fails at 5 % of
  the supply at ss_cold; from 50 % it fails at 54 %.
- The overload sweep upward from 2 uA fails near 2.97 uA at ss_cold on the rail's VA
  (I(VA) 18..20 uA as the hold turns on), and converges on an ideal 0.95 V VA. In the
  earlier design at ff_hot VA stepped from 0.927 to 0.838 V at the same point.
- The compliance sweep at 2 uA from V(IOUT) = 10 mV fails at ff_cold and ff_hot.

## Fix so far

The bench starts at 60 % of the amplifier's and ring's supplies with r = 0 and ramps
both up, the overload sweep runs down from 100 uA (IOUT is monotonic on that path), and
the compliance sweep starts near 80 mV. With these, full runs pass at tt and ss_hot;
ss_cold passes every sweep but the 20 nA compliance sweep's first op; ff_cold and
ff_hot were not rerun after the compliance change.

## Still open

A first op that converges at every corner. The gain bench shows what works there: the
first op at 2 uA with the rail, amplifier and ring apart, a plain current source for
Iph and fixed ring holds, then one continued sweep (40 of 40 seeds). amp_op should be
one continued sweep in that form, with no reset between its parts.
