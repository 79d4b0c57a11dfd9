# pl_ring: attempts to reduce the bow of T*Is/(3*C*VL) (open)

**Seen:** ring bench at tt (project configuration, trapezoidal, reltol=1e-4): norm_k 1.036
at 0.1 uA rising to 1.075 at 10 uA, flat_pct 3.75, td_ns 6.3 (note "pl_ring:
T*Is/(3*C*VL) not flat, non-scaling delay far over budget"). Need: flat_pct <= ~1.5 at tt
(channel nonlinearity <= 2 %); review budget 0.4.

**Method:** each attempt is a dev copy of the ring schematic (build/dev/ringN) with one
change against the block, screened with a 3-point copy of the ring bench (1, 4.64 and
10 uA, same settling, step and period count: build/dev/ringbow/ringq.sp, run as
`signoff sim build/dev/ringNq.toml ringq --corner tt`); promising copies then run the
full ring bench (`signoff sim build/dev/ringN.toml ring --corner tt`). The 3-point
flat_pct leaves out 0.1..0.46 uA (in the block, norm there is 0.001..0.004 below 1 uA).
Detector device roles below apply to all three stages (XDiT etc.).

| # | copy | change against the block | run | norm 1u / 4.64u / 10u | flat_pct | td_ns | ivl_10u_ua |
|---|------|--------------------------|-----|------------------------|----------|-------|------------|
| 1 | ringC | detector tail k 0.1 -> 0.2 Is (XDiT w=1u); mirrors 2x wide at the same density (XDiLA/LB 2u, XDiOA 8u, XDiOB 2u, XDiC 1u, XDiO 4u) | ringCq ringq tt | 1.0365 / 1.0466 / 1.0714 | 3.32 (3 pt) | 6.47 | 24.4 |
| 2 | ringD | as 1 with k = 0.3 Is, mirrors 3x (XDiT 1.5u; 3u, 12u, 3u, 1.5u, 6u) | ringDq ringq tt | 1.0348 / 1.0449 / 1.0703 | 3.39 (3 pt) | 6.59 | 29.8 |
| 3 | ringE | cascode bias diodes at 8x instead of 16x the cascodes' density: XMBP, XMBPR l=16u -> 8u (XMBG, XMBGR stay 16u, so VCN/VCNR also go to 8x); XOPT l=8u keeps OTP's tail | ringEq ringq tt | 1.0441 / 1.0562 / 1.0778 | 3.18 (3 pt) | 6.19 | 20.4 |
| 4 | ringF | as 3 at 4x: XMBP, XMBPR, XOPT l=4u | ringFq ringq tt | 1.0476 / 1.0684 / 1.0871 | 3.70 (3 pt) | 7.10 | 22.0 |

Reference (block, full ring bench, same per-point transients): 1.0395 / 1.0503 / 1.0751,
3-point flat 3.37 %. Each point of the ring bench is its own transient, so the 3-point
screen gives the same per-point norm as the full bench.

Attempts 1..4: the detector tail (up to 3x) and the starver headroom (cascode bias) each
move norm at 10 uA by less than 0.005; neither is the lever for a 2x cut.

**Lead resistor (relaxation-oscillator delay compensation):** a resistance R in series
with each stage capacitor, sensed on the detector side, makes the sensed node lead the
capacitor's voltage by Is*R in the ramp's direction, so each ramp trips R*C early at every
Is: a fixed time advance against the fixed delays. Against the block's norm_k, a linear
term c*Is with c ~ 0.004 /uA leaves a residual range of ~0.004 (the rise is convex), which
asks R ~ c*VL/(2*1 uA) ~ 1.5 kOhm (R*C ~ 6.6 ns a ramp).
| 5 | ringG/H | series transmission gate (gates on VL/VSS) between the switches and C, detector on the switch side | (not run to the end) | - | - | - | - |

Attempt 5 dropped: a dev deck (build/dev/ringbow/tgr.sp, `signoff sim build/dev/ringT.toml
tgr`) gives the gate pair (N 1u/0.13u, P 2u/0.13u) at VM 220 kOhm at tt, 24 MOhm at
ss_cold, 19 kOhm at ff_hot: both halves sit at Vgs ~ VL/2, near threshold. An NMOS under
the capacitor (source on VSS, gate on VL, Vgs = VL) is a triode resistor: w=1u l=0.5u gives
3.1 kOhm tt, 2.9 ss_cold, 3.5 ff_hot, 4.5 ss_hot, 2.1 ff_cold (l=0.13u: 2.2, 3.2, 1.7 kOhm).
| 6 | ringI | lead resistor: XCi's minus plate on a new node Hi (was VSS), XKi (Hi VL VSS VSS) sg13_lv_nmos w=2u l=0.5u (~1.57 kOhm tt) | ringIq ringq tt | 1.0355 / 1.0317 / 1.0327 | 0.37 (3 pt) | -0.46 | 19.8 |
| 7 | ringJ | as 6 with XKi w=2.5u (~1.26 kOhm) | ringJq ringq tt | 1.0364 / 1.0356 / 1.0418 | 0.60 (3 pt) | 1.06 | 19.7 |

(First runs of 6 and 7 named the bottom-plate node Bi, which is the detector's B-side
node: no oscillation at any point; renamed Hi.)
| 6 | ringI | (full bench) | ringI ring tt | 0.1u 1.0354, 0.22u 1.0362, 0.46u 1.0364, 1u 1.0355, 2.15u 1.0333, 4.64u 1.0317, 10u 1.0327 | **0.454** | -0.65 | 19.8 |
| 6 | ringI | (screen, ff_hot) | ringIq ringq ff_hot | 0.9293 / 0.9142 / 0.9009 | 3.09 (3 pt) | -5.09 | 22.1 |
| 8 | ringK | as 6 with XKi w=1.4u l=0.13u (~1.48 kOhm tt; tracks the corners better, below) | ringKq ringq tt | 1.0357 / 1.0327 / 1.0349 | 0.30 (3 pt) | -0.09 | 19.7 |

Lead resistor against corner (tgr dev deck, Vgs = VL, 15 mV across): w=2u l=0.5u: 1.53 kOhm
tt, 1.39 ss_cold, 1.70 ff_hot, 2.17 ss_hot, 1.04 ff_cold; w=1.4u l=0.13u: 1.48 tt, 2.16
ss_cold, 1.19 ff_hot, 1.86 ss_hot, 1.22 ff_cold. The fixed delay it cancels moves far more
(td_ns of the block: 6.3 tt, 15.8 ss_cold, 0.63 ff_hot), so a resistor sized for tt
over-compensates at ff_hot (attempt 6 at ff_hot: norm falls 3 % from 1 to 10 uA; the block
at ff_hot: flat_pct 1.7) and under-compensates at ss_cold. The short-channel NMOS
(attempt 8) tracks in the right direction (x1.46 ss_cold, x0.80 ff_hot) but not by
enough.
| 8 | ringK | (full bench) | ringK ring tt | 0.1u 1.0354, 0.22u 1.0363, 0.46u 1.0365, 1u 1.0357, 2.15u 1.0337, 4.64u 1.0327, 10u 1.0349 | **0.367** | -0.29 | 19.7 |
| 8 | ringK | (screen, ff_hot) | ringKq ringq ff_hot | 0.9305 / 0.9202 / 0.9150 | 1.67 (3 pt) | -2.72 | 21.9 |
| 8 | ringK | (screen, ss_cold) | ringKq ringq ss_cold | 1.1618 / 1.1646 / 1.1992 | 3.18 (3 pt) | 7.11 | 17.1 |

ringK tt: gain_err_pct 3.55. Its header and the XCi/XKi comments were rewritten after
the first tt run (comments only); the tt run repeated on the final file
(`signoff sim build/dev/ringK.toml ring --corner tt --out build/signoff/ringK_tt.sim`)
gives the same figures.
| 8 | ringK | (full bench, ff_hot) | ringK ring ff_hot (default folder build/signoff/ringK.sim.ring, which it emptied of the first tt run) | 0.1u 0.9473, 0.22u 0.9391, 0.46u 0.9343, 1u 0.9305, 2.15u 0.9260, 4.64u 0.9202, 10u 0.9150 | 3.46 | -4.29 | 21.9 |
| 8 | ringK | (full bench, ss_cold) | ringK ring ss_cold (--out build/signoff/ringK_sscold.sim) | 0.1u 1.1599, 0.22u 1.1626, 0.46u 1.1635, 1u 1.1618, 2.15u 1.1598, 4.64u 1.1646, 10u 1.1992 | 3.37 | 5.90 | 17.1 |
| 9 | ringL | as 8 with XKi w=2.1u l=0.13u (~1.0 kOhm tt): a compromise between tt and ff_hot | ringL ring tt | 0.1u 1.0356, 0.22u 1.0365, 0.46u 1.0371, 1u 1.0371, 2.15u 1.0367, 4.64u 1.0393, 10u 1.0502 | 1.40 (printed; run flagged, below) | 2.22 | 19.6 |
| 9 | ringL | (screen, ff_hot) | ringLq ringq ff_hot | 0.9314 / 0.9249 / 0.9261 | 0.70 (3 pt) | -0.85 | 21.8 |
| 9 | ringL | (full bench, ff_hot) | ringL ring ff_hot (--out build/signoff/ringL_ffhot.sim) | 0.1u 0.9474 .. 4.64u 0.9249, 10u 0.9261 | 2.41 | -2.46 | 21.8 |
| 9 | ringL | (full bench, ss_cold) | ringL ring ss_cold (--out build/signoff/ringL_sscold.sim) | 0.1u 1.1602 .. 2.15u 1.1647, 4.64u 1.1753, 10u 1.2235 | 5.40 | 9.88 | 16.9 |

Attempt 9 at tt: the 0.1 uA transient stopped on "Timestep too small ... trouble with
dclamp-instance dcl" at 1.53 ms, after its measuring window (the deck still printed every
figure, signoff reports the run as an error). Same symptom as the note "ring bench:
transients stopped on timestep too small at 0.1 and 0.2 uA"; attempts 6 and 8 ran clean
at tt, ss_cold and ff_hot.

**Result:** the lead resistor is the lever: ringK (attempt 8) gives flat_pct 0.367 at tt
(block 3.75), td_ns -0.29, gain_err_pct 3.55, ivl_10u_ua 19.7; the ring oscillates at all
seven points and three corners. Changes to the detector and the cascode bias (attempts 1..4) move
the 10 uA point by < 0.5 %.

**Still open:** the resistor cancels the fixed delay only where R*C matches it. The block's
td moves 25x over corners (0.63 ns ff_hot .. 15.8 ns ss_cold), R by 1.8x. ringK: ss_cold
3.37 % (block 8.5), ff_hot 3.46 % (block 1.7: there the 100 nA point is high from switch
leakage, note "pl_ring: starver ratios off at 10 uA (compliance) and at 100 nA hot", and
the resistor now pulls 10 uA low). A smaller R (attempt 9, ~1.0 kOhm) trades tt (1.40 %) for ff_hot (2.41 %) and loses
ss_cold (5.40 %).
Holding the corners needs the fixed delay itself cut (so R can shrink), or a resistor whose
value follows the delay; the 0.4 % budget across corners is not met by this change alone.
