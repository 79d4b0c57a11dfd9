# Channel transients stopped on "timestep too small"

Symptom: `signoff sim signoff/pace_lumen.toml transfer --corner tt`: points stopped
after 0.6 us .. 0.8 ms ("Timestep too small ... trouble with d.xpd.ddark", sometimes
"trouble with node vref"), so inl_pct, pd_move_mv and power_uw were not measured
(signoff voids a run on any ngspice error). The first `make typ` stopped the same
way at 2.48 ms of 2.95 ms.

## First round (no cause found)

What was tried, each on the 93 nA point at tt, which stopped at 30.2 us:
- integration: gear (also maxord=2), trapezoidal with xmu=0.2, trtol=1, reltol 1e-3
  and 3e-4 (earlier stops), chgtol 1e-16 and 1e-17, itl4=100, pivrel=0.1, KLU,
  rshunt, cshunt: none ran through.
- the bench: the ripple source without its (zero-amplitude) pulse, the ring kicked by
  a PWL pulse, the dark diode replaced by a 1 pA source: the stop moved, or moved to
  node vref.
- the circuit, one part at a time made ideal: some variants ran through, others
  stopped; the second round showed that these single runs decide nothing (below).

Stand-in then: the internal step limited to 1/1600 of the nominal ring period. Five of
the seven transfer points at tt ran in the next whole run; the others still stopped.

## Second round: what the stop is

Runs: one channel point a deck, `signoff sim` of scratch benches at tt (92.83 nA:
stops at 26.67 us with a 53.9 ns print step and no step limit; 430.9 nA: stops at
1.83 us).
- `show all` right after the stop: every device's currents and voltages are NaN.
- The stop comes at the same time with itl4 = 3, 5, 7 or 10, with or without device
  bypass, with gmin 1e-10, vntol 1e-5, KLU, plain capacitors in place of cap_cmim (its
  55 mOhm series resistor), and without the three zero-volt probe sources; holding the
  ring's bias gate D or the amplifier's nodes GC, K, GP with a source moved the stop
  or left it: single stops are chance, not a bisection.
- The last accepted points before each stop are in the middle of a stage's switching:
  the detector output O crossing the first inverter's threshold while the step has
  grown to 20..60 ns (doubling from a breakpoint of the ripple source's pulse, which
  sets one every 250 ns even at zero amplitude). The next step asks Newton to flip
  the detector, two inverters and the next stage's switches at once, and it fails.
- Why one failed step is fatal: ngspice's OSDI interface (which runs the kit's PSP
  103 transistors) evaluates its devices at the previous iterate in every mode, while
  ngspice's own devices predict from the accepted points after a rejected step. A
  diverged iterate is therefore where every retry starts; each retry fails, the step
  falls by 8 each time down to the minimum, and the run stops. Any long step over an
  edge can start it, which is why the stop moved with every unrelated change.

## Fix

Keep every step short enough that no stage flips inside one step, and stop making
breakpoints that nobody needs (benches/points.ctl, benches/channel.sp):
- internal step at most 1/1600 of the nominal period and at most 10 ns;
- the ripple source is a plain DC 0 source; a ripple point alters it to its PULSE.

Runs (scratch decks at tt, no ripple breakpoints): with a 10 ns limit the 20 nA
(1.33 ms), 43.09 nA (619 us) and 92.83 nA (287 us) points ran through. With the
ripple source's breakpoints the 430.9 nA point stopped with a 10 ns limit and ran
through with 5 ns and 2.9 ns (its 1/1600 of a period). Cost: the 20 nA point takes
about 11 minutes on a loaded machine, so the transfer bench averages 4 periods and
transfer_low 3 (6 before), and transfer_low may run 60 minutes.

`make typ`: its counter clock now runs inside the co-simulated Verilog
(tb/pl_counter_typ.sv) and the count stays digital, so neither makes breakpoints; with
a 5 ns limit the 1.46 ms run took 34 minutes on a loaded machine, and its plan was
cut to 1.19 ms; the typ bench may run 60 minutes.

Later: the benches average fewer periods (transfer 2, transfer_low 2, supply and
drift 3, ripple 4; CI run on ae6c45d, 64 minutes), and below 20 nA the 10 ns cap grows as
1/Iph, since a stage's flip is driven by currents proportional to Iph: the 5 nA point
ran through with a 40 ns cap in 5.3 minutes instead of 18, and the 11.77 nA point with
17 ns, both within 0.002 % of the 10 ns run's f (scratch decks of one or two points,
`signoff sim` at tt; CI run on f111b0e, 58 minutes).

Open: the limit is a stand-in for a simulator that recovers from one failed step;
every channel run of the whole sign-off run shows whether it holds at each corner.

## Third round: T/800 below 1 uA

With the step limited to 1/800 of a period at every current (10 ns at 200 nA), the
supply bench at tt (`signoff sim signoff/pace_lumen.toml supply --corner tt`, first-cut
circuits, points that stop once settled) stopped its fourth point on "Timestep too
small ... d.xpd.ddark" at 27.7 us. The points below 1 uA keep 1/1600.
