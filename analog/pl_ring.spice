* pl_ring: three-stage ring of steered N starvers with two timed nodes a stage, f = IIN / (3 C VL), C/2 a node
.subckt pl_ring VL VSS IIN OUTP OUTN

* ---- taps of VL
XQ1  VQ3 VQ3 VL  VL  sg13_lv_pmos w=1u l=1u ng=1     $ 3 VL/4, the mean of a timed ramp: four equal diodes
XQ2  VQM VQM VQ3 VQ3 sg13_lv_pmos w=1u l=1u ng=1     $ equal to XQ1
XQ3  VQ1 VQ1 VQM VQM sg13_lv_pmos w=1u l=1u ng=1     $ equal to XQ1
XQ4  VSS VSS VQ1 VQ1 sg13_lv_pmos w=1u l=1u ng=1     $ equal to XQ1
XU1  VT2 VT2 VL  VL  sg13_lv_pmos w=1u l=2u ng=1     $ VM = 2 VL/3 and VL/3 (the starvers' drain): three equal diodes
XU2  VT1 VT1 VT2 VT2 sg13_lv_pmos w=1u l=2u ng=1     $ equal to XU1
XU3  VSS VSS VT1 VT1 sg13_lv_pmos w=1u l=2u ng=1     $ equal to XU1
XCVM VSS VT2 cap_cmim w=37u l=37u                      $ 2 pF: holds VM against the detectors' gate kicks
XCQ3 VSS VQ3 cap_cmim w=13u l=13u                      $ 0.25 pF: a quiet target for OTN
XCT1 VSS VT1 cap_cmim w=13u l=13u                      $ 0.25 pF: a quiet target for OTH
* estimated wire loads, here and below: CW... to VSS on every net
CWVQ3 VQ3 VSS 2f
CWVQM VQM VSS 1f
CWVQ1 VQ1 VSS 1f
CWVT2 VT2 VSS 3f
CWVT1 VT1 VSS 2f

* ---- loop probes: 0 V in series with each loop's sensing gate, where bias_op injects
VKN IINS IIN dc 0 ac 0
VKH RNS  RN  dc 0 ac 0

* ---- N reference: IIN -> replica switch (VGH) -> RN -> three units on D
XMRS IIN VGH RN  VSS sg13_lv_nmos w=24u l=1u ng=3     $ three steering switches, on: RN sits where the starvers' drains sit
XMR1 RN  D   VSS VSS sg13_lv_nmos w=3u l=4u ng=1       $ unit, a starver's twin: W/L 0.75 keeps IIN/3 above its Vgs = 0 current at ff_hot
XMR2 RN  D   VSS VSS sg13_lv_nmos w=3u l=4u ng=1       $ unit
XMR3 RN  D   VSS VSS sg13_lv_nmos w=3u l=4u ng=1       $ unit
XCD  VSS D   cap_cmim w=37u l=37u                      $ 2 pF: holds D against the starvers' drain kicks
XCCN IIN D   cap_cmim w=37u l=37u                      $ 2 pF Miller compensation of the IIN loop
CWIIN  IIN  VSS 5f
CWIINS IINS VSS 1f
CWRN   RN   VSS 3f
CWRNS  RNS  VSS 1f
CWD    D    VSS 8f

* ---- OTN: holds IIN at 3 VL/4 by driving D
XNT  TN  D   VSS VSS sg13_lv_nmos w=0.45u l=4u ng=1    $ tail 0.05 IIN: gm follows the loop's other pole
XNF  TN  VT2 VSS VSS sg13_lv_nmos w=0.15u l=80u ng=1   $ start-up tail, a few nA: without it D at 0 with IIN on its clamp is a DC state
XNA  NA  VQ3 TN  VSS sg13_lv_nmos w=4u l=2u ng=1       $ pair, weak inversion, long
XNB  NB  IINS TN VSS sg13_lv_nmos w=4u l=2u ng=1       $ equal to XNA
XNLA NA  NA  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ diode load
XNLB NB  NB  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ diode load
XNOB D   NB  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ pushes I(NB) onto D
XNOA NC  NA  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ copies I(NA)
XNC  NC  NC  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ mirror diode
XNO  D   NC  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ pulls I(NA) from D
CWTN  TN  VSS 1f
CWNA  NA  VSS 1f
CWNB  NB  VSS 1f
CWNC  NC  VSS 1f

* ---- OTH: holds RN at VL/3 by driving VGH, the on level of the steering switches
* The steering switch is the starver's cascode: at VGH it holds every starver's drain where
* RN sits, so the starvers copy the reference units at their own drain voltage.
XHTN HT  D   VSS VSS sg13_lv_nmos w=0.9u l=4u ng=1     $ 0.1 IIN from D
XHTD HT  HT  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ its mirror diode
XHT  TH  HT  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ tail 0.1 IIN: alive whenever D is
XHA  HA  VT1 TH  TH  sg13_lv_pmos w=4u l=2u ng=1       $ pair at ~0.25 V common mode, own well
XHB  HB  RNS TH  TH  sg13_lv_pmos w=4u l=2u ng=1       $ equal to XHA
XHLA HA  HA  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ diode load
XHLB HB  HB  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ diode load
XHOA VGH HA  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ pulls I(HA) from VGH
XHOB HC  HB  VSS VSS sg13_lv_nmos w=2u l=1u ng=1       $ copies I(HB)
XHC  HC  HC  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ mirror diode
XHO  VGH HC  VL  VL  sg13_lv_pmos w=4u l=1u ng=1       $ pushes I(HB) onto VGH: RN up, VGH down
XCGH VSS VGH cap_cmim w=55u l=55u                      $ the switch drivers' rail and the loop's pole: holds VGH against the switches' gate charge
CWHT  HT  VSS 1f
CWTH  TH  VSS 1f
CWHA  HA  VSS 1f
CWHB  HB  VSS 1f
CWHC  HC  VSS 1f
CWVGH VGH VSS 10f

* ---- detector loads: a PMOS line at IIN/24 a load
XQN  PQ  D   VSS VSS sg13_lv_nmos w=0.75u l=4u ng=1    $ a quarter unit: IIN/12 into the diode
XQP  PQ  PQ  VL  VL  sg13_lv_pmos w=2u l=1u ng=1       $ twice a load
XCPQ VL  PQ  cap_cmim w=18u l=18u                      $ 0.5 pF: holds PQ against the loads' drain kicks
CWPQ PQ  VSS 3f

* ---- precharge sources: a PMOS line at IIN a source
XRN  PR  D   VSS VSS sg13_lv_nmos w=0.75u l=4u ng=1    $ a quarter unit: IIN/12 into the diode
XRP  PR  PR  VL  VL  sg13_lv_pmos w=1u l=0.5u ng=1     $ a twelfth of a source
XCPR VL  PR  cap_cmim w=18u l=18u                      $ 0.5 pF: holds PR against the sources' drain kicks
CWPR PR  VSS 3f

* ---- stage 1: nodes N1 and M1, inputs P3 / Q3 (stage 3's latch crossed: the ring's one inversion)
* The starver is never off: it is steered onto N1 while P3 is high and onto M1 while Q3 is high,
* and the idle node refills to VL from a source of IIN. The timed node ramps from VL to
* VM = 2 VL/3, where its detector sets (N) or resets (M) the NAND latch Q1 / P1, which
* drives stage 2 break-before-make. A period holds six ramps of C/2 over VL/3 at IIN/3,
* so T = 3 C VL / IIN.
XS1   Y1  D   VSS VSS sg13_lv_nmos w=3u l=4u ng=1   $ starver: one unit, IIN/3, never off
XSA1  N1  GA1 Y1  VSS sg13_lv_nmos w=8u l=1u ng=1   $ steers onto N; at VGH it holds Y at RN, 0.25..0.26 V under a node at VM (bias_op, tt); long for a low Vt
XSB1  M1  GB1 Y1  VSS sg13_lv_nmos w=8u l=1u ng=1   $ steers onto M
XGAN1 GA1 Q3  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ GA = not P, on the VGH rail: rises after P falls
XGAP1 GA1 Q3  VGH VGH sg13_lv_pmos w=1u l=0.13u ng=1   $ own well on VGH
XGBN1 GB1 P3  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ GB = not Q
XGBP1 GB1 P3  VGH VGH sg13_lv_pmos w=1u l=0.13u ng=1
XPA1  EA1 PR  VL  VL  sg13_lv_pmos w=12u l=0.5u ng=1   $ refill source, IIN: a node refills in a third of its idle time
XPB1  FA1 P3  EA1 VL  sg13_lv_pmos w=2u l=0.5u ng=1   $ refill switch of N, on while Q is low: three in series against leakage at ff_hot
XPE1  GN1 P3  FA1 VL  sg13_lv_pmos w=2u l=0.5u ng=1
XPG1  N1  P3  GN1 VL  sg13_lv_pmos w=2u l=0.5u ng=1
XPC1  EB1 PR  VL  VL  sg13_lv_pmos w=12u l=0.5u ng=1
XPD1  FB1 Q3  EB1 VL  sg13_lv_pmos w=2u l=0.5u ng=1   $ refill switch of M, on while P is low
XPF1  GM1 Q3  FB1 VL  sg13_lv_pmos w=2u l=0.5u ng=1
XPH1  M1  Q3  GM1 VL  sg13_lv_pmos w=2u l=0.5u ng=1
XCA1  VSS N1  cap_cmim w=38.17u l=38.17u   $ C/2 = 2.19 pF
XCB1  VSS M1  cap_cmim w=38.17u l=38.17u   $ C/2 = 2.19 pF
XDT1  TA1 D   VSS VSS sg13_lv_nmos w=0.75u l=4u ng=1   $ detector tail IIN/12: its delay scales as 1/Is
XDA1  VL  N1  TA1 VSS sg13_lv_nmos w=4u l=1u ng=1   $ pair on N against VM = 2 VL/3, where an NMOS pair has room at ss_cold
XDR1  SN1 VT2 TA1 VSS sg13_lv_nmos w=4u l=1u ng=1   $ takes the tail once N is below VM: SN falls
XDL1  SN1 PQ  VL  VL  sg13_lv_pmos w=1u l=1u ng=1   $ load, half the tail
XDU1  TB1 D   VSS VSS sg13_lv_nmos w=0.75u l=4u ng=1   $ the same for M
XDB1  VL  M1  TB1 VSS sg13_lv_nmos w=4u l=1u ng=1
XDS1  SM1 VT2 TB1 VSS sg13_lv_nmos w=4u l=1u ng=1
XDM1  SM1 PQ  VL  VL  sg13_lv_pmos w=1u l=1u ng=1
XLA1  Q1  SN1 VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1   $ Q = NAND(SN, P): rises first on a set
XLB1  Q1  P1  VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1
XLC1  Q1  SN1 EQ1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLD1  EQ1 P1  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLE1  P1  SM1 VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1   $ P = NAND(SM, Q): rises first on a reset
XLF1  P1  Q1  VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1
XLG1  P1  SM1 EP1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLH1  EP1 Q1  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
CWN1   N1   VSS 3f
CWM1   M1   VSS 3f
CWY1   Y1   VSS 3f
CWGA1  GA1  VSS 3f
CWGB1  GB1  VSS 3f
CWEA1  EA1  VSS 1f
CWEB1  EB1  VSS 1f
CWFA1  FA1  VSS 1f
CWFB1  FB1  VSS 1f
CWGN1  GN1  VSS 1f
CWGM1  GM1  VSS 1f
CWTA1  TA1  VSS 1f
CWTB1  TB1  VSS 1f
CWSN1  SN1  VSS 1f
CWSM1  SM1  VSS 1f
CWEQ1  EQ1  VSS 1f
CWEP1  EP1  VSS 1f
CWQ1   Q1   VSS 3f
CWP1   P1   VSS 3f

* ---- stage 2: nodes N2 and M2, inputs Q1 / P1, latch out Q2 / P2
XS2   Y2  D   VSS VSS sg13_lv_nmos w=3u l=4u ng=1
XSA2  N2  GA2 Y2  VSS sg13_lv_nmos w=8u l=1u ng=1
XSB2  M2  GB2 Y2  VSS sg13_lv_nmos w=8u l=1u ng=1
XGAN2 GA2 P1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XGAP2 GA2 P1  VGH VGH sg13_lv_pmos w=1u l=0.13u ng=1
XGBN2 GB2 Q1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XGBP2 GB2 Q1  VGH VGH sg13_lv_pmos w=1u l=0.13u ng=1
XPA2  EA2 PR  VL  VL  sg13_lv_pmos w=12u l=0.5u ng=1
XPB2  FA2 Q1  EA2 VL  sg13_lv_pmos w=2u l=0.5u ng=1
XPE2  GN2 Q1  FA2 VL  sg13_lv_pmos w=2u l=0.5u ng=1
XPG2  N2  Q1  GN2 VL  sg13_lv_pmos w=2u l=0.5u ng=1
XPC2  EB2 PR  VL  VL  sg13_lv_pmos w=12u l=0.5u ng=1
XPD2  FB2 P1  EB2 VL  sg13_lv_pmos w=2u l=0.5u ng=1
XPF2  GM2 P1  FB2 VL  sg13_lv_pmos w=2u l=0.5u ng=1
XPH2  M2  P1  GM2 VL  sg13_lv_pmos w=2u l=0.5u ng=1
XCA2  VSS N2  cap_cmim w=38.17u l=38.17u
XCB2  VSS M2  cap_cmim w=38.17u l=38.17u
XDT2  TA2 D   VSS VSS sg13_lv_nmos w=0.75u l=4u ng=1
XDA2  VL  N2  TA2 VSS sg13_lv_nmos w=4u l=1u ng=1
XDR2  SN2 VT2 TA2 VSS sg13_lv_nmos w=4u l=1u ng=1
XDL2  SN2 PQ  VL  VL  sg13_lv_pmos w=1u l=1u ng=1
XDU2  TB2 D   VSS VSS sg13_lv_nmos w=0.75u l=4u ng=1
XDB2  VL  M2  TB2 VSS sg13_lv_nmos w=4u l=1u ng=1
XDS2  SM2 VT2 TB2 VSS sg13_lv_nmos w=4u l=1u ng=1
XDM2  SM2 PQ  VL  VL  sg13_lv_pmos w=1u l=1u ng=1
XLA2  Q2  SN2 VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1
XLB2  Q2  P2  VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1
XLC2  Q2  SN2 EQ2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLD2  EQ2 P2  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLE2  P2  SM2 VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1
XLF2  P2  Q2  VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1
XLG2  P2  SM2 EP2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLH2  EP2 Q2  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
CWN2   N2   VSS 3f
CWM2   M2   VSS 3f
CWY2   Y2   VSS 3f
CWGA2  GA2  VSS 3f
CWGB2  GB2  VSS 3f
CWEA2  EA2  VSS 1f
CWEB2  EB2  VSS 1f
CWFA2  FA2  VSS 1f
CWFB2  FB2  VSS 1f
CWGN2  GN2  VSS 1f
CWGM2  GM2  VSS 1f
CWTA2  TA2  VSS 1f
CWTB2  TB2  VSS 1f
CWSN2  SN2  VSS 1f
CWSM2  SM2  VSS 1f
CWEQ2  EQ2  VSS 1f
CWEP2  EP2  VSS 1f
CWQ2   Q2   VSS 3f
CWP2   P2   VSS 3f

* ---- stage 3: nodes N3 and M3, inputs Q2 / P2, latch out Q3 / P3
XS3   Y3  D   VSS VSS sg13_lv_nmos w=3u l=4u ng=1
XSA3  N3  GA3 Y3  VSS sg13_lv_nmos w=8u l=1u ng=1
XSB3  M3  GB3 Y3  VSS sg13_lv_nmos w=8u l=1u ng=1
XGAN3 GA3 P2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XGAP3 GA3 P2  VGH VGH sg13_lv_pmos w=1u l=0.13u ng=1
XGBN3 GB3 Q2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XGBP3 GB3 Q2  VGH VGH sg13_lv_pmos w=1u l=0.13u ng=1
XPA3  EA3 PR  VL  VL  sg13_lv_pmos w=12u l=0.5u ng=1
XPB3  FA3 Q2  EA3 VL  sg13_lv_pmos w=2u l=0.5u ng=1
XPE3  GN3 Q2  FA3 VL  sg13_lv_pmos w=2u l=0.5u ng=1
XPG3  N3  Q2  GN3 VL  sg13_lv_pmos w=2u l=0.5u ng=1
XPC3  EB3 PR  VL  VL  sg13_lv_pmos w=12u l=0.5u ng=1
XPD3  FB3 P2  EB3 VL  sg13_lv_pmos w=2u l=0.5u ng=1
XPF3  GM3 P2  FB3 VL  sg13_lv_pmos w=2u l=0.5u ng=1
XPH3  M3  P2  GM3 VL  sg13_lv_pmos w=2u l=0.5u ng=1
XCA3  VSS N3  cap_cmim w=38.17u l=38.17u
XCB3  VSS M3  cap_cmim w=38.17u l=38.17u
XDT3  TA3 D   VSS VSS sg13_lv_nmos w=0.75u l=4u ng=1
XDA3  VL  N3  TA3 VSS sg13_lv_nmos w=4u l=1u ng=1
XDR3  SN3 VT2 TA3 VSS sg13_lv_nmos w=4u l=1u ng=1
XDL3  SN3 PQ  VL  VL  sg13_lv_pmos w=1u l=1u ng=1
XDU3  TB3 D   VSS VSS sg13_lv_nmos w=0.75u l=4u ng=1
XDB3  VL  M3  TB3 VSS sg13_lv_nmos w=4u l=1u ng=1
XDS3  SM3 VT2 TB3 VSS sg13_lv_nmos w=4u l=1u ng=1
XDM3  SM3 PQ  VL  VL  sg13_lv_pmos w=1u l=1u ng=1
XLA3  Q3  SN3 VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1
XLB3  Q3  P3  VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1
XLC3  Q3  SN3 EQ3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLD3  EQ3 P3  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLE3  P3  SM3 VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1
XLF3  P3  Q3  VL  VL  sg13_lv_pmos w=1u l=0.13u ng=1
XLG3  P3  SM3 EP3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLH3  EP3 Q3  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
CWN3   N3   VSS 3f
CWM3   M3   VSS 3f
CWY3   Y3   VSS 3f
CWGA3  GA3  VSS 3f
CWGB3  GB3  VSS 3f
CWEA3  EA3  VSS 1f
CWEB3  EB3  VSS 1f
CWFA3  FA3  VSS 1f
CWFB3  FB3  VSS 1f
CWGN3  GN3  VSS 1f
CWGM3  GM3  VSS 1f
CWTA3  TA3  VSS 1f
CWTB3  TB3  VSS 1f
CWSN3  SN3  VSS 1f
CWSM3  SM3  VSS 1f
CWEQ3  EQ3  VSS 1f
CWEP3  EP3  VSS 1f
CWQ3   Q3   VSS 3f
CWP3   P3   VSS 3f

* ---- outputs from stage 1's latch: OUTP follows Q1, OUTN follows P1
XOAN QO   Q1  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ small first inverters: little load on the latch
XOAP QO   Q1  VL  VL  sg13_lv_pmos w=0.6u l=0.13u ng=1
XOPN OUTP QO  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1    $ a shifter input and ~10 fF of wire
XOPP OUTP QO  VL  VL  sg13_lv_pmos w=2u l=0.13u ng=1
XOBN PO   P1  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XOBP PO   P1  VL  VL  sg13_lv_pmos w=0.6u l=0.13u ng=1
XONN OUTN PO  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XONP OUTN PO  VL  VL  sg13_lv_pmos w=2u l=0.13u ng=1
CWQO   QO   VSS 1f
CWPO   PO   VSS 1f
CWOUTP OUTP VSS 5f
CWOUTN OUTN VSS 5f
.ends pl_ring
