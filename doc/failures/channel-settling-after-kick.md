# Channel benches: slow settling after the kick inflates figures at the corners

Symptom: the stretch row drift reads 6.58 % at ss_cold and ss_hot in the CI run on
f111b0e, 3.31 % in the CI run on ba395c6, with the same circuit; only the number of
averaged periods differs (3 against 6, benches/drift.sp).

What the point files show (drift at ss_cold, pt0..pt4, -40..85 C at 200 nA, the
periods after the kick as frequencies):
- -40, 27, 55 and 85 C settle within 0.1 % after the third edge.
- 0 C: 98.1, 89.0, 94.1, 95.5, 95.2, 91.3, 88.4, 88.3, 88.3 kHz: an excursion of 8 %
  that lasts about six periods (60 us) before the period settles at 88.3 kHz. Both
  averages start inside it (from the third edge), so both figures are too high; the
  settled periods of the five points give (90.11 - 88.14) / 88.59 = 2.2 %.
- The same shape at tt is smaller: at 200 nA the periods after the third edge are
  within 0.05 % at 27 C and 0.8 % at 85 C; at 2 uA f rings at about 100 kHz, +-1.5 %
  just after the kick and within +-0.3 % after 16 us (transfer at tt).

Cause: a loop whose settling does not scale with Iph moves the ring's input current
after the ring starts from its stalled operating point; at ss and 0 C it is slower
than the 16 us and three edges that benches/points.ctl skips. Which loop is not found
yet (the photodiode node's mean also moves when the ring starts, 24 mV at 200 nA at tt).

Fix: none yet in this cut. The rows at tt (channel_tt, power, typ_count) read settled
points; the corner figures of inl, pd_node and drift may include this error, and
stay on signoff/pending or are printed as stretch figures with this note. Next: find
the loop (the ring's IIN sink and the regulated cascode of pl_amp are biased from
fixed currents), and let lumen.post refuse an average whose periods still move.
