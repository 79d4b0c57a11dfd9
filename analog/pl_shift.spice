* pl_shift: level shifter from the ring outputs (0..VL) to FOUT on VDD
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
