* pl_pd: bench model of the on-chip photodiode
.subckt pl_pd CATHODE iph=100n cj=2p
Iph  CATHODE 0 DC {iph}
Cj   CATHODE 0 {cj}
Ddark 0 CATHODE pl_pd_dark
.model pl_pd_dark d (is=1e-12 n=1 eg=1.12 xti=3 tnom=27 rs=0 cjo=0)
.ends pl_pd
