# pl_ring: T*Is/(3*C*VL) not flat, non-scaling delay far over budget (open)

**Seen:** `signoff sim build/dev/ring.toml ring --corner tt`: norm_k = 1.0359, 1.0371,
1.0382, 1.0395, 1.0419, 1.0503, 1.0751 at 0.1..10 uA: flat_pct = 3.75 (budget 0.4),
td_ns = 6.3 (budget 0.4 at ss_cold), gain_err_pct = 3.5. ss_cold: flat_pct 8.5, td_ns
15.8; ff_hot: flat_pct 1.7, td_ns 0.63. The project configuration (trapezoidal) gives the
same at tt (3.77 %, 6.34 ns).

**Cause (stage breakdown at tt, characterisation deck, share of T):**
- detector (N crossing VM to O crossing VL/2, rise and fall): 4.0 % at 1 uA, 5.3 % at
  10 uA. Its delay is ~sqrt(4 n UT C C_O dV / (B k)) / Is: 1/Is only while the pair and
  its mirrors stay in weak inversion and n stays put; at 10 uA the mirrors (1u/0.5u at
  1 uA) are in moderate inversion;
- inverters (O at VL/2 to the next G at VL/2): 0.7 % at 1 uA, 2.3 % at 10 uA; split as
  a/Is + b, b ~3 ns a transition at tt: the first inverter's input (O) slews at only
  4 k Is / C_O, so its output edge is slow, and two inverters on 0.75 V cost ~0.25 ns
  (tt) / 0.47 ns (ss_cold) each even with sharp inputs (FO4 chain, l = 0.13u);
- starver compliance at 10 uA (note "pl_ring: starver ratios off at 10 uA (compliance) and at 100 nA hot"): the ramps end slower.
The fit T = a/Is + 6 td lumps the detector's departure from 1/Is into td.

**Changed so far:** output buffers moved off the ring's path (small pre-buffers),
first inverter doubled: inverter share at 10 uA 3.3 -> 2.3 %, flat_pct 4.6 -> 3.75.

**Not done (candidates):** a detector that stays in weak inversion at 10 uA (wider
mirrors, larger k*B, smaller O node), an inverting detector with one inverter a stage,
a regenerative (latched) first stage so the edge after the trip is short and fixed.
Two inverters at ss_cold already exceed td <= 0.4 ns, so that budget needs the lead's
review whatever the detector.
