* rail_hold: pl_rail at constant loads after load steps of 10 ns, and its boosts at rest
.param te = 10n
.param th = 40u
.param sel = 1

Vdd vdd 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 20k
Xdut vdd 0 vref vl va nb pl_rail

* VA staircase (sel = 1): 0.1 1 5 12 20 50 120 50 20 12 5 1 0.1 120 0.1 uA
Bva va 0 i = sel > 0.5 ? v(sva) : 10u
Vsva sva 0 pwl(0 0.1u
+ {1*th} 0.1u {1*th+te} 1u   {2*th} 1u   {2*th+te} 5u   {3*th} 5u    {3*th+te} 12u
+ {4*th} 12u  {4*th+te} 20u  {5*th} 20u  {5*th+te} 50u  {6*th} 50u   {6*th+te} 120u
+ {7*th} 120u {7*th+te} 50u  {8*th} 50u  {8*th+te} 20u  {9*th} 20u   {9*th+te} 12u
+ {10*th} 12u {10*th+te} 5u  {11*th} 5u  {11*th+te} 1u  {12*th} 1u   {12*th+te} 0.1u
+ {13*th} 0.1u {13*th+te} 120u {14*th} 120u {14*th+te} 0.1u)

* VL staircase (sel = 0): 1 5 10 20 40 20 10 5 1 40 1 uA
Bvl vl 0 i = sel > 0.5 ? 10u : v(svl)
Vsvl svl 0 pwl(0 1u
+ {1*th} 1u   {1*th+te} 5u   {2*th} 5u   {2*th+te} 10u  {3*th} 10u  {3*th+te} 20u
+ {4*th} 20u  {4*th+te} 40u  {5*th} 40u  {5*th+te} 20u  {6*th} 20u  {6*th+te} 10u
+ {7*th} 10u  {7*th+te} 5u   {8*th} 5u   {8*th+te} 1u   {9*th} 1u   {9*th+te} 40u
+ {10*th} 40u {10*th+te} 1u)

.options method=gear reltol=1e-4
.save v(vl) v(va)

.control
set noaskquit

* boosts at rest: each boost's output current over the class-A current on its gate
* node, the largest over the loads of each staircase
set bva = 0
foreach iv 0.1u 1u 5u 12u 20u 50u 120u
  alter Vsva dc = $iv
  alterparam sel = 1
  reset
  op
  let ia = abs(@n.xdut.xmnga.nsg13_lv_nmos[ids])
  let r = max(abs(@n.xdut.xad4.nsg13_lv_nmos[ids]), abs(@n.xdut.xau4.nsg13_lv_pmos[ids]))/ia*100
  let x = max($bva, r)
  set bva = $&x
end
set bvl = 0
foreach iv 1u 5u 10u 20u 40u
  alter Vsvl dc = $iv
  alterparam sel = 0
  reset
  op
  let ia = abs(@n.xdut.xmng.nsg13_lv_nmos[ids])
  let r = max(abs(@n.xdut.xbd4.nsg13_lv_nmos[ids]), abs(@n.xdut.xbu4.nsg13_lv_pmos[ids]))/ia*100
  let x = max($bvl, r)
  set bvl = $&x
end
echo "va_boost_rest_pct = $bva"
echo "vl_boost_rest_pct = $bvl"

* staircases: the last 2 us of every hold must move less than 0.5 mV
* (vectors belong to their plot, so the constants are shell variables)
set k = 1
repeat 2
  if $k = 1
    set node = va
    alterparam sel = 1
    set nh = 15
  else
    set node = vl
    alterparam sel = 0
    set nh = 11
  end
  reset
  let x = $nh*40u
  set stend = $&x
  tran 5n $stend 0 10n
  linearize v($node)
  let vv = v($node)
  let n = length(vv)
  if n < floor($stend/5n + 0.5) + 1
    echo "ERROR: the $node staircase stopped early"
    quit 1
  end
  let ppmax = 0
  let h = 1
  while h <= $nh
    let ie = floor(h*40u/5n + 0.5) - 2
    let is = ie - 400
    let w = vv[is,ie]
    let pp = (vecmax(w) - vecmin(w))*1000
    let ppmax = max(ppmax, pp)
    let h = h + 1
  end
  if $k = 1
    echo "va_hold_pp_mv = $&ppmax"
  else
    echo "vl_hold_pp_mv = $&ppmax"
  end
  if ppmax > 0.5
    echo "ERROR: $node still moves at the end of a hold"
    quit 1
  end
  let x = $k + 1
  set k = $&x
end
.endc
.end
