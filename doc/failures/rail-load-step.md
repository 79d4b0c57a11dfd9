# Rail load steps: dip and recovery

Rows rail_vl_dip, rail_vl_rec, rail_va_dip and rail_va_rec (1 -> 20 -> 1 uA over
1 us: dip at most 100 mV, back within 2 mV in at most 5 us) are met at tt for VL and
missed elsewhere. At ss_hot the rail bench stops with "ERROR: va does not settle
within its hold after a load step": after the 1 -> 20 uA ramp VA still swings 332 mV
in the last microsecond of the 30 us hold, a limit cycle of the GA boosts at 20 uA.
That voids every rail row at ss_hot, although the DC figures it printed before are
inside their limits.

## Cause

The dip is set by the time the boost needs to start: the down boost acts once I1
falls below half its rest value (VL about 24 mV low) and VL keeps falling while G
slews at 0.5..1 V/us. Below that error only the linear loop acts, whose crossover at
1 uA load is 40..110 kHz, and the trim integrator (crossover 40..185 kHz) winds up
during the dip and unwinds afterwards. Thresholds closer to the rest current turn the
boosts on at rest at ff_hot (doc/failures/rail-boost-leakage.md), because the fold's
ratio errors move I1 by up to 30 % over the corners. VA's loop at ss_hot crosses at
24 kHz at 0.1 uA (pass gate GA carries the 1200 um gate of the 120 uA pass device).

## Attempts

Scratch runs: `signoff sim build/dev/x.toml step --corner C --out build/dev/step_C`
(build/dev/step.sp, the same steps as the rail bench); final runs: `signoff sim
signoff/pace_lumen.toml rail --corner C`.

| attempt | change | run | VL dip up / down (mV), recovery (us) | VA dip (mV) |
|---|---|---|---|---|
| 1 | first-cut loops, switched boosts of 40 units | step, tt | limit cycle, VL 0.586..0.899 V | - |
| 2 | half of VL's 13.5 pF to N1 (lead on I1), rectified boosts | step, tt | 110 / 153 | - |
| 3 | all of VL's decoupling to VSS again | step, tt | 252 / 141, 11.5 / 9.7 | 369 / 154 |
| 4 | G 3 pF, fold 1/60, VL 20 pF, thresholds 0.75 and 1.5 I1 | step, tt | 91 / 106, 9.9 / 10.1 (ff_hot unstable) | 373 |
| 5 | thresholds 0.5 and 2 I1, M1 w=20u (kept for VL) | step, tt / ff_hot | 87 / 68, 6.1 / 1.5; 132 / 64 at ff_hot | 369 |
| 6 | VA pass w=1200u l=1u, VA fold 1/40, VA 10 pF (kept) | step, tt / ff_hot | - | 121 / 79; 181 / 75 at ff_hot |
| 7 | GA 1 pF, GA boosts doubled | step, tt | - | 467 / 588 (limit cycle), reverted |

Best figures (rail, final netlist): VL dip 84.7 mV and recovery 5.76 us at tt, 126.9 mV
and 6.73 us at ff_hot; VA dip 124.5 mV at tt, 164.7 mV at ff_hot, recovery 6.9 us at
ss_cold; ss_hot not measured (VA does not settle in the hold).

## Next

A trim held by a slower integrator whose start-up ramp is kept by a coarse preset of
VG1, and a VA pass gate whose capacitance does not grow with the pass device (a
cascaded gate driver) are the two changes left; neither was tried.
