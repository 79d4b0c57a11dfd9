# pl_ring: the operating point failed or parked the input at volts

**Seen:** `signoff sim build/dev/ring.toml ring --corner tt` (first versions): the
operating point failed (gmin and source stepping), the transient operating point left the
VL taps at 0.17..0.22 V instead of 0.375 V, and the 100 nA point stopped. With an ideal
current source on IIN and no compliance, the operating point parked IIN at 3.6 V with D
at 0 V (the 1 uA then flows as gate leakage of the OTA input).

**Causes:** (1) the tap PMOS diodes were wired with source and drain swapped, so the
taps floated on leakage; (2) OTN's tail came from D, which gives a zero-current state
and made gmin and source stepping fail at tt and ss_cold (found by replacing one
sub-block at a time with an ideal source: any one replacement made the point converge);
(3) a four-diode tap carried 0.4 nA at ss_cold.

**Fix:** taps rewired as a two-diode VL/2 divider, w=2u l=2u (0.18 uA tt, 13 nA
ss_cold); OTN's tail fixed from VR2 (~40 nA tt), always on; the benches' input source
has a clamp diode to ~1 V standing for the amplifier's compliance. The operating point
now converges directly at tt, ss_cold and ff_hot at 0.1, 1 and 10 uA, kicked
(`.ic v(xring.n1)=0`) or not.
