# Rail start-up benches: operating points that do not converge

## Seen

    signoff sim signoff/pace_lumen.toml rail_startup --corner ss_cold
    ERROR: ngspice fell back on a transient operating point (post check)

    signoff sim signoff/pace_lumen.toml rail_dead --corner ss_cold
    ERROR: the run did not start from the dead state

The power-up run's initial operating point (VDD and VREF at 0 V) and the dead start's
operating point with VL, VA, G and GA held by .ic both failed gmin and source stepping
at ss_cold and fell back on ngspice's transient operating point.

## Cause

With every supply at zero, or with four nodes forced away from any solution, the
operating-point solver has no well-conditioned start. The transient fallback that
follows is not the state the bench means to start from.

## Fix

Both runs start with `uic`: the power-up from every node at 0 V (the circuit as it is
with VDD and VREF at zero), the dead start from VL and VA at 0 V, G and GA at VDD and
every other node at 0 V. No operating point is solved, so none can fall back. The
benches' post check still fails any run whose log shows the fallback.

## Shown fixed

    signoff sim signoff/pace_lumen.toml rail_startup --corner ss_cold
    signoff sim signoff/pace_lumen.toml rail_dead --corner ss_cold

figures in the report's table.
