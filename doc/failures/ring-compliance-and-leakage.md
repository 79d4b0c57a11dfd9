# pl_ring: starver ratios off at 10 uA (compliance) and at 100 nA hot (switch leakage) (open)

**Seen:** `signoff sim build/dev/ring.toml bias_op` (nodes held at VM = VL/2, switches
held on): I(starver)/Is at 100 nA / 10 uA, N and P:
tt 0.997/0.983, 0.999/0.976; ss_cold 0.979/0.945, 0.998/0.917; ff_hot 0.939/0.992,
0.988/0.989.

**Causes:**
- 10 uA: at VM the unit (~4 UT, more in moderate inversion: X 0.13 V, VL - XP 0.22 V at
  tt), the cascode's Vdsat (10u/1u at 10 uA) and the switch's drop (~20 mV) take nearly
  all of VL/2, so the cascode is near its edge at VM; at ss_cold the P cascode bias
  (VCP) is near VSS and the P units sit at 0.18 V.
- 100 nA at ff_hot: the off switch leaks. With G1 = VL the PMOS switch XS1P (w=4u
  l=0.13u, Vgs = 0, Vds ~0.38 V) passes 6.1 % of Is from the P starver into N1, the
  off NMOS switch of stage 2 1.8 % (bias_op with the switches' [ids], ff_hot). In the
  ring this opposes each ramp by a fixed current: ff_hot norm_0 is 1.5 % above norm_3.

**Not done (candidates):** stacked (two in series) switches for leakage; a lower
bias-diode density ratio for the P cascodes at high current, or VM a little below VL/2
to give the P side more room; vpd_100n at ff_hot is 0.163 V (the P reference unit's
Vsg), below the 8 UT of R6, but the unit's drain is held by its cascode, so its
Vsd (vxp_100n 0.12 V, 4 UT) is the figure that matters in this topology.
