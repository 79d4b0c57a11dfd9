* pl_channel: pace-lumen's analog channel, photodiode cathode in, FOUT out.
* Joins the four leaves; not a signoff cell (the benches .include it).
*   VDD   1.2 V core rail (1.14..1.32 V)       VSS  ground
*   VREF  0.75 V bench reference (fed through 20 kOhm by the benches)
*   IPD   photodiode cathode (the diode sinks 20 nA..2 uA)
*   FOUT  pulse train on VDD, f ~ 0.5 MHz/uA
* The three zero-volt sources are current probes for the benches (gain: the
* amplifier's output current; the rails' loads); they are wires in silicon.
.subckt pl_channel VDD VSS VREF IPD FOUT
Xrail  VDD VSS VREF VL VA NB pl_rail
Vva    VA VA_AMP 0
Xamp   VA_AMP VSS IPD NB IOUT pl_amp
Viout  IOUT IIN 0
Vvl    VL VL_RING 0
Xring  VL_RING VSS IIN OUTP OUTN pl_ring
Xshift VDD VSS OUTP OUTN FOUT pl_shift
.ends pl_channel
