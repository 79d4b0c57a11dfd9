# pl_ring: 1:1 starver copies of a diode move with the diode's voltage

**Seen:** characterisation decks run through `signoff sim build/dev/ring.toml char --corner tt`
(ring's dev configuration). An NMOS w=1u l=0.13u copy of a diode-connected twin gave
0.56 x Is at Vds = 0.1 V and 1.81 x Is at 0.75 V (100 nA): about 4 % per 10 mV of drain
voltage; l=1u: ~1 % per 10 mV. With the diode's own Vds (V(IIN) = 0.34..0.58 V from
0.1 to 10 uA) the plain 1:1 copies planned in the architecture change their ratio by
tens of percent across the range. A self-biased cascode mirror (sinks w=1u l=0.13u,
cascodes 2u..8u wide, l=1u..4u, bottom stack of one or two) still gave a time-averaged
copy ratio over an N ramp (0.3..0.75 V) that moved by 1.0..1.7 % from 0.1 to 10 uA.

**Cause:** the reference cascode's drain is the diode node, so its Vds follows V(IIN)
(~0.2 V over the range) while the starvers' cascodes see the ramp, which does not move
with Is; the short sink's output conductance turns that into a ratio drift.

**Fix:** the reference node is regulated: an OTA (OTN) holds IIN at VL/2 and drives the
sinks' common gate D, so every cascode drain that the copy ratio depends on sits at a
voltage that does not move with Is. Units are l=1u. The P side's reference is held by a
second OTA (OTP) that puts the one-unit N copy's drain exactly at the reference sink's.
The characterisation deck's starver ratios then stay within 0.3 % at tt up to 1 uA
(bias_op: istn/istp 0.997/0.999 at 100 nA); see "pl_ring: starver ratios off at 10 uA (compliance) and at 100 nA hot" for 10 uA.
