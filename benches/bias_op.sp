bias_op: pl_ring bias node voltages and starver-to-input current ratios (review finding R6)
*
* pl_ring on an ideal VL = {vref}, an ideal current Is into IIN (with the clamp diode
* that stands for the amplifier's output compliance, as in the ring bench), at
* Is = 100 nA and 10 uA. The ring is held static: stage 1's switches are held on the
* N side (G1 = VL) and stage 2's on the P side (G2 = VSS), and both nodes N1 and N2
* are held at VL/2 (the detectors' threshold) by sources, so the N starver of stage 1
* and the P starver of stage 2 each run into a held node.
* Prints, for each current (suffix _100n, _10u):
*   viin    V(IIN), the input pin (held at VL/2 by the regulated sink)
*   vpd     VL - V(PD): Vsg of the P reference unit (the PMOS diode's role)
*   vx      V(X): drain of the N reference sink, ~4 UT
*   vxp     VL - V(XP): source-drain voltage of the P reference unit
*   istn    I(N starver, stage 1) / Is
*   istp    I(P starver, stage 2) / Is
.param vhalf = {vref/2}
Vl vl 0 dc {vref}
Iin 0 iin dc 100n
Dcl iin vcl dclamp
Vcl vcl 0 dc 0.5
.model dclamp d is=1e-14
Xring vl 0 iin outp outn pl_ring
Vg1 xring.g1 0 dc {vref}
Vg2 xring.g2 0 dc 0
Vn1 xring.n1 0 dc {vhalf}
Vn2 xring.n2 0 dc {vhalf}

.control
set noaskquit
let ivals = vector(2)
let ivals[0] = 100e-9
let ivals[1] = 10e-6
let k = 0
while k < 2
  let is = ivals[k]
  alter Iin dc = $&is
  if k = 0
    set sfx = "100n"
  else
    set sfx = "10u"
  end
  op
  let vlv = v(vl)
  let viin = v(iin)
  let vpd = vlv - v(xring.pd)
  let vx = v(xring.x)
  let vxp = vlv - v(xring.xp)
  * the N starver pulls its current out of N1, i.e. out of Vn1's + terminal
  let istn = -i(vn1) / is
  * the P starver pushes its current into N2, i.e. into Vn2's + terminal
  let istp = i(vn2) / is
  echo "viin_$sfx = $&viin"
  echo "vpd_$sfx = $&vpd"
  echo "vx_$sfx = $&vx"
  echo "vxp_$sfx = $&vxp"
  echo "istn_$sfx = $&istn"
  echo "istp_$sfx = $&istp"
  destroy
  let k = k + 1
end
.endc
.end
