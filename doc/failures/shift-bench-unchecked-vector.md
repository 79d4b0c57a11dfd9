# pl_shift bench: a check that passed on a missing vector

**Seen:** the first run of the shift bench at tt printed `edges_ok = 1`, while the log
held "vector nmeasv is not available" warnings at every edge check, and `ileak_na`
came out as 0.75 (the VL value) with "RHS -ilo invalid" errors.

**Cause:** in an ngspice control block a vector belongs to the plot it was made in. A
vector made before `tran` (the counted number of periods, the first static current)
is gone once `tran` opens a new plot. An `if` whose expression cannot be evaluated
counts as false, so a check written as "if counts differ: error" passed without
comparing anything, and a fall-back `let x = ...` kept a stale value.

**Fix:** every value that outlives a `tran` is kept in a shell variable; every check
sets its pass flag only inside an `if` that tests the good case (a failed evaluation
then fails); every measure is preset to an impossible value and tested for the
good sign before its figure is printed. A copy of pl_shift with strong PMOS loads
(w=4u l=0.13u) then gave at tt: ERROR for the 1 MHz and 1.5 MHz edge counts (OUT 0
rising edges against INP 10), ERROR for both delays, and no `edges_ok` line.
(At 10 kHz that copy still flipped, ~17 us late, by the off current of the
floating latch node: a real edge, so the 1 MHz and 1.5 MHz counts are the ones that
catch a latch the inputs cannot overpower.)
