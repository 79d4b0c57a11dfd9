* pl_rail: local rails VL (= VREF) and VA (0.93..0.96 V) and the bias gate NB of pace-lumen
.subckt pl_rail VDD VSS VREF VL VA NB

* NB reference from VREF
XMR1 PR  VREF SR1 VSS sg13_lv_nmos w=0.15u l=20u ng=1  $ stack of eight: small W/L without a resistor
XMR2 SR1 VREF SR2 VSS sg13_lv_nmos w=0.15u l=20u ng=1
XMR3 SR2 VREF SR3 VSS sg13_lv_nmos w=0.15u l=20u ng=1
XMR4 SR3 VREF SR4 VSS sg13_lv_nmos w=0.15u l=20u ng=1
XMR5 SR4 VREF SR5 VSS sg13_lv_nmos w=0.15u l=20u ng=1
XMR6 SR5 VREF SR6 VSS sg13_lv_nmos w=0.15u l=20u ng=1
XMR7 SR6 VREF SR7 VSS sg13_lv_nmos w=0.15u l=20u ng=1
XMR8 SR7 VREF VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1
XPR  PR  PR  VDD VDD sg13_lv_pmos w=1u l=4u ng=1       $ PMOS unit diode: each w=1u l=4u copy on PR is one unit
XPN  NB  PR  VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XNB  NB  NB  VSS VSS sg13_lv_nmos w=1u l=4u ng=1       $ NMOS unit, the size pl_amp mirrors
* CW capacitors throughout: estimated wire loads to VSS
CWPR PR  VSS 3f
CWNB NB  VSS 5f

* VL: folded flipped voltage follower
XMP  VL  G   VDD VDD sg13_lv_pmos w=20u l=2u ng=2      $ pass, 4..44 uA; l=2u for low gds (VDD ripple)
XM1  N1  VG1 VL  VL  sg13_lv_pmos w=20u l=1u ng=2      $ follower at I1, weak inversion: gm1 sets VL's pole
XMN1 N1  N1  VSS VSS sg13_lv_nmos w=10u l=2u ng=2      $ diode of I1
XMN2 P1  N1  VSS VSS sg13_lv_nmos w=1u l=2u ng=1       $ I1/10
XMP1 P1  P1  VDD VDD sg13_lv_pmos w=6u l=2u ng=1
XMP2 G   P1  VDD VDD sg13_lv_pmos w=2u l=2u ng=1       $ I1/30 onto G: the loop's fold ratio
XMNG G   NB  VSS VSS sg13_lv_nmos w=1u l=4u ng=1       $ two units: I1 = 60 units by ratio, 65..100 over the corners
XMNG2 G  NB  VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XCG  GZ  VDD cap_cmim w=45u l=45u                      $ 3 pF to VDD: dominant pole, holds Vsg(MP) under ripple
XRZ  G   GZ  VSS rhigh w=0.5u l=10u                  $ 30 kOhm: proportional path of the gate drive (zero with XCG)
XCL1 VL  VSS cap_cmim w=67u l=67u                      $ 3 x 6.7 pF: sets the dip of a load step
XCL2 VL  VSS cap_cmim w=67u l=67u
XCL3 VL  VSS cap_cmim w=67u l=67u
CWG  G   VSS 5f
CWVL VL  VSS 5f
CWN1 N1  VSS 3f
CWP1 P1  VSS 2f

* VG1 trim: integrates VL - VREF
XMA  OA  VL   OT  VSS sg13_lv_nmos w=2u l=1u ng=1      $ input pair, weak inversion at half a unit each
XMB  OB  VREF OT  VSS sg13_lv_nmos w=2u l=1u ng=1
XMT  OT  NB   VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XPA  OA  OA   VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XPB  OB  OB   VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XPA2 ON  OA   VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XNA  ON  ON   VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1   $ long: small drain-voltage error against XNA2
XNA2 VG1 ON   VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
XPB2 VG1 OB   VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XCVG VG1 VSS cap_cmim w=37u l=37u                      $ 2 pF integrator; sets the start-up ramp of VL
CWVG VG1 VSS 3f
CWOA OA  VSS 2f
CWOB OB  VSS 2f
CWOT OT  VSS 2f
CWON ON  VSS 2f

