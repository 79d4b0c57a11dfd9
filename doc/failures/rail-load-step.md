# Rail load steps: dip and recovery

Rows rail_vl_dip, rail_vl_rec, rail_va_dip and rail_va_rec (1 -> 20 -> 1 uA over
1 us: dip at most 100 mV, back within 2 mV in at most 5 us). On the current netlist
the VL dips are met at every corner and the VA figures everywhere but ss_hot, while
VL's recovery is missed at four corners and VA's dip and recovery after the
20 -> 1 uA ramp at ss_hot:

| figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| vl_dip_up_mv / vl_dip_dn_mv | 53.7 / 57.4 | 36.8 / 52.6 | 91.9 / 56.1 | 68.5 / 75.2 | 40.2 / 34.0 |
| vl_rec_up_us / vl_rec_dn_us | 2.69 / 6.81 | 4.56 / 8.22 | 5.31 / 4.26 | 6.22 / 10.18 | 2.76 / 4.24 |
| va_dip_up_mv / va_dip_dn_mv | 73.7 / 96.4 | 69.7 / 74.7 | 86.6 / 90.5 | 96.8 / 120.4 | 54.6 / 57.5 |
| va_rec_up_us / va_rec_dn_us | 2.35 / 4.24 | 2.69 / 4.65 | 1.88 / 3.33 | 2.67 / 6.05 | 1.72 / 2.70 |

(`signoff sim signoff/pace_lumen.toml rail --corner C`, netlist of the commit that
carries this note.)

## Cause

VL: after the 20 -> 1 uA ramp VL stays 10 to 55 mV high for about 2 us. I1 stays
below the up boost's threshold (140 units) for most of that time, so G rises at the
class-A rate and the hold devices, which copy the up boost's excess, carry almost
nothing. The trim slews VG1 down at its full rate (one unit into 2 pF, about
26 mV/us) and winds up by 17 mV at tt. VL then undershoots by 8 mV and returns with
the trim's time constant of about 2 us. At ss_hot the same happens on both ramps.

VA: the down boost acts once I1A falls to about half its rest current, and the up
boost once it rises to 1.5 to 2 times. A narrower window puts VA in a limit cycle at
heavy load (doc/failures/rail-boost-limit-cycle.md), so at ss_hot VA still overshoots
by 120 mV after the 20 -> 1 uA ramp before the up boost pulls GA back. The pass
device's gate (1000 um by 0.5 um, kept that wide for its margin at 120 uA) slows
both boosts.

## Attempts

Runs 1 to 7 came before the boosts had their current thresholds; runs from 8 on are
scratch decks with the rail bench's own steps (`signoff sim build/dev/dev.toml step`,
figures up / down) unless the rail bench is named.

| attempt | change | run | VL dip (mV), recovery (us) | VA dip (mV), recovery (us) |
|---|---|---|---|---|
| 1 | first-cut loops, switched boosts of 40 units | step, tt | limit cycle, VL 0.586..0.899 V | - |
| 2 | half of VL's 13.5 pF to N1 (lead on I1), rectified boosts | step, tt | 110 / 153 | - |
| 3 | all of VL's decoupling to VSS again | step, tt | 252 / 141, 11.5 / 9.7 | 369 / 154 |
| 4 | G 3 pF, fold 1/60, VL 20 pF, thresholds 0.75 and 1.5 I1 | step, tt | 91 / 106, 9.9 / 10.1 (ff_hot unstable) | 373 |
| 5 | thresholds 0.5 and 2 I1, M1 w=20u (kept for VL) | step, tt / ff_hot | 87 / 68, 6.1 / 1.5; 132 / 64 at ff_hot | 369 |
| 6 | VA pass w=1200u l=1u, VA fold 1/40, VA 10 pF (kept) | step, tt / ff_hot | - | 121 / 79; 181 / 75 at ff_hot |
| 7 | GA 1 pF, GA boosts doubled | step, tt | - | 467 / 588 (limit cycle), reverted |
| 8 | netlist of commit 98e0e8a | rail, tt / ss_cold / ff_hot | 67.4, 54.1, 106.7; 5.69, 7.95, 6.38 | 116.7, 102.0, 152.0; 4.58, 2.75, 5.65 |
| 9 | XRZA 10 kOhm, VA down reference six units | rail_hold, tt | - | limit cycle, 384 mV, dropped |
| 10 | VA pass w=600u l=0.5u (kept) | tt / ss_hot / ff_hot | - | 106.2, 137.2, 126.7 |
| 11 | XCGA 2 pF | tt / ss_hot / ff_hot | - | 101.3, 132.9, 114.9; limit cycle in hold, reverted |
| 12 | XRZA 40 kOhm (kept) | tt / ss_hot / ff_hot | - | 103.0, 133.1, 118.4 |
| 13 | I1A doubled (fold 1/40) | tt / ss_hot / ff_hot | - | 103.1, 128.0, 118.7, reverted |
| 14 | VA decoupling 15 pF | tt / ss_hot / ff_hot | - | 100.9, 127.5, 117.5, reverted |
| 15 | VA down reference six units, up reference eight (kept) | tt / ss_hot | - | 72.7 / 87.3, 96.7 / 105.4 |
| 16 | up copy capped at 16 units (kept), XM1A w=5u | rail, ss_hot | - | 94.0 / 110.6, 2.79 / 5.18 |
| 17 | XCGA 3 pF; up reference seven units; cap at 12 units | ss_hot | - | 107.9, 97.6, 103.2 down; limit cycles at tt or ss_cold, reverted |
| 18 | trim hold limited to one unit | tt / ff_hot | 4.13 / 6.33; 3.92 / 6.13 | - |
| 19 | trim pair in strong inversion (w=0.15u l=20u) | tt / ss_hot / ff_hot | 2.71 / 3.31; 3.51 / 5.06; 7.23 / 10.38, and VL 11 mV low at ff_hot, reverted | - |
| 20 | fold mirrors on equal fingers, thresholds at 0.6 and 1.6 of rest | tt / ff_hot | 85.0 / 41.9, 4.67 / 7.71; 142.8 at ff_hot, a boost on at rest, reverted | VA limit cycle at ss, reverted |
| 21 | VL comparator copies on 1 um fingers, up reference 14 units (kept) | rail, ff_hot | dip 106.7 -> 92.2 | - |
| 22 | trim frozen while a boost acts (tail switch, then inputs switched to VREF) | tt / ss_hot | 1.77 / 6.52; 5.79 / 9.90; the operating point at ss_cold lands at VL = 0.61 V, reverted | - |
| 23 | XM1A back to w=4u, pass w=1000u l=0.5u (doc/failures/rail-va-pass-margin.md) | rail, ss_hot | - | 96.8 / 120.4, 2.67 / 6.05 |

Best figures: rail_vl_rec 6.78 us at tt, 8.22 us at ss_cold, 4.20 us at ff_hot and
10.10 us at ss_hot; rail_va_dip 110.6 mV and rail_va_rec 5.18 us at ss_hot, both with
XM1A at w=5u, which pl_amp cannot afford. The current netlist gives the table above.

## Next

A hold that acts on any change of I1 by more than about a quarter, measured against a
slow copy of I1 itself (a mirror whose gate is filtered over about 10 us), would keep
the trim still through the whole transient without depending on the fold's ratio
errors. Neither it nor a VA up boost with a proportional region below its threshold
has been tried.
