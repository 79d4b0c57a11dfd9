* pl_pd: bench model of the on-chip photodiode (n-well cathode on p-substrate anode).
* Not a signoff cell: benches .include it. The anode is the substrate (node 0, VSS).
*   iph  photocurrent, flowing from the cathode to VSS (the diode sinks it)
*   cj   junction capacitance, 2 pF nominal; 5 pF is the stability stress case
* The dark-current diode gives IS = 1 pA at 27 C and follows the SPICE
* temperature law with EG = 1.12 eV and XTI = 3 (about 2 nA at 85 C). It also
* forward-biases when the cathode is driven below VSS, as a real junction does
* under light that the front end cannot source.
.subckt pl_pd CATHODE iph=100n cj=2p
Iph  CATHODE 0 DC {iph}
Cj   CATHODE 0 {cj}
Ddark 0 CATHODE pl_pd_dark
.model pl_pd_dark d (is=1e-12 n=1 eg=1.12 xti=3 tnom=27 rs=0 cjo=0)
.ends pl_pd
