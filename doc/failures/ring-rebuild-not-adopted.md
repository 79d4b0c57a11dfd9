# pl_ring: the rebuilt ring completed no bench, so the first cut stays

The corners issue asks pl_ring for headroom at ss_cold (long single starvers, steered
rather than switched, at IIN/3 with C/3 a stage), reference drains held by loops, a
fixed delay within 0.65 ns at every corner and a bounded crowbar current (R12, R13,
R14, R21, R24). Two rebuilds were tried on the branch `ring`, whose commits are in the
history of main; neither netlist was taken into analog/pl_ring.spice.

| attempt | commit | what it was | what the runs gave |
|---|---|---|---|
| 1 | f1f53ad | N and P starvers steered onto one node a stage through cascode-biased switches, four bias loops (OTN, OTH, OTP, OTL) | ring at tt on pl_rail: 2 of 7 points; on an ideal VL flat_pct 3.41; at ss_cold, 10 uA the switch loops sat at their rails; at ff_hot, 100 nA the reference units leaked more than IIN (ring-four-loop-attempt.md) |
| 2 | 382d5b0 | N starvers alone, steered between two timed nodes a stage, idle node refilled from VL, NAND latches, two loops (OTN, OTH) | bias_op met its margins at tt, ss_hot, ff_cold and ff_hot (pm_min_deg 49.8..72.2) but its operating point fails at ss_cold; the ring bench measured 4 of 7 points at tt and ss_hot and 6 of 7 at ff_hot, where VL current over Is at 100 nA was 9.57 against 3 |
| 3 | 6edb153 | attempt 2 with the refill switches three in series | as attempt 2; the refill still ran 5.6 % long at 10 uA and off-switch leakage held the starver ratio at 0.9913 at ff_hot, 100 nA (ring-refill-at-full-scale.md) |

The runs are the single-bench, single-corner runs named in the notes of each attempt:
ring-bench-on-rail.md, ring-bias-op-convergence.md, ring-detector-headroom.md,
ring-low-current-bow.md, ring-switch-drop.md, ring-tap-settling.md and
ring-vl-current-ff-hot.md. They describe attempt 2's netlist, not the one in
analog/pl_ring.spice.

**Cause.** Rebuilding the ring also rebuilt its bias loops, detectors and latches at
once, and no version got to a complete ring bench at any corner within the time given,
while the first cut meets every row at tt. Taking a ring that completes no bench would
have broken channel_tt, the row that gates every landing.

**Status.** The first cut stays in analog/pl_ring.spice. Its misses at the corners
(ring_flat, ring_td, the bias_op starver ratios, the crowbar current) stand on
signoff/pending with the figures of the last CI run. The next try should change one
thing at a time on the first cut: the P reference's drain held by a loop (R24), the
detector tail and logic scaled with Is (R14), then the starvers' cascodes removed with
a steered switch (R12), measuring the ring bench at ss_cold and ff_hot after each.
