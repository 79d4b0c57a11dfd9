# ring bench: transients stopped on "timestep too small" at 0.1 and 0.2 uA

**Seen:** `signoff sim build/dev/ring.toml ring --corner tt` (dev configuration,
method=gear): with the internal step limited to 1/400 of the nominal period, the 100
and 215 nA points stopped at 0.14..0.93 ms ("timestep too small ... trouble with
dclamp-instance dcl" or "node iin"); at 1/600 at 0.87 ms; with a 1/800 limit a 1.8 ms
run at 100 nA completes. The clamp diode itself is not the cause: a PMOS clamp in its
place stopped the same way at node iin.

**Cause:** gear's step control with long steps on the slow, high-impedance IIN loop
(compare the note "Channel transients stopped on timestep too small under gear integration").

**Fix:** the bench keeps tstep = T/400 but limits the internal step to T/800. The run
then takes ~4.5 min at one corner (over the ~3 min asked); under the project
configuration's trapezoidal integration the same deck gives the same figures at tt.
