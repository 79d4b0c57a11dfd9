* pl_shift: level shifter from the ring's complementary outputs (0..VL, VL = 0.75 V)
* to the core rail (0..VDD, 1.14..1.32 V), FOUT = OUT in phase with INP.
*
* How: a cross-coupled PMOS pair (MP1, MP2) on VDD with NMOS pull-downs (MN1 on INP,
* MN2 on INN). INP high: MN1 pulls A low against MP1, A turns MP2 on, B rises and
* turns MP1 off; the pair latches with no static current. INN high does the mirror
* image. B is in phase with INP; two inverters on VDD (MI1, MI2) buffer B to OUT.
*
* Sizing: the NMOS inputs see only VL = 0.75 V on their gates, while the PMOS they
* fight see the whole VDD. At ss -40 C, 1.14 V an NMOS w=0.6u l=0.3u carries ~35 uA
* at Vgs = 0.75 V (the most per um of width: the halo gives l=0.13u a Vth of 0.53 V
* there, l=0.3u 0.42 V), and a PMOS w=0.15u l=1u carries ~5 uA at Vsg = VDD: a
* pull-down 7x the pull-up at the worst corner. The weak PMOS also bound the crowbar
* charge while the pair flips (~5 uA for ~1 ns). Node A carries a gate load equal to
* the buffer's first stage on B (MDN, MDP), so both latch nodes see the same capacitance.
* Current: leakage when static; at 1 MHz the 20 fF load (~25 nA), the pair's
* crowbar and the buffers' short-circuit charge, well below 1 uA.
.subckt pl_shift VDD VSS INP INN OUT

* ---- latch: cross-coupled PMOS loads, NMOS inputs on VL-level gates ----
XMN1 A   INP VSS VSS sg13_lv_nmos w=0.6u  l=0.3u ng=1  $ pull-down: 7x MP1 at 0.75 V gate, ss -40 C; l=0.3u: most current per um at 0.75 V, off current ~0.1 nA typ
XMN2 B   INN VSS VSS sg13_lv_nmos w=0.6u  l=0.3u ng=1  $ same as MN1 (symmetric latch)
XMP1 A   B   VDD VDD sg13_lv_pmos w=0.15u l=1u   ng=1  $ weak load: ~5 uA at Vsg = VDD, so MN1 overpowers it at the slow corner
XMP2 B   A   VDD VDD sg13_lv_pmos w=0.15u l=1u   ng=1  $ same as MP1

* ---- buffer on VDD: B -> BN -> OUT ----
XMI1N BN B  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ first stage minimum size: small load on B, small short-circuit current on B's slow rise
XMI1P BN B  VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ 2x the NMOS for a mid-rail threshold
XMI2N OUT BN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ drives ~20 fF plus a digital input in well under 1 ns
XMI2P OUT BN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1  $ 2x the NMOS for balanced edges

* ---- dummy gate load on A, equal to the first buffer stage on B ----
XMDN VSS A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1   $ gate capacitance equal to MI1N
XMDP VDD A VDD VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ gate capacitance equal to MI1P

.ends pl_shift
