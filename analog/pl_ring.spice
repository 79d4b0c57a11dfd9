* pl_ring: current-starved three-stage ring, f = IIN / (3 C VL), C = 4.383 pF a stage.
*   VL    0.75 V regulated rail          VSS   ground
*   IIN   input current Is = 0.1 .. 10 uA sourced into the pin; a regulated sink holds
*         the pin at VL/2 (~0.38 V) at every current, inside the source's compliance
*   OUTP  0..VL square wave, rises when stage 1's node N1 rises through VM
*   OUTN  its complement (one inverter delay earlier)
* Kick: N1, stage 1's capacitor node. A bench holds it at VSS for the operating point:
*   .ic v(xring.n1)=0   (in pl_channel: .ic v(xdut.xring.n1)=0)
*
* How it works.
* Unit currents: an N unit is a 1u/1u NMOS finger, a P unit a 2u/1u PMOS finger; each
* current copy is a sink/source of units (gates D / PD) under a cascode (gates VCN / VCP)
* that holds the unit's drain at a fixed few UT. Sinks of l = 1u move ~1 %/10 mV of drain
* voltage (l = 0.13u: ~4 %/10 mV), so a copy is exact only where its drain sits where
* its reference's does: every loop below exists to make that true at every Is.
* N reference: IIN -> cascode (VCNR) -> X -> five N units (MNR, gate D). The OTA OTN
* compares V(IIN) with VR2 = VL/2 and drives D, so IIN is a fixed voltage instead of a
* diode voltage that moves ~0.2 V over 0.1..10 uA (that movement alone bends a cascoded
* diode mirror by ~1.5 %). N starvers are the same five units and cascode; their unit
* drains sit at X like MNR's.
* P reference: one N unit on D (MNP, Is/5, no cascode) pulls from node Z through the P
* reference (one P unit MPR on PD, cascode on VCPR). The OTA OTP holds Z at X by driving
* PD, so MNP's drain equals MNR's and the copy is exact; Z (~X) also sits in the range a
* P starver's drain sweeps before VM. P starvers: five P units on PD (Is), cascode VCP.
* Cascode biases: weak diodes at 16x the cascodes' current density (~4 UT across the
* units in weak inversion). The starvers' pair (VCP, VCN) is kicked by their switching
* and carries 3 pF each; an equal quiet pair (VCPR, VCNR) serves the two references, so
* the kicks never reach the reference loops. D and PD carry 3 pF each for the same reason.
* Stage i: P starver -> PMOS switch -> Ni <- NMOS switch <- N starver, both switches on
* Gi; Ni carries 4.383 pF (MIM) and swings rail to rail at Is each way. The capacitor's
* lower plate Hi goes to VSS through an NMOS in triode (XKi, gate on VL, ~1.5 kOhm at tt):
* the ramp current puts Is*R across it, so Ni leads the capacitor's charge by Is*R in the
* ramp's direction and the detector trips R*C (~6.5 ns) early at every Is: a fixed time
* advance that cancels the detector's and inverters' fixed delay at tt. Detector: NMOS
* pair Ni against VM = VR2 = VL/2, tail ~0.1 Is from D, symmetric mirror output Oi
* (0..VL, 4x the pair's current): its delay scales as 1/Is. Two inverters (Fi, G(i+1))
* drive the next stage's switches. Inversions a stage: starved inverter 1, detector 0,
* inverters 2; three stages: odd. T = 3 C VL / Is + detector delay (~1/Is) + 6 (td - R C).
* Start-up and operating point: OTN's tail is fixed from VR2 (always on, no zero-current
* state); every other bias is derived from D. A source into IIN needs a compliance
* (the amplifier's, ~1 V): with none the pin can park at volts on gate leakage.
* Loops: OTN (IIN -> D -> MNR -> IIN), Miller 3 pF D-IIN, UGF below gm(MNR)/4 at 0.1 uA;
* OTP (Z -> PD -> MPR -> Z), Miller 1.5 pF PD-Z, tail ~0.05 Is so it scales with Is.
.subckt pl_ring VL VSS IIN OUTP OUTN

* ---- tap of VL: two equal PMOS diodes, bulk on source, so VR2 = VL/2
XMT1 VR2 VR2 VL  VL  sg13_lv_pmos w=2u l=2u ng=1     $ 0.18 uA at tt, 13 nA at ss_cold: stiff enough for the operating point
XMT2 VSS VSS VR2 VR2 sg13_lv_pmos w=2u l=2u ng=1     $ equal to XMT1: the ratio is exact
XCT2 VR2 VSS cap_cmim w=20u l=20u                    $ 0.6 pF: holds VM against the detectors' gate kicks

* ---- N reference: regulated sink on IIN
XMNR  X   D   VSS VSS sg13_lv_nmos w=5u l=1u ng=5    $ reference sink, five 1u/1u unit fingers (Is)
XMNRC IIN VCNR X   VSS sg13_lv_nmos w=10u l=1u ng=5   $ its cascode, 2u/1u a unit: small gate, small switching kicks
XCCN  D   IIN cap_cmim w=45u l=45u                   $ 3 pF Miller compensation of the OTN loop: UGF ~ gm(MNR)/5 at 0.1 uA
XCD   D   VSS cap_cmim w=45u l=45u                   $ 3 pF: holds D against the starvers' drain-gate kicks (~0.1 mV)
* OTN: NMOS pair IIN (+) / VR2 (-), symmetric output onto D
XONT  TN  VR2 VSS VSS sg13_lv_nmos w=0.15u l=30u ng=1 $ fixed tail ~40 nA (tt) from VL/2: always on; gm < gm(MNR) at 0.1 uA
XONA  NA  IIN TN  VSS sg13_lv_nmos w=4u l=1u ng=1    $ input on IIN: wide, low Vgs, leaves the tail ~0.2 V
XONB  NB  VR2 TN  VSS sg13_lv_nmos w=4u l=1u ng=1    $ input on VR2, equal to XONA
XONLA NA  NA  VL  VL  sg13_lv_pmos w=1u l=1u ng=1    $ diode load, 1u/1u: offset uncritical (~mV on V(IIN))
XONLB NB  NB  VL  VL  sg13_lv_pmos w=1u l=1u ng=1    $ diode load
XONOA D   NA  VL  VL  sg13_lv_pmos w=1u l=1u ng=1    $ pushes I(NA) onto D
XONOB NC  NB  VL  VL  sg13_lv_pmos w=1u l=1u ng=1    $ copies I(NB) to the N mirror
XONC  NC  NC  VSS VSS sg13_lv_nmos w=1u l=1u ng=1    $ N mirror diode
XONO  D   NC  VSS VSS sg13_lv_nmos w=1u l=1u ng=1    $ pulls I(NB) from D

* ---- P reference: N copy into Z, held at X by OTP
XMNP  Z   D   VSS VSS sg13_lv_nmos w=1u l=1u ng=1    $ one N unit: Is/5; drain held at X (no cascode)
XMPR  XP  PD  VL  VL  sg13_lv_pmos w=2u l=1u ng=1    $ P reference unit (Is/5)
XMPRC Z   VCPR XP VL  sg13_lv_pmos w=4u l=1u ng=1    $ its cascode, 4u/1u a unit
XCCP  PD  Z   cap_cmim w=32u l=32u                   $ 1.5 pF Miller compensation of the OTP loop: UGF ~ gm(MPR)/4
XCPD  PD  VL  cap_cmim w=45u l=45u                   $ 3 pF: holds PD against the P starvers' drain-gate kicks
* OTP: PMOS pair Z (+) / X (-), symmetric output onto PD
XOPT  TP  VCPR VL VL  sg13_lv_pmos w=1u l=16u ng=1  $ tail = MBPR's current (~0.05 Is)
XOPA  PA  Z   TP  TP  sg13_lv_pmos w=8u l=0.5u ng=1  $ input on Z: wide, low Vsg at ~0.15 V common mode
XOPB  PB  X   TP  TP  sg13_lv_pmos w=8u l=0.5u ng=1  $ input on X, equal to XOPA
XOPLA PA  PA  VSS VSS sg13_lv_nmos w=4u l=4u ng=1    $ diode load, long: low systematic offset (Z - X < 2.5 mV)
XOPLB PB  PB  VSS VSS sg13_lv_nmos w=4u l=4u ng=1    $ diode load
XOPOA PD  PA  VSS VSS sg13_lv_nmos w=4u l=4u ng=1    $ pulls I(PA) from PD (Z up: PA down, PD up)
XOPOB PC  PB  VSS VSS sg13_lv_nmos w=4u l=4u ng=1    $ copies I(PB) to the P mirror
XOPC  PC  PC  VL  VL  sg13_lv_pmos w=4u l=4u ng=1    $ P mirror diode, long as XOPLA
XOPO  PD  PC  VL  VL  sg13_lv_pmos w=4u l=4u ng=1    $ pushes I(PB) onto PD

* ---- cascode biases: one pair for the starvers (kicked by their switching), an equal
* ---- quiet pair for the two references, so the kicks never reach the reference loops
XMBF  VCP D   VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1  $ feeds MBP ~0.05 Is
XMBP  VCP VCP VL  VL  sg13_lv_pmos w=1u l=16u ng=1  $ diode at 16x the P cascodes' density: ~4 UT (weak) .. Vdsat across the P units
XCBP  VCP VL  cap_cmim w=45u l=45u                   $ 3 pF: holds VCP against the P cascodes' gate kicks
XMBG  VCN VCPR VL VL  sg13_lv_pmos w=1u l=16u ng=1  $ copies MBP's current into MBN
XMBN  VCN VCN VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1 $ diode at 16x the N cascodes' density
XCBN  VCN VSS cap_cmim w=45u l=45u                   $ 3 pF: holds VCN against the N cascodes' gate kicks
XMBFR VCPR D  VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1  $ as XMBF, for the references
XMBPR VCPR VCPR VL VL sg13_lv_pmos w=1u l=16u ng=1  $ as XMBP
XCBPR VCPR VL cap_cmim w=10u l=10u                   $ 0.15 pF: quiet node, small filter
XMBGR VCNR VCPR VL VL sg13_lv_pmos w=1u l=16u ng=1  $ as XMBG
XMBNR VCNR VCNR VSS VSS sg13_lv_nmos w=0.5u l=16u ng=1 $ as XMBN
XCBNR VCNR VSS cap_cmim w=10u l=10u                  $ 0.15 pF: quiet node, small filter

* ---- stage 1: node N1, switches on G1 (from stage 3), drives G2
XP1   YP1 PD  VL  VL  sg13_lv_pmos w=10u l=1u ng=5   $ P starver: five P units (Is)
XP1C  WP1 VCP YP1 VL  sg13_lv_pmos w=20u l=1u ng=5   $ its cascode: five 4u/1u units, as XMPRC
XS1P  N1  G1  WP1 VL  sg13_lv_pmos w=4u l=0.13u ng=1 $ switch: ~20 mV at 10 uA, short for little gate load
XS1N  N1  G1  WN1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ switch: as XS1P
XN1C  WN1 VCN YN1 VSS sg13_lv_nmos w=10u l=1u ng=5   $ N starver cascode, as XMNRC
XN1   YN1 D   VSS VSS sg13_lv_nmos w=5u l=1u ng=5    $ N starver: five N units (Is)
XC1   N1  H1  cap_cmim w=54u l=54u                   $ C = 4.383 pF: f(10 uA) ~ 1 MHz; lower plate on the lead resistor
XK1   H1  VL  VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 $ lead resistor, triode at Vgs = VL: 1.48 kOhm tt (R*C ~ 6.5 ns = the fixed delay); short: R tracks the corners a little
XD1T  T1  D   VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1  $ detector tail ~0.1 Is: delay ~1/Is
XD1A  A1  N1  T1  VSS sg13_lv_nmos w=4u l=0.5u ng=1  $ input on N1: wide, weak inversion
XD1B  B1  VR2 T1  VSS sg13_lv_nmos w=4u l=0.5u ng=1  $ input on VM, equal to XD1A
XD1LA A1  A1  VL  VL  sg13_lv_pmos w=1u l=0.5u ng=1  $ diode load: small, fast
XD1LB B1  B1  VL  VL  sg13_lv_pmos w=1u l=0.5u ng=1  $ diode load
XD1OA O1  A1  VL  VL  sg13_lv_pmos w=4u l=0.5u ng=1  $ pushes 4 I(A1): O1 rises with N1
XD1OB C1  B1  VL  VL  sg13_lv_pmos w=1u l=0.5u ng=1  $ copies I(B1)
XD1C  C1  C1  VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ mirror diode
XD1O  O1  C1  VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1  $ pulls 4 I(B1)
XI1AN F1  O1  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ first inverter: small load on O1, threshold ~VL/2
XI1AP F1  O1  VL  VL  sg13_lv_pmos w=2u l=0.13u ng=1 $ 2x N: PMOS is ~2x weaker
XI1BN G2  F1  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ second inverter: drives stage 2's switches
XI1BP G2  F1  VL  VL  sg13_lv_pmos w=4u l=0.13u ng=1 $ 2x N
XQ1N  Q1  G2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ OUTP pre-buffer: a small load on G2
XQ1P  Q1  G2  VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1 $ 2x N
XOPN  OUTP Q1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ OUTP driver: rises with N1
XOPP  OUTP Q1 VL  VL  sg13_lv_pmos w=4u l=0.13u ng=1 $ 2x N: ~10 fF + a 2u/0.13u gate
XR1N  R1  F1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ OUTN pre-buffer: a small load on F1
XR1P  R1  F1  VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1 $ 2x N
XONN  OUTN R1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ OUTN driver: falls when N1 rises
XONP  OUTN R1 VL  VL  sg13_lv_pmos w=4u l=0.13u ng=1 $ 2x N

* ---- stage 2: node N2, switches on G2, drives G3
XP2   YP2 PD  VL  VL  sg13_lv_pmos w=10u l=1u ng=5   $ as stage 1
XP2C  WP2 VCP YP2 VL  sg13_lv_pmos w=20u l=1u ng=5 $ as stage 1 (XP1C)
XS2P  N2  G2  WP2 VL  sg13_lv_pmos w=4u l=0.13u ng=1 $ as stage 1 (XS1P)
XS2N  N2  G2  WN2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ as stage 1 (XS1N)
XN2C  WN2 VCN YN2 VSS sg13_lv_nmos w=10u l=1u ng=5 $ as stage 1 (XN1C)
XN2   YN2 D   VSS VSS sg13_lv_nmos w=5u l=1u ng=5 $ as stage 1 (XN1)
XC2   N2  H2  cap_cmim w=54u l=54u $ as stage 1 (XC1)
XK2   H2  VL  VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 $ as stage 1 (XK1)
XD2T  T2  D   VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ as stage 1 (XD1T)
XD2A  A2  N2  T2  VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ as stage 1 (XD1A)
XD2B  B2  VR2 T2  VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ as stage 1 (XD1B)
XD2LA A2  A2  VL  VL  sg13_lv_pmos w=1u l=0.5u ng=1 $ as stage 1 (XD1LA)
XD2LB B2  B2  VL  VL  sg13_lv_pmos w=1u l=0.5u ng=1 $ as stage 1 (XD1LB)
XD2OA O2  A2  VL  VL  sg13_lv_pmos w=4u l=0.5u ng=1 $ as stage 1 (XD1OA)
XD2OB C2  B2  VL  VL  sg13_lv_pmos w=1u l=0.5u ng=1 $ as stage 1 (XD1OB)
XD2C  C2  C2  VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ as stage 1 (XD1C)
XD2O  O2  C2  VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ as stage 1 (XD1O)
XI2AN F2  O2  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ as stage 1 (XI1AN)
XI2AP F2  O2  VL  VL  sg13_lv_pmos w=2u l=0.13u ng=1 $ as stage 1 (XI1AP)
XI2BN G3  F2  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ as stage 1 (XI1BN)
XI2BP G3  F2  VL  VL  sg13_lv_pmos w=4u l=0.13u ng=1 $ as stage 1 (XI1BP)
XL2N  L2  F2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ dummy of stage 1's pre-buffers: equal stage loads
XL2P  L2  F2  VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1 $ as its N half
XM2N  M2  G3  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ dummy of stage 1's pre-buffers
XM2P  M2  G3  VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1 $ as its N half

* ---- stage 3: node N3, switches on G3, drives G1
XP3   YP3 PD  VL  VL  sg13_lv_pmos w=10u l=1u ng=5   $ as stage 1
XP3C  WP3 VCP YP3 VL  sg13_lv_pmos w=20u l=1u ng=5 $ as stage 1 (XP1C)
XS3P  N3  G3  WP3 VL  sg13_lv_pmos w=4u l=0.13u ng=1 $ as stage 1 (XS1P)
XS3N  N3  G3  WN3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ as stage 1 (XS1N)
XN3C  WN3 VCN YN3 VSS sg13_lv_nmos w=10u l=1u ng=5 $ as stage 1 (XN1C)
XN3   YN3 D   VSS VSS sg13_lv_nmos w=5u l=1u ng=5 $ as stage 1 (XN1)
XC3   N3  H3  cap_cmim w=54u l=54u $ as stage 1 (XC1)
XK3   H3  VL  VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 $ as stage 1 (XK1)
XD3T  T3  D   VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ as stage 1 (XD1T)
XD3A  A3  N3  T3  VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ as stage 1 (XD1A)
XD3B  B3  VR2 T3  VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ as stage 1 (XD1B)
XD3LA A3  A3  VL  VL  sg13_lv_pmos w=1u l=0.5u ng=1 $ as stage 1 (XD1LA)
XD3LB B3  B3  VL  VL  sg13_lv_pmos w=1u l=0.5u ng=1 $ as stage 1 (XD1LB)
XD3OA O3  A3  VL  VL  sg13_lv_pmos w=4u l=0.5u ng=1 $ as stage 1 (XD1OA)
XD3OB C3  B3  VL  VL  sg13_lv_pmos w=1u l=0.5u ng=1 $ as stage 1 (XD1OB)
XD3C  C3  C3  VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ as stage 1 (XD1C)
XD3O  O3  C3  VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ as stage 1 (XD1O)
XI3AN F3  O3  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ as stage 1 (XI1AN)
XI3AP F3  O3  VL  VL  sg13_lv_pmos w=2u l=0.13u ng=1 $ as stage 1 (XI1AP)
XI3BN G1  F3  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ as stage 1 (XI1BN)
XI3BP G1  F3  VL  VL  sg13_lv_pmos w=4u l=0.13u ng=1 $ as stage 1 (XI1BP)
XL3N  L3  F3  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ dummy of stage 1's pre-buffers: equal stage loads
XL3P  L3  F3  VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1 $ as its N half
XM3N  M3  G1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ dummy of stage 1's pre-buffers
XM3P  M3  G1  VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1 $ as its N half
.ends pl_ring
