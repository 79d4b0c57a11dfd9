# pl_ring: a steering switch with less than 50 mV of drop leaves the starver's drain free (open)

**Seen:** bias_op at tt with the switch gates at VL (first cut of the two-node ring,
`signoff sim signoff/pl_ring.toml bias_op --corner tt --out /tmp/ring/b6_tt`): switch
drop 0.1 mV at 100 nA and 11.3 mV at 10 uA, but the starver over IIN/3 read 0.8955 and
0.9757 with the node held at VL/2, while the reference unit's drain sat at 0.555 V and
0.453 V. A held node is where a ramp ends; over the ramp the drain follows the node.

**Cause:** a fully-on switch makes the starver's drain follow its node over the ramp, and
the unit (w=3u l=4u) moves about 0.6 % per 10 mV of drain voltage at 100 nA (drain-induced
barrier lowering in weak inversion), so no fixed reference drain matches it.

**Attempts:**

| # | switch | run | drop 100 nA / 10 uA | istn 100 nA / 10 uA |
|---|---|---|---|---|
| 1 | w=8u l=1u, gate at VL | /tmp/ring/b6_tt (tt) | 0.0001 / 0.0113 V | 0.8955 / 0.9757 |
| 2 | w=2u l=1u, gate at VGH (OTH holds RN at VL/3) | /tmp/ring/b7_tt (tt) | 0.130 / 0.145 V | 0.9943 / 0.9970 |
| 3 | w=2u l=1u, gate at VGH, ramp ends at 2 VL/3 | /tmp/ring/b18_tt (tt) | 0.250 / 0.265 V | 0.9980 / 0.9990 |
| 4 | w=8u l=1u, gate at VGH, ramp ends at 2 VL/3 | /tmp/ring/b22_tt (tt) | 0.247 / 0.260 V | 0.9983 / 0.9991 |

**Result:** the switch is run as the starver's cascode (attempt 4): its on level VGH is
held by OTH so that the starver's drain sits at VL/3, where the reference unit's drain
sits, and the ratio meets its 0.2 % budget at tt. The drop row (bias_drop_10u, at most
50 mV) is missed by design, best figure 0.011 V at the price of a 2.4..10 % ratio error
(attempt 1). The rule and the ratio budget cannot both hold with single starvers of
W/L 0.75; the choice needs the plan's review.
