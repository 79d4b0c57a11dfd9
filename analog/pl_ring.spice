* pl_ring: three-stage ring of steered, cascode-switched starvers, f = IIN / (3 C VL), C/3 = 1.461 pF a stage
.subckt pl_ring VL VSS IIN OUTP OUTN

* ---- taps of VL
* Every cap_cmim has its top plate (PLUS) on a rail or on the lower-impedance side: the model's
* series resistor on a high-impedance loop node kept the operating point from converging at ss_cold.
XT1  VR2 VR2 VL  VL  sg13_lv_pmos w=0.5u l=8u ng=1     $ VM = VL/2: two equal diodes, bulk on source; ~16 nA at ff_hot, ~1 nA at ss_cold
XT2  VSS VSS VR2 VR2 sg13_lv_pmos w=0.5u l=8u ng=1     $ equal to XT1
XCVM VSS VR2 cap_cmim w=18u l=18u                      $ 0.5 pF: holds VM against the detectors' gate kicks
XQ1  VQ3 VQ3 VL  VL  sg13_lv_pmos w=0.3u l=4u ng=1     $ VL/4 steps for the cascode targets: four equal diodes, gates only hang on them
XQ2  VQM VQM VQ3 VQ3 sg13_lv_pmos w=0.3u l=4u ng=1     $ equal to XQ1
XQ3  VQ1 VQ1 VQM VQM sg13_lv_pmos w=0.3u l=4u ng=1     $ equal to XQ1
XQ4  VSS VSS VQ1 VQ1 sg13_lv_pmos w=0.3u l=4u ng=1     $ equal to XQ1
CWR  VR2 VSS 3f
CWQ1 VQ1 VSS 2f
CWQ3 VQ3 VSS 2f

* ---- N reference: IIN -> replica switch (VGH) -> RN -> three N units (D)
XMRS IIN VGH RN  VSS sg13_lv_nmos w=6u l=0.5u ng=3     $ three switch units: RN sits where the starvers' drains sit
XMNR RN  D   VSS VSS sg13_lv_nmos w=48u l=2u ng=6      $ three N units, one a starver: IIN/3 each
XCD  VSS D   cap_cmim w=37u l=37u                      $ 2 pF: holds D against the starvers' drain kicks
XCCN IIN D   cap_cmim w=37u l=37u                      $ 2 pF Miller compensation of the IIN loop
CWIN IIN VSS 5f
CWRN RN  VSS 2f
CWD  D   VSS 5f

* ---- OTN: holds IIN at VM by driving D (NMOS pair, symmetric output)
XNT  TN  D   VSS VSS sg13_lv_nmos w=2.4u l=2u ng=1     $ tail 0.05 IIN: gm follows the loop's other pole
XNF  TN  VR2 VSS VSS sg13_lv_nmos w=0.15u l=80u ng=1   $ start-up tail, 1..10 nA over the corners: no state with D at 0
XNA  NA  VR2 TN  VSS sg13_lv_nmos w=4u l=2u ng=1       $ pair, weak inversion, long: leaves the tail ~0.1 V at ss_cold
XNB  NB  IIN TN  VSS sg13_lv_nmos w=4u l=2u ng=1       $ equal to XNA
XNLA NA  NA  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ diode load
XNLB NB  NB  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ diode load
XNOB D   NB  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ pushes I(NB) onto D
XNOA NC  NA  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ copies I(NA)
XNC  NC  NC  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ mirror diode
XNO  D   NC  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ pulls I(NA) from D