* G boost down: I1 below 40 units
XBD1 DL  PR  VDD VDD sg13_lv_pmos w=4u l=4u ng=1       $ four units against I1/10
XBD2 DL  N1  VSS VSS sg13_lv_nmos w=1u l=2u ng=1       $ one finger of 1 um as XMN2, so its width error follows the fold's
XBD3 DL  DL  DLS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ shortfall diode; short stacked pair for a high threshold
XBD5 DLS DL  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XBD4 G   DL  GLS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1 $ 15x the shortfall: 60 units at most, no leakage at rest
XBD6 GLS DL  VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=1
CWDL DL  VSS 2f

* G boost up: I1 above 140 units
XBU1 UL  PR  VDD VDD sg13_lv_pmos w=14u l=4u ng=1      $ fourteen units against I1/10
XBU2 ULC N1  VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XBU5 UL  VREF ULC VSS sg13_lv_nmos w=1u l=1u ng=1      $ cascode: XBU2 near its diode's drain voltage
XBU3 UL  UL  VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1     $ excess diode
XBU4 G   UL  VDD VDD sg13_lv_pmos w=10u l=2u ng=1      $ 20x the excess
CWUL UL  VSS 2f

* trim held while a boost acts
XWD  VG1 DL  WLS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ one shortfall against the trim's push
XWD2 WLS DL  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XWU  VG1 UL  VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1     $ one excess against the trim's pull

* VA: folded flipped voltage follower, VA = VL - Vgs(MF) + Vsg(M1A)
XMF  VL  VL   VGA VSS sg13_lv_nmos w=1u l=4u ng=1      $ level shift down by one NMOS Vgs
XMFS VGA NB   VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMPA VA  GA   VDD VDD sg13_lv_pmos w=1000u l=0.5u ng=50 $ pass, weak inversion at 120 uA; 40 % of the gate area at l=1u, for the boosts
XM1A NA1 VGA  VA  VA  sg13_lv_pmos w=4u l=1u ng=1      $ follower at I1A; its Vsg sets VA
XMNA1 NA1 NA1 VSS VSS sg13_lv_nmos w=10u l=2u ng=2     $ diode of I1A
XMNA2 PA1 NA1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1      $ I1A/10
XMPA1 PA1 PA1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1
XMPA2 GA  PA1 VDD VDD sg13_lv_pmos w=2u l=2u ng=1      $ I1A/20 onto GA
XMNGA GA  NB  VSS VSS sg13_lv_nmos w=1u l=4u ng=1      $ two units: I1A = 40 units by ratio, 47..63 over the corners
XMNGA2 GA NB  VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XCGA GAZ VDD cap_cmim w=52u l=52u                      $ 4 pF to VDD besides the pass device's own gate
XRZA GA GAZ VSS rhigh w=0.5u l=13.6u                   $ 40 kOhm: proportional path of the gate drive (zero with XCGA)
XCA1 VA  VSS cap_cmim w=58u l=58u                      $ 2 x 5 pF decoupling
XCA2 VA  VSS cap_cmim w=58u l=58u
CWGA GA  VSS 5f
CWVA VA  VSS 5f
CWVF VGA VSS 3f
CWNA NA1 VSS 3f
CWPA PA1 VSS 2f

* GA boost down: I1A below 30 units
XAD1 DA  PR  VDD VDD sg13_lv_pmos w=6u l=4u ng=1       $ six units against I1A/5
XAD2 DA  NA1 VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XAD3 DA  DA  DAS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XAD5 DAS DA  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XAD4 GA  DA  GAS VSS sg13_lv_nmos w=3u l=0.13u ng=1    $ 20x the shortfall: 120 units at most
XAD6 GAS DA  VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
CWDA DA  VSS 2f

* GA boost up: I1A above about 107 units
XAU1 UA  PR  VDD VDD sg13_lv_pmos w=8u l=4u ng=1       $ eight units against I1A/13
XAU2 UAC NA1 UAL VSS sg13_lv_nmos w=0.75u l=2u ng=1
XAUL UAL NB  VSS VSS sg13_lv_nmos w=16u l=4u ng=1      $ caps the copy at 16 units: without it the up boost limit-cycles against the down boost
XAU5 UA  VREF UAC VSS sg13_lv_nmos w=1u l=1u ng=1
XAU3 UA  UA  VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
XAU4 GA  UA  VDD VDD sg13_lv_pmos w=10u l=2u ng=1      $ 20x the excess
CWUA UA  VSS 2f
CWAL UAL VSS 2f
.ends pl_rail
