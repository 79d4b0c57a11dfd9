* pl_rail: local rails of the pace-lumen channel (architecture rev. 2, findings R4, R7).
*
* VL = VREF (0.75 V) for the ring, VA ~ 1.0 V for the photocurrent amplifier, and
* NB, the gate of a diode-connected NMOS (w=1u l=4u) carrying IB_REF ~ 50 nA.
*
* NB: a stack of eight long narrow NMOS with their gates on VREF (gate only, no DC
*   current from VREF) draws ~50 nA; their overdrive (~0.55 V) sits near the point
*   where threshold and mobility drifts cancel, so the current stays near 50 nA over
*   the corners. A VDD-referenced PMOS mirror turns it into the NB diode.
* VL: folded flipped voltage follower. Pass PMOS MP (long channel) from VDD to VL.
*   M1 (PMOS, source on VL, gate VG1) carries I1 ~ 1.5 uA into the NMOS diode MN1;
*   MN2 (1/10) and the PMOS mirror MP1/MP2 (1/3) return I1/30 onto the pass gate G,
*   against one NB unit sink MNG. G is a high-impedance node between a VDD-referenced
*   current source and an NMOS sink, so it can sit anywhere from ~0.15 V to
*   VDD - 0.15 V; CG (to VDD) holds it at a fixed Vsg of MP against VDD ripple and is
*   the loop's dominant pole. VL sees 1/gm1 (M1 in common gate), so its pole
*   gm1/CL sits above the loop's crossover.
*   The gate of M1 is set by an NMOS-input OTA (MA on VL, MB on VREF) that integrates
*   VL - VREF on CVG: VL = VREF within the offset of the pair MA/MB, with no DC
*   load or line error left by the follower loop. The OTA is slow against the
*   follower loop and sees VL through the follower's own wide bandwidth.
* VA: a second folded follower: M1A (source on VA) has its gate at VGA = VL - Vgs(MF),
*   so VA = VL - Vgs(NMOS) + Vsg(PMOS) ~ 1.0 V; the NMOS and PMOS threshold shifts
*   over the corners largely cancel. Accuracy is uncritical; CGA holds GA to VDD.
*
* Every PMOS gate node whose source sits on VDD is a diode or a VDD-referenced
* high-impedance node (G, GA with their caps to VDD). cap_cmim: PLUS is the top
* plate; the bottom plate (MINUS) goes to the quiet or referencing rail.
.subckt pl_rail VDD VSS VREF VL VA NB

* ---- NB reference: from VREF through a long-channel device ----
XMR1 PR  VREF SR1 VSS sg13_lv_nmos w=0.15u l=20u ng=1  $ stack of 8 x l=20u: ~50 nA at Vgs = VREF
XMR2 SR1 VREF SR2 VSS sg13_lv_nmos w=0.15u l=20u ng=1  $ (minimum width, long: small W/L without a resistor)
XMR3 SR2 VREF SR3 VSS sg13_lv_nmos w=0.15u l=20u ng=1
XMR4 SR3 VREF SR4 VSS sg13_lv_nmos w=0.15u l=20u ng=1
XMR5 SR4 VREF SR5 VSS sg13_lv_nmos w=0.15u l=20u ng=1
XMR6 SR5 VREF SR6 VSS sg13_lv_nmos w=0.15u l=20u ng=1
XMR7 SR6 VREF SR7 VSS sg13_lv_nmos w=0.15u l=20u ng=1
XMR8 SR7 VREF VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1
XPR  PR  PR  VDD VDD sg13_lv_pmos w=1u l=4u ng=1       $ VDD-referenced diode of the reference current
XPN  NB  PR  VDD VDD sg13_lv_pmos w=1u l=4u ng=1       $ 1:1 copy into the NB diode
XNB  NB  NB  VSS VSS sg13_lv_nmos w=1u l=4u ng=1       $ interface device: the amplifier mirrors this size

