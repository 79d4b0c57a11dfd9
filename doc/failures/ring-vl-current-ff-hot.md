# pl_ring: at ff_hot and 100 nA the ring draws 9.6 Is from VL (open)

**Seen:** `signoff sim signoff/pl_ring.toml ring --corner ff_hot --out /tmp/ring/r11_ff_hot`
(pl_rail from the rail branch): mean VL current 963 nA at Is = 100.7 nA, 9.57 Is against
R14's 3 Is; at 10 uA 19.1 uA (1.93 Is). On an ideal VL at tt (dev copy,
/tmp/ring/ri8_tt) the ratio is 2.78 at 100 nA and 1.83 at 2.15 uA.

**Cause (estimate, not separated by a run):** the currents that do not scale with Is,
above all the two diode chains that make the taps of VL (seven PMOS diodes, w=1u at
l=1u and l=2u, a quarter to a third of VL each), which sit near their threshold at
ff_hot; they were made that wide so the taps settle within a period at tt (note "the VL
taps drifted for many periods after the kick"). Leakage of the off refill switches and
OTN's start-up tail add to it.

**Open:** a tap that is stiff at tt and ss_cold and still draws little at ff_hot is
needed; the chains' currents should be printed by a bench before the next change.
