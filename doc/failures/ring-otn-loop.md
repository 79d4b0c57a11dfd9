# pl_ring: the IIN regulation loop oscillated at 100 nA

**Seen:** characterisation transient at 100 nA, tt: D swung 0.02..0.22 V and IIN
0.24..0.51 V with a 1.6 us period; the ring bench's 100 and 215 nA points stopped
("timestep too small").

**Cause:** OTN ran on a fixed 0.3 uA tail, so its gm (~4.5 uS) exceeded the reference
sink's gm at 100 nA (~3 uS): the Miller capacitor's right-half-plane zero,
gm(MNR)/Cc, fell below the loop's unity-gain frequency.

**Fix:** OTN's fixed tail cut to ~40 nA (gm ~0.6 uS, below gm(MNR) at 100 nA by 5x),
Miller capacitor 3 pF, and 3 pF from D to VSS (which also holds D against the
starvers' drain-gate kicks). The 100 nA transient then holds IIN within 2 mV and D
within 0.3 mV over 300 us.