* ---- VL: folded flipped voltage follower ----
XMP  VL  G   VDD VDD sg13_lv_pmos w=20u l=2u ng=2      $ pass, 1..41 uA; l=2u for low gds (VDD ripple)
XM1  N1  VG1 VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ follower, ~1.5 uA, near weak inversion for gm
XMN1 N1  N1  VSS VSS sg13_lv_nmos w=10u l=2u ng=2      $ diode of I1
XMN2 P1  N1  VSS VSS sg13_lv_nmos w=1u l=2u ng=1       $ 1/10 of I1
XMP1 P1  P1  VDD VDD sg13_lv_pmos w=3u l=2u ng=1       $ VDD-referenced diode
XMP2 G   P1  VDD VDD sg13_lv_pmos w=1u l=2u ng=1       $ 1/3: I1/30 onto G
XMNG G   NB  VSS VSS sg13_lv_nmos w=1u l=4u ng=1       $ one NB unit (~50 nA) sinks G
XCG1 G   VDD cap_cmim w=63u l=63u                      $ 6 pF: G to VDD, dominant pole, ripple hold
XCL1 VL  VSS cap_cmim w=67u l=67u                      $ 2 x 6.7 pF = 13.5 pF decoupling on VL
XCL2 VL  VSS cap_cmim w=67u l=67u

* ---- OTA setting VG1 (integrates VL - VREF) ----
XMA  DA  VL   T   VSS sg13_lv_nmos w=2u l=1u ng=1      $ input pair, weak inversion at 25 nA each
XMB  DB  VREF T   VSS sg13_lv_nmos w=2u l=1u ng=1
XMT  T   NB   VSS VSS sg13_lv_nmos w=1u l=4u ng=1      $ tail: one NB unit
XPA  DA  DA   VDD VDD sg13_lv_pmos w=1u l=4u ng=1      $ VDD-referenced diodes
XPB  DB  DB   VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XPA2 NA  DA   VDD VDD sg13_lv_pmos w=1u l=4u ng=1      $ VL-side current folded down
XNA  NA  NA   VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1    $ long: small drain-voltage error against XNA2
XNA2 VG1 NA   VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1   $ pulls VG1 down when VL > VREF
XPB2 VG1 DB   VDD VDD sg13_lv_pmos w=1u l=4u ng=1      $ pushes VG1 up when VL < VREF
XCVG VG1 VSS cap_cmim w=37u l=37u                      $ 2 pF integrator, ground-referenced

* ---- VA: second folded follower, VA ~ VL - Vgs(n) + Vsg(p) ----
XMF  VL  VL   VGA VSS sg13_lv_nmos w=1u l=4u ng=1      $ level shift from VL down by one NMOS Vgs
XMFS VGA NB   VSS VSS sg13_lv_nmos w=1u l=4u ng=1      $ its ~50 nA sink
XMPA VA  GA   VDD VDD sg13_lv_pmos w=100u l=4u ng=10   $ pass, wide for a small vdsat at ~0.2 V drop
XM1A NA1 VGA  VA  VA  sg13_lv_pmos w=1u l=1u ng=1      $ follower, ~1 uA; narrow: its Vsg lifts VA to ~1.0 V (pl_amp margins)
XMNA1 NA1 NA1 VSS VSS sg13_lv_nmos w=10u l=2u ng=2     $ diode of I1A
XMNA2 PA1 NA1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1      $ 1/10
XMPA1 PA1 PA1 VDD VDD sg13_lv_pmos w=2u l=2u ng=1      $ VDD-referenced diode
XMPA2 GA  PA1 VDD VDD sg13_lv_pmos w=1u l=2u ng=1      $ 1/2: I1A/20 onto GA
XMNGA GA  NB  VSS VSS sg13_lv_nmos w=1u l=4u ng=1      $ one NB unit sinks GA
XCGA GA  VDD cap_cmim w=52u l=52u                      $ 4 pF: GA to VDD
XCA  VA  VSS cap_cmim w=58u l=58u                      $ 5 pF decoupling on VA
.ends pl_rail
