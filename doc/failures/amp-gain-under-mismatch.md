# Amplifier gain collapses under mismatch

Symptom: the gain bench over 40 mismatch seeds at tt (row gain_spread, whole sign-off
run in CI on commit 1eb7904): 11 seeds' operating points do not converge, and the
other 29 give a gain at 1 uA anywhere from 0.08 to 5.08 (4.997 without mismatch). In
seed 1 the output current stays near 0.3 uA whether Iph is 20 nA, 200 nA or 2 uA
(gain_20n 17.7, gain_200n 1.46, gain_2u 0.15): the output no longer follows the
photocurrent.

Cause: not yet found. The output is IOUT = 5 (I1 + Iph) - 5 Ib - I(M4); it follows
Iph only while the flipped-voltage follower holds X and M3's drain is held at V(X).
Suspects: the bias window of the follower (review R3), whose margin at ff_hot is
already negative without mismatch (amp-k-mirror-triode-ff-hot.md), and the
regulated cascode's mirror (XMK1/XMK2 at Ib/4) under threshold mismatch.

Fix: open, with the corners and mismatch issue: find the seeds' operating points
(which device leaves saturation), then widen that window. gain_spread stays pending.
