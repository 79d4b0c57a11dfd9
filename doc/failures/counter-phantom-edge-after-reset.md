# pl_counter: a phantom edge after reset

**Seen:** the first d_cosim probe of pl_counter under Icarus (fin a 1 MHz square wave,
8 MHz clock, start three cycles after reset, gate of 1024 cycles) gave count 129 where
the gate holds 128 periods exactly. The Verilator bench had passed, because all its
gates opened long after reset.

**Cause:** the synchroniser and edge-detector flops reset to 0. With fin high at reset
release, the detector saw 0 -> 1 between a reset value and the first real sample and
counted it as a rising edge inside the gate.

**Fix:** `age` counts the edges since reset (to 4); the edge detector counts only once
both of its samples are real (age >= 3) and the one-clock-phase check only once its
three are (age = 4). The bench's reference treats samples taken in reset as none, and
the case "start right after reset" (fin held high through reset, start at once) fails
on the old logic (count 1, reference 0) and passes now.
