# Rail: VA pass device out of margin at ss_hot

## Seen

Row rail_va_pass_margin_120u (at least 50 mV) read 48.6 mV at ss_hot on the netlist
of commit 98e0e8a, and 47.2 mV once the pass device went to w=600u l=0.5u (scratch
operating point at 120 uA on VA, 20 uA on VL, and the rail bench):

    signoff sim signoff/pace_lumen.toml rail --corner ss_hot
    va_pass_margin_mv_120u = 47.1763, va_v_120u = 0.95674

## Cause

At ss_hot the pass device has VDD - VA = 1.14 - 0.957 = 0.183 V across it, while its
saturation voltage in weak inversion at 120 uA is about 0.135 V. A wider device buys
little, since it is already deep in weak inversion: w=800u and 1000u at l=0.5u gave
49.6 and 51.1 mV.

## Fix

XM1A went from w=4u to w=5u, which lowers its Vsg and so VA by about 15 mV at every
corner. VA is then 0.935 V at tt and 0.909 V at ff_hot with 120 uA, inside the rows
rail_va_min and rail_va_max (0.90 to 1.00 V).

## Shown fixed

    signoff sim signoff/pace_lumen.toml rail --corner ss_hot

va_pass_margin_mv_120u = 63.0 mV at ss_hot; the other corners are in the report's
table.
