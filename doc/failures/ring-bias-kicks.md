# pl_ring: switching kicks on the shared bias nodes sped up the ramps

**Seen:** stage-by-stage breakdown of the ring at tt (characterisation deck, 6 periods,
1/2000 of a period a step): at 10 uA VCN, VCP, X and Z swung 20..60 mV at each switch
event and the P and N ramps ran 8 % and 2.6 % faster than C*dV/Is (5 % and 0.9 % at
1 uA): an error that grows with Is.

**Cause:** a starver's internal nodes collapse to its rail while its switch is off and
jump back at turn-on; the cascodes' gate-source capacitance (80 um2 a P cascode) and the
units' gate-drain capacitance kick the shared bias lines, and the reference cascode on
the same VCN line carried the kick into the IIN loop.

**Fix:** the references get their own, equal cascode biases (VCNR, VCPR) that no
starver touches; 3 pF on VCN, VCP, D and PD; cascodes cut to 2 (N) and 4 (P) um2 a unit;
bias diodes at 16x the cascodes' density. Ramps then run within 1 % of C*dV/Is at 1 and
10 uA (P 0.982/0.992, N 1.003/1.007). This removed an error that had partly hidden the
detector and inverter delays ("pl_ring: T*Is/(3*C*VL) not flat, non-scaling delay far over budget").