* ---- OTH: holds RN at VL/4 by driving VGH, the on level of the N switches (PMOS pair)
XHT  TH  HT  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ tail 0.1 IIN, copied from the N side: alive whenever D is
XHTD HT  HT  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ its mirror diode
XHTN HT  D   VSS VSS sg13_lv_nmos w=4.8u l=2u ng=1     $ 0.1 IIN from D
XHA  HA  VQ1 TH  TH  sg13_lv_pmos w=4u l=2u ng=1       $ pair at ~0.19 V common mode
XHB  HB  RN  TH  TH  sg13_lv_pmos w=4u l=2u ng=1       $ equal to XHA
XHLA HA  HA  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ diode load
XHLB HB  HB  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ diode load
XHOA VGH HA  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ pulls I(HA) from VGH: VQ1 up, VGH up
XHOB HC  HB  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ copies I(HB)
XHC  HC  HC  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ mirror diode
XHO  VGH HC  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ pushes I(HB) onto VGH
XCGH VSS VGH cap_cmim w=26u l=26u                      $ 1 pF: the N switch drivers' rail and the loop's pole
CWGH VGH VSS 5f

* ---- P reference: VL -> P unit (PD) -> RP -> replica switch (VGL) -> Z -> N unit (D)
XMPR RP  PD  VL  VL  sg13_lv_pmos w=32u l=2u ng=4      $ one P unit, a starver's twin
XMPS Z   VGL RP  VL  sg13_lv_pmos w=4u l=0.5u ng=1     $ one P switch unit: RP sits where the P starvers' drains sit
XMNZ Z   D   VSS VSS sg13_lv_nmos w=16u l=2u ng=2      $ one N unit: IIN/3 into the P reference; its drain Z is held at RN
XCPD VL  PD  cap_cmim w=37u l=37u                      $ 2 pF: holds PD against the P starvers' drain kicks
XCCP Z   PD  cap_cmim w=26u l=26u                      $ 1 pF Miller compensation of the Z loop
CWRP RP  VSS 2f
CWZ  Z   VSS 2f
CWPD PD  VSS 5f

* ---- OTP: holds Z at VL/4 (where RN sits) by driving PD (PMOS pair)
XPT  TP  HT  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ tail 0.1 IIN, as OTH's
XPA  PA  VQ1 TP  TP  sg13_lv_pmos w=4u l=2u ng=1       $ pair at ~0.19 V common mode
XPB  PB  Z   TP  TP  sg13_lv_pmos w=4u l=2u ng=1       $ equal to XPA
XPLA PA  PA  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ diode load
XPLB PB  PB  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ diode load
XPOB PD  PB  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ pulls I(PB) from PD: Z up, I(PB) down, PD up
XPOA PC  PA  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ copies I(PA)
XPC  PC  PC  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ mirror diode
XPO  PD  PC  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ pushes I(PA) onto PD
* ---- OTL: holds RP at 3 VL/4 by driving VGL, the on level of the P switches (NMOS pair)
XLT  TL  D   VSS VSS sg13_lv_nmos w=4.8u l=2u ng=1     $ tail 0.1 IIN
XLA  LA  RP  TL  VSS sg13_lv_nmos w=4u l=2u ng=1       $ pair at ~0.56 V common mode
XLB  LB  VQ3 TL  VSS sg13_lv_nmos w=4u l=2u ng=1       $ equal to XLA
XLLA LA  LA  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ diode load
XLLB LB  LB  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ diode load
XLOB VGL LB  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ pushes I(LB) onto VGL: RP down, VGL up
XLOA LC  LA  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ copies I(LA)
XLC  LC  LC  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ mirror diode
XLO  VGL LC  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ pulls I(LA) from VGL
XCGL VSS VGL cap_cmim w=26u l=26u                      $ 1 pF: the P switch drivers' rail and the loop's pole
CWGL VGL VSS 5f

* ---- quiet copies for the detectors' loads: their drains swing rail to rail, so their gates
* ---- get lines of their own and never kick D or PD
XQN  PQ  D   VSS VSS sg13_lv_nmos w=4u l=2u ng=1       $ a quarter unit from D into the load diode
XQP  PQ  PQ  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ diode of the detectors' loads (XDLB): a quarter of IIN/3 each
XCPQ VL  PQ  cap_cmim w=18u l=18u                      $ 0.5 pF: holds PQ against the loads' drain kicks
XQS  DQ  PD  VL  VL  sg13_lv_pmos w=8u l=2u ng=1       $ a quarter P unit into the second stages' diode
XQD  DQ  DQ  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ diode of the second stages' loads (XDS)
XCDQ VSS DQ  cap_cmim w=18u l=18u                      $ 0.5 pF: holds DQ against their drain kicks
CWPQ PQ  VSS 3f
CWDQ DQ  VSS 3f

