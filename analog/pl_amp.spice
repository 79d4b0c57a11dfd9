* pl_amp: photocurrent amplifier, IOUT = 5 x I(IPD) with IPD held 0.14..0.20 V below VA, IOUT clamped at 13..16 uA
.subckt pl_amp VA VSS IPD NB IOUT
* the CW* capacitors to VSS are estimated wire loads of the undrawn block

* bias: cascode gate NC, PMOS bias PB (Ib from VA), follower gate VG1
XNP0 P0S NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1      ; two Ib units in series, no cascode: NC needs no start-up
XNP1 PB0 NB P0S VSS sg13_lv_nmos w=1u l=4u ng=1      ; and NC does not follow VA
XMP0 PB0 PB0 VA VA sg13_lv_pmos w=4u l=40u ng=1      ; Ib/2 copy for NC
XMPC NC PB0 VA VA sg13_lv_pmos w=8u l=40u ng=1       ; Ib into the NC diode
XMNC NC NC VSS VSS sg13_lv_nmos w=0.3u l=20u ng=1    ; narrow long diode: cascoded units sit at ~0.2 V
XNPB PBD NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XCPB PB NC PBD VSS sg13_lv_nmos w=12u l=2u ng=1
XMPB PB PB VA VA sg13_lv_pmos w=8u l=40u ng=1        ; 40 um long for low gds of its copies
XNA VGD NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XCA VG1 NC VGD VSS sg13_lv_nmos w=12u l=2u ng=1
XMA VG1 VG1 VA VA sg13_lv_pmos w=0.5u l=10u ng=1     ; dense diode: VA - X = Vsg(MA) - Vsg(M1), 0.14 V at ss_cold to 0.20 V at ff_hot
CWB1 NC VSS 3f
CWB2 PB VSS 4f
CWB3 VG1 VSS 4f

* flipped-voltage follower on X = IPD
XM1 Y VG1 IPD IPD sg13_lv_pmos w=4.6u l=2u ng=2       ; I1 = Y sink - I(MP) ~ 1.1 Ib = Ib + I(M4)/5: IOUT offset 1..7 nA; weak inversion, own well at X
XNY1 YS1 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1      ; Y sink: four stacks of two Ib units, ~2 Ib
XNY2 Y NB YS1 VSS sg13_lv_nmos w=1u l=4u ng=1        ; stacked: I(M1) hardly follows V(Y)
XNY3 YS2 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XNY4 Y NB YS2 VSS sg13_lv_nmos w=1u l=4u ng=1
XNY5 YS3 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XNY6 Y NB YS3 VSS sg13_lv_nmos w=1u l=4u ng=1
XNY7 YS4 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XNY8 Y NB YS4 VSS sg13_lv_nmos w=1u l=4u ng=1
XMF GP NC Y VSS sg13_lv_nmos w=8u l=4u ng=1          ; fold and Y cascode; long, so Y ignores the swing of GP
XMP GP PB VA VA sg13_lv_pmos w=6.2u l=40u ng=1       ; 0.78 Ib pull-up on GP: I(M1) ~ 1.1 Ib against the stacked Y sink
XM2 IPD GP VA VA sg13_lv_pmos w=80u l=2.5u ng=2        ; unit of 200 um2, moderate inversion at 1 uA
XC1 GP IPD cap_cmim w=52u l=52u                      ; Miller, ~4 pF
CWX IPD VSS 5f
CWY Y VSS 3f
CWGP GP VSS 5f

* M3 = 5 x M2, separate units
XM3A H GP VA VA sg13_lv_pmos w=80u l=2.5u ng=2
XM3B H GP VA VA sg13_lv_pmos w=80u l=2.5u ng=2
XM3C H GP VA VA sg13_lv_pmos w=80u l=2.5u ng=2
XM3D H GP VA VA sg13_lv_pmos w=80u l=2.5u ng=2
XM3E H GP VA VA sg13_lv_pmos w=80u l=2.5u ng=2
CWH H VSS 5f

* 5 Ib sink on H, each unit under its own cascode
XNH1 HB1 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XCH1 H NC HB1 VSS sg13_lv_nmos w=12u l=2u ng=1
XNH2 HB2 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XCH2 H NC HB2 VSS sg13_lv_nmos w=12u l=2u ng=1
XNH3 HB3 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XCH3 H NC HB3 VSS sg13_lv_nmos w=12u l=2u ng=1
XNH4 HB4 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XCH4 H NC HB4 VSS sg13_lv_nmos w=12u l=2u ng=1
XNH5 HB5 NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XCH5 H NC HB5 VSS sg13_lv_nmos w=12u l=2u ng=1

* regulated cascode holding H at V(X)
XM4 K VG1 H H sg13_lv_pmos w=2.13u l=2u ng=1         ; M1's density at Ib/2: H = X
XNKA KS NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1       ; two Ib units in series fix I(M4) near Ib/2
XNKB K NB KS VSS sg13_lv_nmos w=1u l=4u ng=1         ; the upper one keeps V(K) off the lower one
XMG GC K VSS VSS sg13_lv_nmos w=1.2u l=20u ng=1      ; gain stage at 4 Ib: gm(MG) ~ 8 gm(M4), so C2 and RZ have a window
XMP2 GC PB VA VA sg13_lv_pmos w=32u l=40u ng=1       ; 4 Ib pull-up on GC
XMC IOUT GC H H sg13_lv_pmos w=80u l=0.5u ng=16      ; output cascode
XC2 GC KZ cap_cmim w=58u l=58u                       ; ~5 pF Miller, dominant pole of the cascode loop
XRZ KZ K VSS rhigh w=0.5u l=11u b=9                  ; ~300 kOhm: above 1/gm(MG), so C2's zero is in the left half-plane; well below 1/gm(M4)
CWK K VSS 2f
CWGC GC VSS 3f
CWO IOUT VSS 5f

* clamp: a replica of the M2 unit into RW; MD opens into Y once W passes X
XMS W GP VA VA sg13_lv_pmos w=80u l=2.5u ng=2        ; replica of the M2 unit: I(MS) = I(M2)
XRW W VSS VSS rppd w=0.5u l=54u b=9                 ; ~280 kOhm, folded ten times: W reaches X at IOUT 13..16 uA
XMD Y VG1 W VA sg13_lv_pmos w=4.6u l=2u ng=2         ; copy of M1, well on VA: with W near VSS a well on W would take current from Y
CWW W VSS 3f

* IPD hold: MH sources the excess photocurrent once X falls ~0.4 V below VA
XMU VH IPD VA VA sg13_lv_pmos w=0.5u l=8u ng=1       ; off at VA - X <= 0.2 V, on Ib at ~0.4 V
XNVH VH NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1       ; holds VH at VSS in normal work
XMH VA VH IPD VSS sg13_lv_nmos w=50u l=0.5u ng=10    ; 100 uA with VH at VA, IPD above 0.3 V
CWVH VH VSS 2f

.ends pl_amp
