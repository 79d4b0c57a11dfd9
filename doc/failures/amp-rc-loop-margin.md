# pl_amp: regulated-cascode loop under 45 degrees of phase margin

**Seen:** the first run of the amp_loop bench at tt (`signoff sim build/dev/amp_loop.toml
amp_loop --corner tt`, C2 = cap_cmim 18u x 18u, ~0.5 pF) gave the regulated-cascode loop
pm_deg_rc = 43.1 / 44.5 / 45.3 deg at Iph = 20 nA / 200 nA / 2 uA with Cpd = 2 pF and
42.9 / 44.7 / 45.3 deg with 5 pF, crossovers fc_khz_rc = 289..337 kHz. The budget in the
architecture's "Budgets" table (row "loops") is >= 45 deg at every point. The FVF loop
held (57..87 deg).

**Cause:** C2 alone sets the loop's dominant pole, so the crossover is ~4*gm(M4)/(2 pi C2)
(M4 and the MK1/MK2 mirror run at Ib/4, independent of Iph). The diode node K of MK1 has
its pole at ~0.36 MHz (gm of MK1 at ~12.5 nA against the gates of the 10 um long mirror):
the H-to-K transfer alone lags 39 deg at 290 kHz at both 20 nA and 2 uA, while the H node
(MC's source) lags only 0.3..6 deg there. With the crossover at ~0.8x K's pole, the margin
sat at 43..45 deg for every Iph and Cpd.

**Fix:** C2 = cap_cmim 26u x 26u (~1.0 pF) lowers the crossover to ~0.5x K's pole. The
same bench at tt then gave pm_deg_rc = 60.4..61.0 deg (fc_khz_rc = 170..199 kHz) at all
six points, FVF loop unchanged (56.7..87.5 deg), settle_ok = 1. Single-corner runs gave
pm_deg_rc >= 57.3 deg and pm_deg_fvf >= 55.3 deg at ss_cold, ss_hot, ff_cold and ff_hot.
C2 carries no DC current: the amp_op bench at tt prints the same figures as before
(sat_min_mv_20n = 55.06, sat_min_mv_2u = 55.22, ratio_flat_pct = 0.152, pd_move_mv = 0.64).