* ---- stage 1: node N1, control G1 (high: the N starver drives N1), drives G2
XN1   YN1 D   VSS VSS sg13_lv_nmos w=16u l=2u ng=2   $ N starver: one unit, IIN/3
XSN1  N1  GN1 YN1 VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ N switch, gate at VGH when on: a cascode that holds YN at RN
XDNA1 YN1 G1 WN1 VL sg13_lv_pmos w=1u l=0.13u ng=1 $ dump to VL, opens at once when G rises
XDNB1 WN1 GD1 VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1 $ dump's second half, closes four gates after G falls (N switch off first)
XP1   YP1 PD  VL  VL  sg13_lv_pmos w=32u l=2u ng=4   $ P starver: one unit, IIN/3
XSP1  N1  GP1 YP1 VL sg13_lv_pmos w=4u l=0.5u ng=1 $ P switch, gate at VGL when on: holds YP at RP
XDPA1 YP1 G1 WP1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ dump to VSS, opens at once when G falls
XDPB1 WP1 GD1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ dump's second half, closes four gates after G rises (P switch off first)
XC1   VSS N1  cap_cmim w=31.15u l=31.15u             $ C/3 = 1.461 pF
XGBN1 GB1 G1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ GB = not G
XGBP1 GB1 G1 VL  VL  sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x N
XGNN1 GN1 GB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ N switch driver on VGH
XGNP1 GN1 GB1 VGH VGH sg13_lv_pmos w=1u l=0.13u ng=1 $ pulls GN to VGH; own well, so VGH down to ~0.2 V still turns it on
XGPP1 GP1 GB1 VL  VL  sg13_lv_pmos w=0.6u l=0.13u ng=1 $ P switch driver on VGL
XGPN1 GP1 GB1 VGL VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ pulls GP to VGL; long, so VGL up to ~0.45 V still turns it on
XGCN1 GC1 GB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ delay chain to GD: G delayed by four gates
XGCP1 GC1 GB1 VL  VL  sg13_lv_pmos w=0.3u l=0.13u ng=1
XGEN1 GE1 GC1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGEP1 GE1 GC1 VL  VL  sg13_lv_pmos w=0.3u l=0.13u ng=1
XGDN1 GD1 GE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XGDP1 GD1 GE1 VL  VL  sg13_lv_pmos w=0.6u l=0.13u ng=1
XDT1  T1  D   VSS VSS sg13_lv_nmos w=8u l=2u ng=1    $ detector tail 0.5 x the stage's current: its delay ~1/Is
XDA1  VL   N1 T1 VSS sg13_lv_nmos w=8u l=1u ng=2  $ pair on N1 against VM, weak inversion at 10 uA; takes the whole tail above VM
XDB1  B1  VR2 T1 VSS sg13_lv_nmos w=8u l=1u ng=2   $ equal to XDA1
XDLB1 B1  PQ  VL  VL  sg13_lv_pmos w=4u l=1u ng=1    $ load, half the tail: B flips where the pair balances
XDC1  O1  B1 VL VL sg13_lv_pmos w=1u l=0.5u ng=1   $ second stage: off while N1 is above VM
XDS1  O1  DQ  VSS VSS sg13_lv_nmos w=2u l=1u ng=1    $ its load, a quarter of the stage's current: bounded crowbar
XIN1  G2  O1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ G2 = not O: small, so its crowbar on O's edge stays small
XIP1  G2  O1 VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1 $ 2x N
XQN1  Q1  G2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ OUTP pre-buffer: G2 drives only this small gate
XQP1  Q1  G2 VL  VL  sg13_lv_pmos w=0.6u l=0.13u ng=1
CWN1  N1  VSS 3f
CWY1  YN1 VSS 2f
CWP1  YP1 VSS 2f
CWG1  G2  VSS 3f
CWB1  GB1 VSS 2f
CWGN1 GN1 VSS 2f
CWGP1 GP1 VSS 2f
CWO1  O1  VSS 1f
CWA1  B1  VSS 1f

