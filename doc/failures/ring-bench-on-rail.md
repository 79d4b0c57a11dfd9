# ring bench: on pl_rail's VL the transients stop on "timestep too small" at vref (open)

**Seen:** `signoff sim signoff/pl_ring.toml ring --corner tt` with the two-node ring:
- /tmp/ring/r4_tt (pl_rail as committed on this branch, step at most T/1600 and 10 ns):
  the 0.1 uA point stopped at 681 us ("Timestep too small ... trouble with node vref",
  timestep 1.25e-20 s), before its seventh OUTP rise;
- /tmp/ring/r6_tt (pl_rail from the rail branch): 0.1 uA measured (norm 1.2958), 0.22
  and 0.46 uA stopped the same way at 39 us and before their edges, 1 uA lost its
  operating point (transient fallback, itself stopped at its first step);
- /tmp/ring/r7_tt and /tmp/ring/r8_tt (a 10 pF capacitor at the reference pin, dev try):
  the 0.1 uA point stopped at 147.312 us in both, and 0.22 uA at 96.5 us;
- /tmp/ring/rr2_tt (dev copy with method=gear): 0.1, 0.22 and 0.46 uA stopped at 336,
  154 and 18 us.
The same ring on an ideal VL (dev copy of the bench, /tmp/ring/ri4_tt) runs every point
through.

**Cause:** not found. The stop looks like the one in the channel benches (note
"Channel transients stopped on timestep too small"): every value is NaN after one
rejected step, and the kit's OSDI transistors restart each retry from the diverged
iterate. Here the step is already at most 10 ns at 0.1 uA, and the ring's events
(latch flips, refill starts) are sharp.

**Final netlist (three refill switches in series), pl_rail from the rail branch:**

| corner | run | points measured | norm at 0.1 / 0.22 / 0.46 / 1 / 2.15 / 4.64 / 10 uA | what stopped |
|---|---|---|---|---|
| tt | /tmp/ring/r12_tt | 4 of 7 | 1.2932 / 1.2799 / - / 1.2804 / 1.2851 / - / - | 0.46 uA refused (0.056 %), 4.64 uA operating point failed, 10 uA refused (0.148 %) |
| ss_hot | /tmp/ring/r13_ss_hot | 4 of 7 | 1.5205 / 1.4558 / - / 1.4325 / 1.4388 / - / - | 0.46 uA stopped at vref, 4.64 uA operating point failed, 10 uA refused (0.548 %) |
| ff_hot | /tmp/ring/r11_ff_hot | 6 of 7 | 1.4763 / 1.3524 / - / 1.2240 / 1.1989 / 1.1865 / 1.1932 | 0.46 uA stopped at vref |

ss_cold and ff_cold were not run on the final netlist.

**Open:** the bench prints no line, flatness or delay at any corner while a point stops
or is refused; the 10 pF capacitor and gear were dropped again.
