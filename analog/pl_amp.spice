* pl_amp: photocurrent amplifier of pace-lumen (IHP SG13G2, sg13_lv devices).
*
* Holds the photodiode cathode IPD at low impedance (X ~ VA - 0.2 V) and sources
* IOUT = 5 x Iph into the ring's NMOS input diode; IOUT is clamped near 15 uA.
*
* How it works
* - Flipped-voltage follower on X = IPD. M1 (PMOS, common gate, gate VG1) carries a
*   fixed current I1 = 1.2*Ib from X into Y; M2 (PMOS, source VA, gate GP) supplies
*   I1 + Iph into X. The up-shift from M1's drain to the M2/M3 gates is a current
*   fold: Y is held low by MF, the cascode of the Y sink (2 Ib units), and MF passes
*   M1's current changes onto GP, a high-impedance node pulled up from VA by MP.
*   So M1's drain sits at the sink's fixed drain voltage and GP is free to sit
*   anywhere between ~0.3 V and VA - 0.17 V (the bias window of review R3).
* - X is set by MA against M1: VG1 = VA - Vsg(MA) and X = VG1 + Vsg(M1), so
*   VA - X = Vsg(MA) - Vsg(M1) ~ 0.2 V, which grows with temperature as M2's
*   saturation voltage does. M4 is a replica of M1 at the same current density.
* - M3 = five units equal to M2 (six separate instances, 200 um2 each) on GP.
*   M3's drain H is held at V(X) by a regulated cascode: M4 (gate VG1, source H,
*   same density as M1) makes H = VG1 + Vsg(M1) = X; its current, mirrored by
*   MK1/MK2 against MP2, drives the gate GC of the cascode MC. The 5*Ib sink sits
*   on H (five units under one cascode MCH); the Y sink's cascode MF and MCH share
*   one gate NC at the same current density, so both sinks' units see one drain
*   voltage. IOUT = 5*(I1 + Iph) - 5*Ib - I(M4) = 5*Iph, since I1 = Ib + I(M4)/5.
* - Clamp (review R5): MS, a 1:10 replica of M2, feeds six Ib units on W. Above
*   M2 ~ 3 uA, W rises and MW lifts GP, so M3 carries at most ~15.3 uA and
*   IOUT <= ~15 uA. Below the clamp the six W units sit in triode and MW is off.
* - Loop compensation: C1 (Miller, GP to X) splits the poles of the FVF loop;
*   C2 sets the dominant pole of the regulated-cascode loop on GC.
* - Every PMOS gate node with its source on VA (PB, VG1, GP) is a diode node or a
*   high-impedance node loaded mainly by gate capacitance to VA.
* - Ib sinks: unit sg13_lv_nmos w=1u l=4u with gate on NB, each a separate instance.
*
* Ports: VA (supply ~1.0 V), VSS, IPD (photodiode cathode), NB (NMOS bias gate),
*        IOUT (output current into the ring's NMOS diode).
.subckt pl_amp VA VSS IPD NB IOUT

* ---- bias: cascode gate NC, PMOS gate PB (Ib from VA), M1 gate VG1 ----
XNP0 PB0 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1      ; Ib unit (uncascoded) for the start-free NC branch
XMP0 PB0 PB0 VA VA sg13_lv_pmos w=8u l=40u ng=1      ; PMOS diode, rough Ib copy for NC
XMPC NC PB0 VA VA sg13_lv_pmos w=8u l=40u ng=1       ; feeds the cascode-bias diode
XMNC NC NC VSS VSS sg13_lv_nmos w=0.3u l=20u ng=1    ; narrow long diode: NC - Vgs(cascode) ~ 0.2 V unit drain voltage
XNPB PBD NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1      ; Ib unit for the accurate PMOS bias
XCPB PB NC PBD VSS sg13_lv_nmos w=6u l=1u ng=1       ; its cascode: unit at the common drain voltage
XMPB PB PB VA VA sg13_lv_pmos w=8u l=40u ng=1        ; PMOS bias diode, 40 um long for low gds of its copies
XNA VGD NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1       ; Ib unit through MA
XCA VG1 NC VGD VSS sg13_lv_nmos w=6u l=1u ng=1       ; its cascode
XMA VG1 VG1 VA VA sg13_lv_pmos w=0.5u l=10u ng=1     ; narrow diode: Vsg(MA) - Vsg(M1) ~ 0.2 V sets VA - X

* ---- flipped-voltage follower on X = IPD ----
XM1 Y VG1 IPD IPD sg13_lv_pmos w=12u l=2u ng=4       ; common gate at 1.05 Ib, weak inversion, own well at X
XNY1 Y NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1        ; Y sink unit 1 of 2 (I1 + I(MP) = 2 Ib)
XNY2 Y NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1        ; Y sink unit 2 of 2
XMF GP NC Y VSS sg13_lv_nmos w=5.7u l=1u ng=1        ; fold and Y-sink cascode: 0.95 Ib at the H cascodes' density
XMP GP PB VA VA sg13_lv_pmos w=7.6u l=40u ng=1       ; 0.95 Ib pull-up on GP, 40 um long for low gds
XM2 IPD GP VA VA sg13_lv_pmos w=40u l=5u ng=1        ; M2 unit: 200 um2, moderate inversion at 1 uA
XC1 GP IPD cap_cmim w=52u l=52u                      ; Miller capacitor GP-X, ~4 pF, FVF phase margin

* ---- M3 = 5 x M2, six identical units ----
XM3A H GP VA VA sg13_lv_pmos w=40u l=5u ng=1         ; M3 unit 1 of 5, equal to M2
XM3B H GP VA VA sg13_lv_pmos w=40u l=5u ng=1         ; M3 unit 2 of 5
XM3C H GP VA VA sg13_lv_pmos w=40u l=5u ng=1         ; M3 unit 3 of 5
XM3D H GP VA VA sg13_lv_pmos w=40u l=5u ng=1         ; M3 unit 4 of 5
XM3E H GP VA VA sg13_lv_pmos w=40u l=5u ng=1         ; M3 unit 5 of 5

* ---- 5*Ib sink on the held node H, each unit under its own cascode ----
XNH1 HB1 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1      ; H sink unit 1 of 5
XCH1 H NC HB1 VSS sg13_lv_nmos w=6u l=1u ng=1        ; its cascode (NC, as MF)
XNH2 HB2 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1      ; H sink unit 2 of 5
XCH2 H NC HB2 VSS sg13_lv_nmos w=6u l=1u ng=1        ; its cascode
XNH3 HB3 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1      ; H sink unit 3 of 5
XCH3 H NC HB3 VSS sg13_lv_nmos w=6u l=1u ng=1        ; its cascode
XNH4 HB4 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1      ; H sink unit 4 of 5
XCH4 H NC HB4 VSS sg13_lv_nmos w=6u l=1u ng=1        ; its cascode
XNH5 HB5 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1      ; H sink unit 5 of 5
XCH5 H NC HB5 VSS sg13_lv_nmos w=6u l=1u ng=1        ; its cascode

* ---- regulated cascode holding H at V(X) ----
XM4 K VG1 H H sg13_lv_pmos w=3u l=2u ng=1            ; one finger of M1 at 0.25 Ib (M1's density): H = X
XMK1 K K VSS VSS sg13_lv_nmos w=0.3u l=20u ng=1      ; mirror diode for M4's current (one unit), narrow and long so its Vgs clears its vdsat (ff_hot still 5 mV short)
XMK2 KC K VSS VSS sg13_lv_nmos w=1.2u l=20u ng=4    ; mirror output, four units of XMK1: I(M4) = Ib / 4
XCK GC NC KC VSS sg13_lv_nmos w=6u l=1u ng=1         ; its cascode, so I(M4) does not follow V(GC)
XMP2 GC PB VA VA sg13_lv_pmos w=8u l=40u ng=1        ; Ib pull-up on GC
XMC IOUT GC H H sg13_lv_pmos w=80u l=0.5u ng=16      ; output cascode, 5 um fingers (wide fingers raise |Vt| ~0.25 V)
XC2 GC VSS cap_cmim w=34u l=34u                      ; ~1.7 pF dominant pole of the cascode loop: crossover ~0.5 x K's pole (MK1 at Ib/4), 60 deg

* ---- over-range clamp (R5) ----
XMS W GP VA VA sg13_lv_pmos w=1u l=5u ng=1           ; ~1:11 replica of M2 (narrow: measured ratio 0.08..0.11)
XNW1 WB NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1       ; clamp reference unit 1 of 6
XNW2 WB NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1       ; clamp reference unit 2 of 6
XNW3 WB NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1       ; clamp reference unit 3 of 6
XNW4 WB NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1       ; clamp reference unit 4 of 6
XNW5 WB NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1       ; clamp reference unit 5 of 6
XNW6 WB NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1       ; clamp reference unit 6 of 6
XCW W NC WB VSS sg13_lv_nmos w=36u l=1u ng=6         ; their cascode: reference independent of V(W)
XMW VA W GP VSS sg13_lv_nmos w=1u l=1u ng=1          ; lifts GP when W rises (off below the clamp)

.ends pl_amp