* ---- stage 2: node N2, control G2 (high: the N starver drives N2), drives G3
XN2   YN2 D   VSS VSS sg13_lv_nmos w=16u l=2u ng=2  $ as XN1
XSN2  N2  GN2 YN2 VSS sg13_lv_nmos w=2u l=0.5u ng=1  $ as XSN1
XDNA2 YN2 G2 WN2 VL sg13_lv_pmos w=1u l=0.13u ng=1  $ as XDNA1
XDNB2 WN2 GD2 VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1  $ as XDNB1
XP2   YP2 PD  VL  VL  sg13_lv_pmos w=32u l=2u ng=4  $ as XP1
XSP2  N2  GP2 YP2 VL sg13_lv_pmos w=4u l=0.5u ng=1  $ as XSP1
XDPA2 YP2 G2 WP2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XDPA1
XDPB2 WP2 GD2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XDPB1
XC2   VSS N2  cap_cmim w=31.15u l=31.15u  $ as XC1
XGBN2 GB2 G2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as XGBN1
XGBP2 GB2 G2 VL  VL  sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as XGBP1
XGNN2 GN2 GB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as XGNN1
XGNP2 GN2 GB2 VGH VGH sg13_lv_pmos w=1u l=0.13u ng=1  $ as XGNP1
XGPP2 GP2 GB2 VL  VL  sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as XGPP1
XGPN2 GP2 GB2 VGL VSS sg13_lv_nmos w=1u l=0.5u ng=1  $ as XGPN1
XGCN2 GC2 GB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as XGCN1
XGCP2 GC2 GB2 VL  VL  sg13_lv_pmos w=0.3u l=0.13u ng=1
XGEN2 GE2 GC2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGEP2 GE2 GC2 VL  VL  sg13_lv_pmos w=0.3u l=0.13u ng=1
XGDN2 GD2 GE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XGDP2 GD2 GE2 VL  VL  sg13_lv_pmos w=0.6u l=0.13u ng=1
XDT2  T2  D   VSS VSS sg13_lv_nmos w=8u l=2u ng=1  $ as XDT1
XDA2  VL   N2 T2 VSS sg13_lv_nmos w=8u l=1u ng=2  $ as XDA1
XDB2  B2  VR2 T2 VSS sg13_lv_nmos w=8u l=1u ng=2  $ as XDB1
XDLB2 B2  PQ  VL  VL  sg13_lv_pmos w=4u l=1u ng=1  $ as XDLB1
XDC2  O2  B2 VL VL sg13_lv_pmos w=1u l=0.5u ng=1  $ as XDC1
XDS2  O2  DQ  VSS VSS sg13_lv_nmos w=2u l=1u ng=1  $ as XDS1
XIN2  G3  O2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XIN1
XIP2  G3  O2 VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1  $ as XIP1
XQN2  Q2  G3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as XQN1
XQP2  Q2  G3 VL  VL  sg13_lv_pmos w=0.6u l=0.13u ng=1
CWN2  N2  VSS 3f
CWY2  YN2 VSS 2f
CWP2  YP2 VSS 2f
CWG2  G3  VSS 3f
CWB2  GB2 VSS 2f
CWGN2 GN2 VSS 2f
CWGP2 GP2 VSS 2f
CWO2  O2  VSS 1f
CWA2  B2  VSS 1f

