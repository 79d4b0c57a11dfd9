# pl_amp: regulated-cascode loop under 45 degrees

## Seen

amp_loop at tt (`signoff sim signoff/pace_lumen.toml amp_loop --corner tt`), IOUT into
pl_ring's held input, pm_deg_rc against the locked row stability_amp (at least 45 deg).
The loop runs H -> M4 -> K -> MG -> GC -> MC -> H, with C2 from GC to K.

| attempt | C2 | in series with C2 | pm_deg_rc 20n / 200n / 2u, 2 pF | fc_khz_rc at 20 nA |
|---|---|---|---|---|
| 1 | 34u x 34u, 1.7 pF | none | 23.7 / -25.4 / -27.8 (printed unwrapped as 383.7 / 334.6 / 332.2) | 331 |
| 2 | 34u x 34u | rhigh 1.5 MOhm | 34.3 / - / - | 706 |
| 3 | 58u x 58u, 5 pF | rhigh 1.5 MOhm | 35.4 / - / - | 714 |
| 4 | 58u x 58u | rhigh 750 kOhm | 41.7 / 34.5 / 34.1 | 629 |

The FVF loop holds 65..94 deg in every run. Attempt 4 is committed.

## Cause

K is a high-impedance node (M4's drain against the stacked Ib/2 sink), so a Miller
capacitor across MG is the only way to get one dominant pole. MG runs at Ib and M4 at
Ib/2, both in weak inversion, so the right-half-plane zero of C2 (gm(MG)/C2) sits within
a factor of two of the crossover (about gm(M4)/C2). A series resistor above 1/gm(MG)
moves the zero into the left half-plane, but above about 0.5/gm(M4) it also gives the
loop a high-frequency gain near one through the resistor, which set the crossover at
0.6..0.7 MHz in attempts 2 to 4 whatever C2 was.

## Fix

Still open after four attempts (best 34.1 deg at tt). The window needs gm(MG) well above
gm(M4): MG at 4 Ib (MP2 four times wider) with the resistor near 0.25/gm(M4), or the
old diode-loaded K (a low-impedance K, one pole at GC) with a K diode that stays
saturated at ff_hot.
