# pl_amp: M2 under its saturation margin at ss_cold

## Seen

`signoff sim signoff/pl_amp.toml amp_op --corner ss_cold`: sat_min_mv_2u = 49.72 at XM2
(row amp_sat_2u, at least 50 mV), x_va_mv_2u = -137.0 mV.

## Cause

M1 went from w=12u ng=4 to w=4u ng=2 so that X sits at most 0.21 V below VA at the hot
corners (0.242 V at ff_hot and 0.232 V at ss_hot before). VA - X = Vsg(MA) - Vsg(M1) is
proportional to temperature, so the same step lowers it to 0.137 V at ss_cold, where M2's
vdsat is 87 mV at 2 uA.

| M1 | VA - X at ss_cold / tt / ss_hot / ff_hot (V) | least margin at 2 uA, ss_cold |
|---|---|---|
| w=12u ng=4 | no op / 0.208 / 0.232 / 0.242 | no op |
| w=4u ng=2 | 0.137 / 0.172 / 0.188 / 0.199 | 49.7 mV (XM2) |
| w=4.6u ng=2 | 0.140 / 0.176 / 0.194 / 0.204 | 53.1 mV (XM2) |

## Fix

M1 at w=4.6u (M4 and MD scaled with it). The window is narrow: at ss_cold M2 keeps 3 mV
over the 50 mV rule and at ff_hot X sits 6 mV inside the 0.21 V bound. A wider window
needs less temperature slope in VA - X (MA nearer weak inversion, or a short-channel MA
whose threshold difference to M1 falls with temperature).