* ---- stage 3: node N3, control G3 (high: the N starver drives N3), drives G1
XN3   YN3 D   VSS VSS sg13_lv_nmos w=16u l=2u ng=2  $ as XN1
XSN3  N3  GN3 YN3 VSS sg13_lv_nmos w=2u l=0.5u ng=1  $ as XSN1
XDNA3 YN3 G3 WN3 VL sg13_lv_pmos w=1u l=0.13u ng=1  $ as XDNA1
XDNB3 WN3 GD3 VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1  $ as XDNB1
XP3   YP3 PD  VL  VL  sg13_lv_pmos w=32u l=2u ng=4  $ as XP1
XSP3  N3  GP3 YP3 VL sg13_lv_pmos w=4u l=0.5u ng=1  $ as XSP1
XDPA3 YP3 G3 WP3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XDPA1
XDPB3 WP3 GD3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XDPB1
XC3   VSS N3  cap_cmim w=31.15u l=31.15u  $ as XC1
XGBN3 GB3 G3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as XGBN1
XGBP3 GB3 G3 VL  VL  sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as XGBP1
XGNN3 GN3 GB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as XGNN1
XGNP3 GN3 GB3 VGH VGH sg13_lv_pmos w=1u l=0.13u ng=1  $ as XGNP1
XGPP3 GP3 GB3 VL  VL  sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as XGPP1
XGPN3 GP3 GB3 VGL VSS sg13_lv_nmos w=1u l=0.5u ng=1  $ as XGPN1
XGCN3 GC3 GB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as XGCN1
XGCP3 GC3 GB3 VL  VL  sg13_lv_pmos w=0.3u l=0.13u ng=1
XGEN3 GE3 GC3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGEP3 GE3 GC3 VL  VL  sg13_lv_pmos w=0.3u l=0.13u ng=1
XGDN3 GD3 GE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XGDP3 GD3 GE3 VL  VL  sg13_lv_pmos w=0.6u l=0.13u ng=1
XDT3  T3  D   VSS VSS sg13_lv_nmos w=8u l=2u ng=1  $ as XDT1
XDA3  VL   N3 T3 VSS sg13_lv_nmos w=8u l=1u ng=2  $ as XDA1
XDB3  B3  VR2 T3 VSS sg13_lv_nmos w=8u l=1u ng=2  $ as XDB1
XDLB3 B3  PQ  VL  VL  sg13_lv_pmos w=4u l=1u ng=1  $ as XDLB1
XDC3  O3  B3 VL VL sg13_lv_pmos w=1u l=0.5u ng=1  $ as XDC1
XDS3  O3  DQ  VSS VSS sg13_lv_nmos w=2u l=1u ng=1  $ as XDS1
XIN3  G1  O3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XIN1
XIP3  G1  O3 VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1  $ as XIP1
XQN3  Q3  G1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as XQN1
XQP3  Q3  G1 VL  VL  sg13_lv_pmos w=0.6u l=0.13u ng=1
CWN3  N3  VSS 3f
CWY3  YN3 VSS 2f
CWP3  YP3 VSS 2f
CWG3  G1  VSS 3f
CWB3  GB3 VSS 2f
CWGN3 GN3 VSS 2f
CWGP3 GP3 VSS 2f
CWO3  O3  VSS 1f
CWA3  B3  VSS 1f

* ---- outputs from stage 1: OUTP rises with N1, OUTN falls
XOPN OUTP Q1  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1    $ OUTP = G2 through two gates
XOPP OUTP Q1  VL  VL  sg13_lv_pmos w=2u l=0.13u ng=1    $ 2x N: a shifter input and ~10 fF of wire
XRN  R1   Q1  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ third gate towards OUTN
XRP  R1   Q1  VL  VL  sg13_lv_pmos w=0.6u l=0.13u ng=1
XONN OUTN R1  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1    $ OUTN = not G2 through three gates
XONP OUTN R1  VL  VL  sg13_lv_pmos w=2u l=0.13u ng=1
CWOP OUTP VSS 5f
CWON OUTN VSS 5f
CWQ  Q1   VSS 2f
CWR1 R1   VSS 1f
.ends pl_ring
