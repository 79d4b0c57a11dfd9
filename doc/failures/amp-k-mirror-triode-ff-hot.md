# pl_amp: the regulated cascode's mirror diode below its vdsat at ff_hot

Symptom: `signoff sim signoff/pace_lumen.toml amp_op --corner ff_hot` (pl_amp on
pl_rail's VA and NB): `sat_min_mv_20n = -46.4`, `sat_min_mv_2u = -46.1` at XMK1
(row amp_sat_*, at least 50 mV); tt 57 mV, ss_cold 68/60 mV.

Cause: XMK1, the diode that mirrors M4's current (Ib/4, about 13 nA), was w=1u l=10u:
at 85 C on fast silicon its Vgs in weak inversion sits below the model's vdsat
(about 4 UT), so the diode and its 4x copy XMK2 run at different drain conditions.

Attempts (amp_op at tt / ss_cold / ff_hot, least margin at 20 nA; each run on a work
copy of the configuration whose pl_amp had the sizes of the attempt):
1. XMK1 w=0.3u l=20u, XMK2 four such units: 78 / 56 / -4.9 mV (still XMK1 at ff_hot).
2. w=0.15u l=20u: 60 / 40 / -17 mV (narrow-width effect works against it).
3. w=0.3u l=40u: 62 / 43 / 17 mV (ss_cold falls under 50 mV).

Kept: attempt 1, the best at tt and ss_cold. With the smaller K node the cascode
loop's phase margin fell to 48 deg (tt) and 45.1 deg (ff_hot); C2 went from 26u x 26u
to 34u x 34u (about 1.7 pF): amp_loop rc margins 60.1..61.7 deg at tt and
57.3..59.0 deg at ff_hot, settle_ok = 1.

Still open: ff_hot (-4.9 mV). A diode that stays above its vdsat at every corner
needs a higher current density in the K branch (more of Ib through M4) or a
level-shifted mirror; the rows amp_sat_20n and amp_sat_2u stay pending.
Not an amplifier fault: IOUT/(5 Iph) reads 1.12 at 20 nA at ff_hot because the
photodiode's dark current (about 2 nA at 85 C) is amplified with the signal; it is
constant and goes into the fitted offset (ratio_flat_pct 0.26 at ff_hot).
