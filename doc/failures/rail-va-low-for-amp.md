# VA too low for the amplifier's output cascode

Symptom: with pl_amp fed from pl_rail's own VA and NB (in place of an ideal 1.0 V),
`signoff sim build/dev/ampr.toml amp_op --corner tt` gave `sat_min_mv_2u = 35.1`
(limit of the project's row amp_sat_2u: 50 mV), at XCK, the cascode under the
regulated cascode's mirror. VA was 0.898 V (rail bench: `va_v = 0.899`).

Cause: pl_amp was sized on an ideal VA of 1.0 V, the architecture's value, while
the rail's second follower set VA = VL - Vgs(MF) + Vsg(M1A) with a wide M1A
(w=4u l=1u), about 0.1 V short. Every amplifier node follows VA down (X, H, and GC
= H - Vsg(MC)), and XCK's drain (GC) is the first to run into its source side.
The ideal-VA bench could not show it.

Fix: M1A narrowed to w=1u l=1u; its larger Vsg lifts VA to 0.994 V
(rail bench at tt: `va_v = 0.994`; VL figures unchanged; rail_loop VA margins
84.2 and 72.7 deg). amp_op and amp_loop now feed pl_amp from pl_rail at the
corner's supply. amp_op at tt: `sat_min_mv_2u = 57.1`, `sat_min_mv_20n = 57.0`,
and 57.1 mV with VA moved by -50 mV and +50 mV.
