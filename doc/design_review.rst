Design review
=============

Every case raised against pace-lumen's plan, specification, circuits and benches is
one row here: the failing case as the review found it, its severity, the fix the
design now carries, the run that shows the fix, the figure that run printed and the
status. R1 to R8 come from the review of the plan (revision 1), R9 to R20 from the
review of the first cut, R21 to R25 from the review of plan revision 3 and R26 to R28
from the review of the measurement code. C1 is the case raised against the counter's
start rule.

Severity is *high* where the case fails a locked row of the specification, *medium*
where it fails a project row or a budget, and *low* where it only makes a figure less
trustworthy. Figures come from the run named in the column; "CI run" is the whole
sign-off run of every configuration in ``signoff/`` (``make corners``, called by
``.ci/run``) on the commit that the README's results section names, and the corner
list after a figure gives the range over the five corners tt, ss_cold, ss_hot,
ff_cold and ff_hot. Items still open stand on ``signoff/pending`` with their best
figure.

FILL_TABLE

C1 in detail
------------

"``start`` opens a gate" and "``gate_sel`` is taken at start" leave open what a start
does while a gate is running. If it acted only when idle, a quick reading asked for
with ``gate_sel = 0`` during a 2^25-clock gate would end with the long gate's count,
read by software as a 1024-clock count: wrong by up to 32768 times, with no flag. A
level-sensitive start held high would never let a gate close.

A rising edge of ``start``, sampled on ``clk``, therefore always aborts any open gate,
clears ``count``, ``overflow`` and ``valid``, latches ``gate_sel`` and opens a new gate
of 2^(gate_sel + 10) clocks. A ``start`` held high is one edge: the gate it opened
closes on time and its result holds. ``make counter`` runs the cases "start mid-gate",
"start held high" and "gate_sel changed during a gate", and the row
``counter_restart`` holds their failures at 0. The fault ``start_only_when_idle`` in
``tests/faults/`` (a deliberate test bug, applied to a copy) makes that row fail.
