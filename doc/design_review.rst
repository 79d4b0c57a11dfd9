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

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 24 14 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run
     - Figure
     - Status
   * - R1
     - Detector trips on a non-starved inverter: log(Is) trip error, 15..45 % at full scale
     - high
     - Differential-pair detector against VL/2 with a tail of 0.1 Is
     - ring (pl_ring.toml), ideal VL and input
     - ring_flat 0.367 % at tt (single-corner run); 3.37 % ss_cold, 3.46 % ff_hot (CI run on f111b0e)
     - Met at tt, open at the corners (R13)
   * - R2
     - The 1:5 ratio moves with current through M3's drain voltage
     - high
     - Regulated cascode holds M3's drain at V(X); the 5 Ib sink sits on that node
     - amp_op
     - amp_ratio_flat met at the five corners (amp_op, CI run on 7a310b6)
     - Fixed
   * - R3
     - The amplifier's FVF has no bias window on 0.75 V
     - high
     - pl_amp on VA (0.93..0.96 V), window re-derived
     - amp_op
     - amp_sat rows met at the five corners (amp_op, CI run on 7a310b6)
     - Fixed
   * - R4
     - The rail's FVF has no bias window over 1.14..1.32 V
     - high
     - Folded FVF: M1's current folded onto the pass gate G with an NB sink
     - rail
     - pass margins >= 76.7 mV, M1 margins >= 305.9 mV (rail, CI run on 7a310b6)
     - Fixed
   * - R5
     - Over-range light reads as in-range: IOUT unlimited, counter aliases
     - medium
     - IOUT clamp from an M2 replica; clk >= 4 f; overflow on a one-clock phase
     - amp_op; overload; make counter
     - IOUT(100 uA) 12.95..16.16 uA, 1.29..1.62 x IOUT(2 uA) (amp_op); channel f at 100 uA 0.23 % below f at 4 uA at tt (overload); counter case 'fin above clk/4' 0 failures
     - Open: over_monotonic = 0 at tt and ff_hot, no op at three corners
   * - R6
     - The ring's bias node sits too close to VSS at low current
     - high
     - No sink on IIN; IIN held at VL/2; starvers' drains matched
     - bias_op
     - V(IIN) 0.375 V at 100 nA (bias_op, tt); starver ratios 0.939..0.997 at 100 nA (CI run on f111b0e)
     - Open: starver ratios at the corners (R12, R24)
   * - R7
     - A capacitor on the pass gate can't hold it against 2 MHz ripple
     - high
     - 3 pF from G to VDD on the high-impedance node, long pass device
     - rail; ripple
     - VL ripple at most 1.38 mV p-p at 20 uA, mean shift below 0.003 mV (rail, CI run on 7a310b6); supply_ripple 0.0062 % at tt
     - Fixed in pl_rail; the ripple row is open (op)
   * - R8
     - Measurement traps: ripple beat phase, metastable ring, sampling
     - low
     - Four ripple phases, kick and counted settle, clk >= 4 f
     - ripple; lumen tests
     - tests/test_lumen.py
     - Built
   * - R9
     - The rails slew at ~8 mV/us: a 200 nA -> 2 uA step drops VA to 0.48 V
     - high
     - Class-AB boosts on G and GA
     - rail (load steps)
     - VL dip 40..92 mV, VL recovery 4.2..10.2 us, VA dip 57..120 mV, VA recovery 2.7..6.05 us (rail, CI run on 7a310b6)
     - Open: rail_vl_rec at four corners, rail_va_dip and rail_va_rec at ss_hot
   * - R10
     - Power-up can end in a dead state (VL ~ 1 mV at ss_cold)
     - high
     - The down boost is the start-up path
     - rail_dead; rail_startup; startup
     - startup.settle_us 78..144 us at four corners, no op at ss_cold; rail_dead unsettled at tt, ss_cold, ss_hot with the reworked pl_amp (CI run on 7a310b6)
     - Open at ss_cold (startup) and in rail_dead
   * - R11
     - The gain bench reads a fallback transient operating point
     - high
     - Gain from a continued DC sweep of rails and amplifier into the ring's input; every bench fails on a fallback
     - gain (40 seeds); lumen check
     - sigma/mean 0.65 %, 40 of 40 seeds (gain, CI run on 7a310b6)
     - Fixed
   * - R12
     - The ring's stack has no headroom at ss_cold; switch drops 167 mV
     - high
     - Long single starvers, steered
     - bias_op
     - ratio 0.917..0.945 at ss_cold, 10 uA (CI run on f111b0e)
     - Open: rebuild not adopted (doc/failures/ring-rebuild-not-adopted.md)
   * - R13
     - A lead resistor cancels the fixed delay at tt only
     - high
     - Fast detectors and logic
     - ring
     - td -0.29 ns tt, 5.90 ns ss_cold, -4.29 ns ff_hot (CI run on f111b0e)
     - Open
   * - R14
     - The ring's logic pulls 14 Is from VL at ff_hot
     - medium
     - Crowbar scaled with Is or bounded
     - ring
     - 9.57 Is at ff_hot in the rebuilt ring (branch ring)
     - Open
   * - R15
     - VA leaves the pass device no room at the slow corners
     - high
     - VA at 0.93..0.96 V, pass device in weak inversion
     - rail
     - VA pass margin 51.1 mV at ss_hot, 120 uA (rail, CI run on 7a310b6)
     - Fixed
   * - R16
     - The clamp spreads 2.3x and drags the photodiode below VSS
     - medium
     - Clamp from an M2 unit replica; IPD hold device
     - amp_op
     - clamp 12.95..16.16 uA; least IPD 0.410 V (ss_cold)
     - Fixed
   * - R17
     - NB is not a stable current (35..86 nA)
     - low
     - Ratios of NB units only
     - rail
     - NB 35.0..86.1 nA printed at every corner (rail)
     - Fixed
   * - R18
     - Averages are taken in the ringing
     - high
     - lumen refuses halves that differ by more than 0.05 %; points run until settled
     - lumen tests; channel benches
     - tests/test_lumen.py (ringing signal refused)
     - Built
   * - R19
     - The benches spend their time at the step cap
     - medium
     - stop when and resume, T/800 from 1 uA
     - CI log
     - CI run on 6aa1c9c: 28.4 minutes wall on 8 cores, 3.39 CPU-hours
     - Open: the wall time holds 30 minutes, the CPU time exceeds 2 hours
   * - R20
     - The schematics carry no wire loads
     - low
     - Estimated wire capacitors in each netlist
     - the netlists, read
     - CW* capacitors in pl_rail and pl_amp; pl_ring and pl_shift have none yet
     - Open for pl_ring and pl_shift
   * - R21
     - Steered starvers at IIN pass the power limit
     - medium
     - Starvers at IIN/3 with C/3
     - transfer (power)
     - not built: the rebuild was not adopted
     - Open
   * - R22
     - Class-A drive on the pass gate removes the rail's margin
     - high
     - Fold ratio kept, boosts on large errors
     - rail_loop (stability_rail)
     - pm_min_deg 55.1..78.5 deg (rail_loop, CI run on 7a310b6); 15.3 deg with the planted fault
     - Fixed; the fault rail_gate_cap_slip is caught (CI run on 6aa1c9c)
   * - R23
     - 1.5 CPU-hours is not reachable by the measured speed-ups
     - medium
     - Budget 2 CPU-hours, typ shortened, steps counted
     - CI log
     - CI run on 6aa1c9c: 3.39 CPU-hours in all; typ 6 minutes at tt on one core
     - See the README's CI figures
   * - R24
     - Uncascoded starvers cannot copy a diode reference
     - high
     - Reference drains held by loops
     - bias_op; ring
     - not built: the rebuild was not adopted
     - Open
   * - R25
     - X at 0.8 V does not fit under VA at 0.95 V
     - high
     - X at most 0.21 V below VA
     - amp_op
     - X - VA -140..-204 mV; margins >= 50 mV at ss_hot
     - Fixed
   * - R26
     - The ripple figure averages about four ring periods
     - medium
     - Ten ring periods after settling; lumen refuses a shorter span
     - ripple; lumen tests
     - tests/test_lumen.py (nine periods refused)
     - Built
   * - R27
     - Several figures have no known-answer test
     - medium
     - A known answer for each figure, both orders where a worst is picked; read_wrdata checks names
     - pytest
     - 62 tests pass (make pytest)
     - Fixed
   * - R28
     - The amplifier's benches load IOUT with a diode
     - medium
     - IOUT loaded by the ring's input as built
     - amp_op; amp_loop
     - amp_loop pm_min_deg 53.7 tt, 58.7 ss_hot, 55.7 ff_hot; no op at ss_cold, ff_cold (CI run on 7a310b6)
     - Open at the cold corners (stability_amp)
   * - C1
     - A start during an open gate, or one held high
     - high
     - A start edge always aborts and restarts; held high is one edge
     - make counter
     - restart_failures = 0
     - Fixed; the row is judged by make counter while signoff refuses the bench (tool)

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
