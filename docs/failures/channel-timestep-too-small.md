# Channel transients stopped on "timestep too small"

Symptom: `signoff sim signoff/pace_lumen.toml transfer --corner tt`: points stopped
after 0.6 us .. 0.8 ms ("Timestep too small ... trouble with d.xpd.ddark", sometimes
"trouble with node vref"), so inl_pct, pd_move_mv and power_uw were not measured
(signoff voids a run on any ngspice error). The first `make typ` stopped the same
way at 2.48 ms of 2.95 ms.

What was tried, each on the 93 nA point at tt, which stopped at 30.2 us:
- integration: gear (also maxord=2), trapezoidal with xmu=0.2, trtol=1, reltol 1e-3
  and 3e-4 (earlier stops), chgtol 1e-16 and 1e-17, itl4=100, pivrel=0.1, KLU,
  rshunt, cshunt: none ran through; under gear the first transfer run lost four of
  seven points, so the configuration went back to trapezoidal integration.
- the bench: the ripple source without its (zero-amplitude) pulse, the ring kicked by
  a PWL pulse, the dark diode replaced by a 1 pA source: the stop moved, or moved to
  node vref.
- the circuit, one part at a time made ideal: ideal VL, VA and NB (no pl_rail): runs
  through; ideal VL only: runs through; the amplifier replaced by an ideal current
  into IIN: runs through; the amplifier's output held by a source and the ring fed by
  an ideal current: runs through; ideal VA or NB for the amplifier, no clamp, M1's
  well on VA, no OTA in the rail, an IIN capacitor, 15 pF more on VL, the ring's IIN
  regulator replaced by a cascoded diode: stops. A fine-step run through the stop
  (2 ns limit) shows no oscillation at IIN, D, GC, H, IPD or VL.

So the stop needs the amplifier's output and the ring's regulated input joined while
VL moves with the ring's switching; each half runs alone. No physical cause was
found: the waveforms are smooth and the loops have their margins (amp_loop,
rail_loop).

What stands now: the internal step is limited to 1/1600 of the nominal ring period
(points.ctl; `.tran ... 0 12.5e-9` in the typ bench). The 93 nA point then runs
through (181 s for 493 us), as did the transfer points that had stopped. Open: the
cause, and a limit that costs less; it is on the pending list while any channel run
stops.

Cost: with that limit `make typ` (1.97 ms of the channel with pl_counter
co-simulated at 8 MHz) did not finish inside signoff's 30 minutes a run; with a 50 ns
limit it stopped at 2.48 ms of 2.95 ms. The typ row and `make typ` wait on the cause.
