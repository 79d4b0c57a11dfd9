# Rail: a replica chain in place of the trim amplifier

## Seen

To keep the trim amplifier from winding up during load steps, VG1 was made by a chain
with no loop: VREF copied to a low-impedance node by two matched NMOS (one follower on
VREF, one diode), then a PMOS diode at M1's current density down to VG1, so that
VL = VG1 + Vsg(M1) = VREF. At tt (scratch DC deck):

    signoff sim build/dev/x.toml dc2 --corner tt --out build/dev/dc2
    v(vl) = 0.6995 (VREF 0.75)

## Cause

The diode's current was the difference of two unit currents (126 nA and 12.5 nA
reached the follower and the diode instead of 53 nA each), and I1 was twice its
design value because of leakage and the fold's ratio errors. Each ratio error of
the chain appears as n UT ln(ratio) on VL. In this kit an NMOS unit's current grows
by about 7 % per 100 mV of drain voltage (w=1u l=4u at 53 nA), so unit currents that
sit at different drain voltages do not hold a ratio to 10 %.

## Fix

The integrating trim amplifier of the first cut was kept: VL = VREF within its pair's
offset whatever the ratios. Its windup during a boost is held back by two devices that
copy the boosts' shortfall and excess into VG1 against the trim's push.

## Shown fixed

    signoff sim signoff/pace_lumen.toml rail --corner tt

vl_err_mv in the report's table (at most 10 mV at every corner).
