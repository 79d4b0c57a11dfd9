# pl_ring: an NMOS detector pair at VL/2 has no tail headroom

**Seen:** dev waveform run of the two-node ring at tt, 10 uA, ideal VL (`signoff sim
build/dev/dev.toml wave --corner tt`, /tmp/ring/w4): with the pair at w=2u l=0.13u and
its reference at VL/2, the detector output SN1 fell only to 0.674 V after N1 crossed
VL/2, so the latch never set and the ring stopped after one ramp.

**Cause:** a short NMOS has a threshold near 0.46 V at tt (0.53 V at ss_cold), above
VL/2, so the tail node has to sit below VSS; at l=0.5u the threshold at ss_cold (0.38 V)
still leaves the tail device no drain voltage.

**Fix:** VM moved to 2 VL/3 (a ramp from VL to 2 VL/3, C/2 a node so that f stays at
IIN / (3 C VL)) and the pair to w=4u l=1u: the tail node sits near 0.2 V at ss_cold.
The starver's end-of-ramp drain room grows with it (node at 0.5 V, drain at VL/3).
