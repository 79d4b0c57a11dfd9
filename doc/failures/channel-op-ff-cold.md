# Channel operating point fails at ff_cold

Symptom: at ff_cold (fast silicon, -40 C) the channel benches' operating point does
not converge at some points: dynamic gmin stepping, true gmin stepping and source
stepping all fail, then "Transient op failed, timestep too small" (supply at
VDD = 1.14 V, every point of ripple; `signoff sim` of a copy of
signoff/pace_lumen.toml, supply and ripple at ff_cold). The run is void, so
supply_dc and supply_ripple are not measured at ff_cold.

Runs (a scratch deck: the channel fixture and `op` alone at ff_cold, VDD 1.14 V):
itl1 = 1000 with 100 gmin and source steps: fails; method = gear: fails; gmin = 1e-10:
source stepping converges. A gmin of 1e-10 S across the junctions leaks about 80 pA
at the photodiode node (0.4 % of 20 nA), so it is no fix for the product's benches.

Cause (not yet shown): the benches' .nodeset values come from a converged operating
point at tt; at ff_cold the rails and the ring's bias loops sit elsewhere, and the
nodesets may hold the first iterations away from the solution.

Open, for the corners issue: nodesets per corner or a start-up that the operating
point can follow (the rails' and the ring's bias loops from a defined state).
