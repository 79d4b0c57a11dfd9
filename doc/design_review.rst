Design review cases
===================

Cases raised against the plan and the specification of pace-lumen, each with the
rule the design now follows, where it lives, the run that shows it and its status.
The review of revision 1 (findings R1 to R8) has its own table in ``docs/review.md``.

Second review of the plan
-------------------------

1. A start during an open gate, or one held high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Where
   Logic, ``rtl/pl_counter.sv``.
Case
   "``start`` opens a gate" and "``gate_sel`` is taken at start" leave open what a
   start does while a gate is running. If it acted only when idle, a quick reading
   asked for with ``gate_sel = 0`` during a 2^25-clock gate would end with the long
   gate's count, read by software as a 1024-clock count: wrong by up to 32768 times,
   with no flag. A level-sensitive start held high would never let a gate close.
Rule
   A rising edge of ``start``, sampled on ``clk``, always aborts any open gate,
   clears ``count``, ``overflow`` and ``valid``, latches ``gate_sel`` and opens a new
   gate of 2^(gate_sel + 10) clocks. A ``start`` held high is one edge: the gate it
   opened closes on time and its result holds. The rule stands in the header of
   ``rtl/pl_counter.sv`` and in the README.
Run
   ``make counter`` (``tb/pl_counter_tb.sv``): the cases "start mid-gate" (a long
   gate aborted by a start with a new ``gate_sel``; the count must match the new,
   short gate) and "start held high" (the gate closes, ``valid`` rises and holds)
   and "gate_sel changed during a gate" (ignored until the next start). The bench
   prints ``restart_failures``, and signoff's row ``counter_restart`` holds it at 0.
   The fault ``start_only_when_idle`` in ``tests/faults/`` (a deliberate test bug,
   applied to a copy) must make that row fail.
Status
   Fixed.
