# Channel at ff_hot: the photodiode node kicked every period, f 2.4x too high at 20 nA

Symptom: the transfer bench at ff_hot (whole sign-off run on a clean clone of
ba395c6) gives `inl_pct = 52.4`: f(20 nA) = 24.3 kHz, above f(43 nA) = 23.6 kHz,
where about 11 kHz is expected.

What the run's point files show (pt0..pt6 of transfer at ff_hot, against tt):
- At 20 nA the periods alternate 24056 / 24595 Hz, steady from the second period on,
  so the channel is not unsettled but in a different steady state. The photodiode
  node swings 669..742 mV in every period (its mean 722 mV); at tt it swings
  787..791 mV. At 43 nA it swings 694..732 mV, at 93 nA 718..728 mV.
- At 2 uA f rings after the kick from 1.02 to 1.26 MHz with a period of about 8 us and
  is still within +-1 % of 1.12 MHz only after 20 us; at tt the same ringing is
  +-1.5 % and within +-0.3 % after 16 us.

Cause: not found yet. A 70 mV swing on the photodiode node in each ring period means
that the ring's switching reaches pl_amp's input loop through IOUT at 85 C on fast
silicon; the extra charge pumped each period adds to Iph, more so the lower Iph is.
The shared ringing at about 100 kHz after the ring starts is a loop whose bandwidth
does not scale with Iph (the regulated cascode or the ring's IIN sink, both biased
from fixed currents).

Fix: none yet. The measurement keeps 16 us and three edges of settling
(benches/points.ctl), and the rows inl and pd_node stay on signoff/pending with the
ff_hot figure. Next: the amp_loop and ring benches at ff_hot with the ring's IIN node
driven by a switching ring instead of an ideal load, to find the path.
