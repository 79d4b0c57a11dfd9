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
little, since it is already deep in weak inversion.

## Attempts

| change | margin at ss_hot (mV) | other effect |
|---|---|---|
| pass w=800u l=0.5u | 49.6 | - |
| pass w=1000u l=0.5u | 51.1 | VA dip after 20 -> 1 uA at ss_hot 110.6 -> 120.4 mV |
| pass w=600u l=0.5u, XM1A w=5u (VA 15 mV lower) | 63.0 | amp_sat_2u at ss_hot 30.1 -> 14.8 mV (`signoff sim signoff/pl_amp.toml amp_op --corner ss_hot`) |

## Fix

The pass device is w=1000u l=0.5u and XM1A stays at w=4u, so VA stays where pl_amp
was sized for it (0.95 V at tt). Lowering VA costs pl_amp's output cascode almost
millivolt for millivolt at 2 uA, a full-scale figure, while this row concerns the
clamp current at 100 uA of photocurrent.

## Shown fixed

    signoff sim signoff/pace_lumen.toml rail --corner ss_hot

va_pass_margin_mv_120u in the report's table (51.1 mV in the scratch operating
point).
