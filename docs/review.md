# Review table: findings R1..R8 of the plan's design review

One row per finding: the bench that shows it, its figure, the budget (the project's
own row in `signoff/pace_lumen.toml`, at the architecture's budget) and the status
from the last runs. Figures are from `signoff sim signoff/pace_lumen.toml BENCH
--corner C` runs of the committed circuits unless another run is named; the whole
run (`signoff run signoff/pace_lumen.toml`, in CI) judges every corner, and what it
finds unmet stands on `signoff/pending`.

| finding | bench | figure (row) | budget | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| R1 ring's detector and non-scaling delay | ring | flat_pct (ring_flat) | <= 0.4 % | 0.367 (1) | 3.37 (1) | 3.46 (1) | met at tt; open at the corners (2.04 ss_hot, 0.71 ff_cold) |
| | ring | td_ns (ring_td) | <= 0.4 ns | -0.29 (1) | 5.90 (1) | -4.29 (1) | open: a negative figure fails a lone max; 3.42 ss_hot, -1.12 ff_cold |
| R2 1:5 ratio moving with current | amp_op | ratio_flat_pct (amp_ratio_flat) | <= 0.3 % | 0.145 | 0.084 (2) | 0.265 (2) | met |
| | gain | gain_20n / gain_200n / gain_2u | - | 4.982 / 4.993 / 4.998 (3) | | | printed |
| R3 amplifier bias window | amp_op | sat_min_mv_20n / _2u (amp_sat_*) | >= 50 mV | 78.4 / 72.9 | 56.0 / 52.4 (2) | -4.9 / -4.7 (2) | open at ff_hot (XMK1) |
| R4 rail bias window | rail | pass_margin_mv_1u / _40u | >= 50 mV | 321 / 173 | 279 / 147 | 427 / 270 | met |
| | rail | m1_margin_mv_1u / _40u | >= 50 mV | 379 / 388 | 308 / 316 | 451 / 460 | met |
| | rail_loop | pm_deg_40u (rail_pm_40u) | >= 45 deg | 54.9 | 67.1 | 42.3 | open at ff_hot |
| R5 over-range | overload | over_margin / clk4_margin (overload_over, overload_clk) | >= 1 | 1.75 / 1.16 (4) | void (4) | 1.97 / 0.73 (4) | met at tt; open at the corners |
| | amp_op | iout_clamp_ua_100u | ~15 uA | 17.97 | 10.7 (2) | 24.2 (2) | clamp spread too wide at ff_hot |
| | counter | case "FIN above clk/4" | 0 failures | 0 failures (make counter) | | | met |
| R6 ring bias nodes | bias_op | viin_100n (bias_viin_100n) | >= 0.25 V | 0.375 | 0.376 | 0.369 | met |
| | bias_op | vpd_100n (bias_vpd_100n) | >= 0.25 V | 0.272 | 0.375 | 0.163 | open at ff_hot |
| | bias_op | istn_100n / istn_10u | 0.998..1.002 | 0.997 / 0.983 | 0.979 / 0.945 | 0.939 / 0.992 | open |
| | bias_op | istp_100n / istp_10u | 0.998..1.002 | 0.999 / 0.976 | 0.998 / 0.917 | 0.988 / 0.989 | open |
| R7 rail ripple | rail | vl_ripple_pp_mv_2u / _6u / _20u | <= 2 mV | 0.26 / 0.44 / 1.02 | 0.33 / 0.53 / 1.22 | 0.21 / 0.36 / 0.82 | met |
| | rail | vl_mean_shift_mv_2u / _6u / _20u | <= 1 mV | 0.0004 / 0.001 / 0.002 | 0.0001 / 0.0015 / 0.0034 | 0.0001 / 0.0009 / 0.0009 | met |
| | ripple | shift_pct (supply_ripple) | <= 1 % | 0.0006 (4) | 0.020 (4) | 0.022 (4) | met at tt, ss_cold, ss_hot, ff_hot; not measured at ff_cold |
| R8 measurement traps | ripple | worst of four ripple start phases | - | in the bench | | | built |
| | points.ctl, lumen.post | kick, counted settle and periods, too few edges fail | - | in the benches and tests/test_lumen.py | | | built |
| | rail | load_reg_mv (rail_load_reg) | <= 2 mV | 0.105 | 0.095 | 0.097 | met |

Notes:
1. Ring: the whole sign-off run (`signoff run signoff/pace_lumen.toml` in `.ci/run`) on a
   clean clone of commit ba395c6 (docs/failures/ring-bow-attempts.md).
2. amp_op at ss_cold and ff_hot: the whole sign-off run (`signoff run
   signoff/pace_lumen.toml` in `.ci/run`) on a clean clone of commit ba395c6, whose
   pl_amp is the committed one (docs/failures/amp-k-mirror-triode-ff-hot.md).
3. gain at tt: `signoff sim signoff/pace_lumen.toml gain --corner tt --samples 0`.
4. The channel benches (transfer, supply, ripple, overload): the whole sign-off run
   (`signoff run signoff/pace_lumen.toml` in `.ci/run`) on a clean clone of commit
   f111b0e. At ss_cold FOUT stays at VDD at 0.93 and 2 uA (transfer; the overload run
   is void there), operating points fail at ff_cold and in overload at ss_hot
   (docs/failures/channel-op-ff-cold.md), and supply points stop at ss_cold and
   ff_hot (docs/failures/channel-timestep-too-small.md); those rows stand on the
   pending list.
