# pl_amp: regulated-cascode loop under 45 degrees

## Seen

amp_loop at tt (`signoff sim signoff/pace_lumen.toml amp_loop --corner tt`), IOUT into
pl_ring's held input, pm_deg_rc against the locked row stability_amp (at least 45 deg).
The loop runs H -> M4 -> K -> MG -> GC -> MC -> H, with C2 from GC to K.

| attempt | MG, MP2 | C2 | in series with C2 | pm_deg_rc 20n / 200n / 2u, 2 pF | fc_khz_rc at 20 nA |
|---|---|---|---|---|---|
| 1 | Ib | 1.7 pF | none | 23.7 / -25.4 / -27.8 | 331 |
| 2 | Ib | 1.7 pF | rhigh 1.5 MOhm | 34.3 / - / - | 706 |
| 3 | Ib | 5 pF | rhigh 1.5 MOhm | 35.4 / - / - | 714 |
| 4 | Ib | 5 pF | rhigh 750 kOhm | 41.7 / 34.5 / 34.1 | 629 |
| 5 | 4 Ib (MG 4x wider) | 5 pF | rhigh 300 kOhm | 57.8 / 53.9 / 56.2 | 1450 |

Attempt 1 printed 383.7 / 334.6 / 332.2 deg: the unwrapped phase sat a turn away, and
amp_loop now takes pm in -180..180.

## Cause

K is a high-impedance node (M4's drain against the stacked Ib/2 sink), so a Miller
capacitor across MG is the only way to one dominant pole. With MG at Ib and M4 at Ib/2,
both in weak inversion, the right-half-plane zero of C2 (gm(MG)/C2) sits within a factor
of two of the crossover. A series resistor above 1/gm(MG) moves the zero into the left
half-plane, but above about 0.5/gm(M4) it also lets the loop gain through the resistor
stay near one at high frequency, which set the crossover at 0.6..0.7 MHz in attempts 2
to 4 whatever C2 was.

## Fix

Attempt 5: MG and its pull-up MP2 at 4 Ib put gm(MG) near 8 gm(M4), and 300 kOhm sits
between 1/gm(MG) and 1/gm(M4). pm_min_deg (both loops, 20 nA..2 uA, 2 and 5 pF) is
53.7 deg at tt, 55.6 at ff_hot; see the report for the other corners.
