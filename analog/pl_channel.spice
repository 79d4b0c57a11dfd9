* pl_channel: the analog channel, photodiode cathode in, FOUT out
.subckt pl_channel VDD VSS VREF IPD FOUT
Xrail  VDD VSS VREF VL VA NB pl_rail
* current probes for the benches, wires in silicon
Vva    VA VA_AMP 0
Xamp   VA_AMP VSS IPD NB IOUT pl_amp
Viout  IOUT IIN 0
Vvl    VL VL_RING 0
Xring  VL_RING VSS IIN OUTP OUTN pl_ring
Xshift VDD VSS OUTP OUTN FOUT pl_shift
.ends pl_channel
