# pl_ring: T*Is/(3*C*VL) rises at the low currents (open)

**Seen:** dev copy of the ring bench on an ideal VL (`signoff sim build/dev/dev.toml
ringi`, the committed bench with pl_rail replaced by ideal VL and VA sources):

| corner | run | norm at 0.1 / 0.22 / 0.46 / 1 / 2.15 uA |
|---|---|---|
| tt | /tmp/ring/ri4_tt | 1.2887 / 1.2732 / 1.2667 / 1.2651 / 1.2657 |
| ff_hot | /tmp/ring/ri5_ff_hot | stopped / 1.3573 / 1.2717 / refused / - |

From 0.46 uA up the tt figures stay within 0.13 %; below, they rise by 1.9 % at 0.1 uA.
The 4.64 uA point was refused (halves differ by 0.070 %) and the 10 uA point ran out of
time (norm near 1.27 against a limit set for 1.15; the limit is now 1.6 x nominal).

**Where the time goes (dev waveform runs at tt, /tmp/ring/w8 at 0.1 uA, /tmp/ring/w9 at
1 uA):** the ramp's slope is 0.9959 and 0.9915 of IIN/3 over C/2, so the ramps scale;
the detector's delay (N1 through VM to Q1 through VL/2) times Is is 0.466 pC at 0.1 uA
against 0.406 pC at 1 uA, which with six detector events a period accounts for the rise.
The node also starts its ramp 1.6 mV above VL at 1 uA and 0.2 mV at 0.1 uA (the steering
switch's gate kick, which follows VGH).

**Open:** the cause of the detector's extra delay at low current is not found; at ff_hot
the rise is 6.7 % between 0.22 and 0.46 uA, so a leakage path onto the detector's output
or the timed node is the first suspect (bias_op at ff_hot gives 0.994 for the held node,
/tmp/ring/b23_ff_hot).
