# pace-lumen

pace-lumen is a photocurrent-to-frequency converter IP for the ambient-light and UV
sensing peripheral of a microcontroller, on IHP SG13G2 (sg13_lv devices, 1.2 V core
rail). It turns 20 nA to 2 uA from an on-chip photodiode into a pulse train FOUT
(about 0.5 MHz per uA) and a 16-bit gated count. Its ring oscillator runs from a
regulated 0.75 V local rail, so the period does not follow the noisy core rail.

Every block is built as transistors and the first cut meets every row at the typical
corner. The corners issue has reworked the rails and the current amplifier, which now
meet their own rows at the corners, while the channel's operating point and the ring's
corner work are still open (see Status). Layout, the Verilog-A model and the datasheet
come next.

## Block diagram

```
  VDD 1.2 V (1.14..1.32 V, ripple)                 VREF 0.75 V (bench, 20 kOhm)
     |                                                  |
  +--+------------------------ pl_rail -----------------+--+
  | VL = VREF: folded flipped-voltage follower, trim         |
  |   integrator, class-AB boosts on the pass gate G          |
  | VA ~ 0.95 V: second folded follower, boosts on GA         |
  | NB: NMOS bias gate from VREF (no bias pin)                |
  +--+---------------------+--------------------------+-----+
     | VA                  | NB                       | VL
  +--+------ pl_amp -------+--+                       |
  | PMOS FVF holds IPD 0.14..  |<-- IPD <-- photodiode (pl_pd, bench)
  | 0.20 V below VA; M2:M3 =   |
  | 1:5, M3's drain held at X, |
  | 5*Ib removed there; clamp  |
  | from an M2 replica; IPD    |
  | hold above 0.3 V           |
  +------------+---------------+                      |
               | IOUT = 5 * Iph                        |
  +------------+------------ pl_ring -----------------+-----+
  | IIN held at VL/2 by a regulated sink; cascoded N and P   |
  | starvers at Is each; 3 stages x [starved inverter,       |
  | 4.38 pF MIM, diff-pair detector vs VL/2 (tail 0.1 Is)]   |
  +------------+---------------------------------------------+
               | OUTP / OUTN, 0..VL
  +------------+------------ pl_shift (VDD) -----------------+
  | cross-coupled PMOS latch, NMOS inputs, buffer -> FOUT    |
  +------------+---------------------------------------------+
               | FOUT, 0..VDD
     pl_counter (SystemVerilog): 2-flop sync, edge count in a
     gate of 2^(gate_sel+10) clocks, saturation and overflow
```

## Results

Figures come from the CI run on commit 7a310b6 (`.ci/run` on a clean clone, which runs
`make test`: the signoff runs of every configuration in `signoff/`), unless a row names
another run; the CI run on 6aa1c9c gave the same figures. Every figure is from the
schematic netlists: nothing is drawn yet. Ranges are over the five corners tt, ss_cold,
ss_hot, ff_cold and ff_hot. The last CI run, on 6aa1c9c, passed: pace_lumen, pl_amp and
pl_ring each ended SIGNOFF OPEN, with every miss on `signoff/pending` and both planted
faults caught. It took 28.4 minutes of wall time on 8 cores and 3.39 CPU-hours in all
(its log's last lines), so it keeps the 30-minute bound but not the 2 CPU-hour one.

| row | limit | figure | run | status |
|---|---|---|---|---|
| channel_tt, inl, pd_node, power | 2 %, 50 mV, 60 uW | inl fails at ss_cold, ss_hot and ff_hot; channel_tt, pd_node and power not measured: some points' operating points fail | transfer; for inl, the whole channel powered up from zero with uic (issue 13's runs, outside CI) | pending (channel start, ring rebuild) |
| supply_dc | <= 1 % | 0.0033 % at ff_hot; no value at the other corners | supply | pending |
| supply_ripple | <= 1 % | 0.0062 % at tt, 0.0036 % at ss_hot | ripple | pending at three corners |
| startup (200 nA and 2 uA) | <= 200 us | 120 us tt, 144 ss_hot, 100 ff_cold, 78 ff_hot; fails at ss_cold | startup; at ss_cold, the whole channel powered up from zero with uic (issue 13's runs, outside CI) | pending at ss_cold |
| gain_spread | <= 1.5 % | 0.65 % over 40 of 40 seeds at tt | gain | met |
| stability_rail | >= 45 deg | 55.1..78.5 deg | rail_loop | met |
| stability_amp | >= 45 deg | 53.7 tt, 58.7 ss_hot, 55.7 ff_hot; no op at ss_cold, ff_cold | amp_loop | pending |
| typ_count (make typ) | <= 1 count | 0.44 counts | typ | met |
| counter_failures, counter_checks, counter_restart | 0, >= 400, 0 | 0 failures of 432 checks | counter | met |
| pd_node_amp (pl_amp) | <= 50 mV | 1.34..3.66 mV | amp_op (pl_amp) | met on the schematic |
| pl_amp's saturation, ratio, window and clamp rows | see signoff/pl_amp.toml | margins >= 53.1 mV, ratio flat within 0.27 %, X 0.14..0.20 V below VA, clamp 12.95..16.16 uA, IPD >= 0.41 V | amp_op (pl_amp) | met on the schematic |
| rail rows (accuracy, regulation, margins, ripple, slew, loops, holds) | see signoff/pace_lumen.toml | VL error <= 4.3 mV, load and line regulation <= 0.16 mV, VA 0.926..0.963 V, G and GA slew >= 0.69 V/us | rail, rail_loop, rail_hold | met |
| rail load step | dip <= 100 mV, recovery <= 5 us | VL dip <= 92 mV; VL recovery 4.2..10.2 us; VA dip 120 mV and recovery 6.05 us at ss_hot | rail | pending |
| rail power-up and dead start | settle <= 75 us | runs at tt, ss_cold, ss_hot do not finish settled | rail_startup, rail_dead | pending |
| inl_ring, ring_flat, ring_td, bias_op (pl_ring) | see signoff/pl_ring.toml | inl 0.19 % tt, 0.71 % ff_cold, no value at three corners; flatness 0.37 % tt, 3.47 % ff_hot; td -0.29 ns tt, -4.29 ns ff_hot; starver ratios 0.917..0.999 | ring, bias_op (`signoff run signoff/pl_ring.toml` on the tree of the commit after 7a310b6) | pending: the first-cut ring stays |
| drift (stretch) | <= 3 % | 0.56 % at ff_hot; no value at tt and ss_cold | drift | printed |
| model, counter_reset, flow_* | | not built | | pending (model issue) |

## Status

The reworked pl_rail and pl_amp meet their own rows at the five corners, apart from the
rail's recovery after a load step and its power-up runs (doc/failures/rail-load-step.md,
doc/failures/rail-va-power-up.md), and pl_amp's loops at the cold corners, where
amp_loop finds no operating point (doc/failures/amp-loop-op-cold.md). With them, the
whole channel's operating point fails or falls back on ngspice's transient operating
point at some currents and corners, and lumen refuses every such run, so the channel's
rows have no value there (doc/failures/channel-op-start.md). The first cut, with which
channel_tt was met at tt, had the same fault at ff_cold only. A start from one whole,
consistent state with uic was tried and did not settle the high-current points within
their limits. A transfer of the whole channel powered up from zero with uic (issue 13's
runs, outside CI) misses inl at ss_cold, ss_hot and ff_hot, and start-up at ss_cold
takes longer than 200 us. Three rebuilds of pl_ring completed no ring bench, so the
first-cut ring stays (doc/failures/ring-rebuild-not-adopted.md). The planted circuit
fault (tests/faults/rail_gate_cap_slip.patch, pl_rail's gate capacitor at a tenth of its
side) turns stability_rail from 55.1 deg to 15.3 deg, and the CI run on 6aa1c9c counts
the catch. `make crossings` (doc/crossings.md) finds pl_rail working at the four
crossings with rail_vl_rec missed as at the corners, pl_amp without an operating point
at ss_fastpass, and the first-cut ring losing points at each crossing.

## Two commands for a new machine

    make typ     # the whole channel at 27 C, 1.2 V, 20 nA..2 uA, with pl_counter co-simulated
    make test    # what CI runs: pytest of lumen/, pl_counter's bench, signoff run of every configuration

`make corners` is the sign-off runs alone (each prints its wall time and CPU time),
`make counter` the counter's bench alone, `make nodes` the channel's operating point at
the five corners, and `make crossings` the blocks' shortest benches at four corners
beyond the specification's (outside CI, written to doc/crossings.md). `make layout`,
`make model` and `make datasheet` say that they are not built yet and exit non-zero.

## Tools the project needs

- `signoff`, the sign-off command of this machine: every simulation goes through it
  (`signoff sim signoff/pace_lumen.toml BENCH --corner tt` while working,
  `signoff run signoff/NAME.toml` for a whole configuration). Its last line is the
  verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
  that fails stands on the pending list, `signoff/pending`, which CI prints.
- ngspice 45 (with d_cosim), Icarus Verilog (for `make typ`), Verilator (for the
  counter's bench), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy,
  matplotlib and pytest (`requirements.txt`, which `.ci/run` installs in a venv).

## Design

### Transfer

The photocurrent Iph is held at the photodiode node by pl_amp and copied five times
into the ring's input, IIN = 5 Iph. Each of the ring's three stages ramps its capacitor
C across VL at the starving current Is = IIN, so the period and the frequency are

    T = 3 C VL / Is + 6 td,        f = Is / (3 C VL + 6 td Is)

with td the fixed delay of a stage's detector and inverters. With C = 4.383 pF and
VL = 0.75 V, f is 1 MHz at 2 uA, 100 kHz at 200 nA and 10 kHz at 20 nA. The
specification's nonlinearity is the worst residual from a line f = a I + b fitted with
weight 1/I, as a share of the reading, so an offset (the amplifier's pedestal, the
photodiode's dark current) costs nothing, while td bends the line: 1 ns a stage is
0.6 % at 1 MHz. VL comes from VREF and does not follow VDD, so neither does f.

### pl_rail

VL is a folded flipped-voltage follower. The follower M1 runs at I1 from VL, its drain
current is folded (1/10, then 1/30 onto the pass gate G) and a sink of two NB units
closes the loop, so the loop gain and the gate's slew are set by ratios of NB units and
not by NB's absolute value, which moves from 35 to 86 nA over the corners (R17). A
3 pF capacitor from G to VDD, with 30 kOhm in series for a zero, is the dominant pole
and holds the pass device's Vsg under VDD ripple (R7). A slow integrator trims VG1 so
that VL equals VREF within a few mV.

The small-signal fold ratio is kept, and large errors get a class-AB boost instead
(R9, R22): when I1 falls below 40 units a shortfall detector pulls G down at 15 times
the shortfall, and when it rises above 140 units an excess detector pulls G up at 20
times the excess, while the trim is held. The down boost is also the start-up path:
with VL at zero, I1 is zero and G is pulled down until the pass device conducts (R10).
VA is a second folded follower of the same kind, one NMOS Vgs below VL plus one PMOS
Vsg, at 0.93 to 0.96 V, with its pass device in weak inversion at 120 uA so that it
keeps 51 mV or more at ss_hot (R15). The rail benches (rail, rail_loop, rail_hold,
rail_startup, rail_dead) print every figure of the review's rows, and the attempts on
the load step are in doc/failures/rail-load-step.md.

### pl_amp

pl_amp is the flipped-voltage-follower current mirror of the thesis that pace-lumen
grew from (Design of a readout integrated circuit for silicon sensors with current
output, section 3.2). M1 holds the photodiode node X = IPD at a Vsg below its gate VG1,
and the loop through the fold MF and the gate node GP makes M2 take the whole
photocurrent. Five units equal to M2 (M3A..M3E, 200 um2 each) copy it into H, whose
drain voltage a regulated cascode (M4, MG, MC) holds at V(X) so that M2 and M3 see the
same Vsd (R2). The bias current Ib of the follower reaches IOUT as a pedestal, so five
Ib units remove it at H. The window is derived for VA of 0.93 to 0.96 V: X sits 0.14 to
0.20 V below VA (R25), and every device keeps 50 mV of saturation margin at 20 nA and
2 uA at the five corners (amp_op).

The clamp is a replica of an M2 unit (MS) into 280 kOhm: once the replica's current
raises W to X, MD steers the follower's current away and IOUT stops at 13 to 16 uA,
which keeps f under a quarter of the 8 MHz counter clock (R5, R16). Beyond the clamp
the photodiode would pull X down, so MH sources the excess photocurrent from VA and
holds IPD above 0.3 V (0.41 V at ss_cold). The cascode loop is compensated by 5 pF
with 300 kOhm in series, and amp_loop prints the margins of both loops into the ring's
own input with 2 and 5 pF of photodiode.

### pl_ring

The ring is the current-starved ring of the same thesis (sections 3.3 to 3.5), with a
detector that scales its delay with Is (R1). IIN is held at VL/2 by a regulated sink
(OTN drives the N reference's gates D), and N and P starvers copy Is into three stages.
Each stage's capacitor node swings rail to rail at Is, and an NMOS pair with a tail of
0.1 Is compares it with VL/2. A resistor in series with each capacitor advances the
trip by R C, which cancels the detector's fixed delay at tt only (R13). The reworked
ring of the corners issue is not in the netlist (Status).

### pl_shift

The ring's outputs swing 0..VL, and FOUT must swing 0..VDD. A cross-coupled PMOS pair
on VDD is pulled down by NMOS inputs on INP and INN, so the pair latches with no static
current, and two inverters buffer it to FOUT. The NMOS inputs see only 0.75 V on their
gates while the PMOS they fight see the whole VDD, so the pull-downs are wide
(w = 0.6 um, l = 0.3 um, about 35 uA at ss_cold) and the pull-ups weak (w = 0.15 um,
l = 1 um, about 5 uA): the pull-down wins 7 to 1 at the worst corner. l = 0.3 um rather
than 0.13 um, because the halo raises the short device's threshold to 0.53 V there.

### Key nodes

The channel's operating point at 200 nA (`make nodes`, which runs
`signoff sim benches/nodes.toml channel_op` at the five corners, on the circuits of
commit 7a310b6). At ss_cold and ff_cold the op fell back on a transient operating point
and at ss_hot it failed, so those corners have no row here; the rail benches give VA
0.926..0.963 V and the VL error within 4.3 mV at all five (CI run). The ring sits at its
balanced point in this op, so its supply current is not the running one.

| node or branch | tt | ff_hot | what sets it |
|---|---|---|---|
| VL | 0.7484 V | 0.7456 V | VREF through the folded follower and trim |
| VA | 0.9521 V | 0.9309 V | VL - Vgs(MF) + Vsg(M1A) |
| NB | 0.2020 V | 0.1182 V | the NB unit diode at 35..86 nA |
| IPD (X) | 0.7762 V | 0.7279 V | VA - Vsg(MA) + Vsg(M1) |
| IIN | 0.3777 V | 0.3795 V | the ring's regulated sink, VL/2 |
| G (VL pass gate) | 0.6811 V | 0.6134 V | VL loop |
| GA (VA pass gate) | 0.9283 V | 1.1675 V | VA loop |
| IOUT at 200 nA | 1.0019 uA | 1.0126 uA | 5 Iph plus the pedestal left by the Ib sinks |

### pl_counter

| port | dir | width | what |
|---|---|---|---|
| clk | in | 1 | counter clock, 8 to 32 MHz |
| rst_n | in | 1 | asynchronous reset, low active |
| fin | in | 1 | FOUT, asynchronous to clk |
| start | in | 1 | a rising edge, sampled on clk, opens a gate |
| gate_sel | in | 4 | gate of 2^(gate_sel + 10) clocks, taken at the start edge |
| count | out | 16 | rising edges of fin in the gate, saturating at 0xFFFF |
| overflow | out | 1 | count saturated, or a synchronised fin phase lasted one clock |
| valid | out | 1 | the gate has closed |

fin passes a two-flop synchroniser and a rising-edge detector, and a rising edge of the
synchronised fin seen in one of the gate's clock cycles counts. A rising edge of start
always aborts an open gate, clears count, overflow and valid, latches gate_sel and opens
a new gate, and a start held high is one edge (case C1 of doc/design_review.rst). The
gate closes on its own and valid rises, also with no edges at all. Two samples a phase
need clk >= 4 f, so overflow is also set when a phase of the synchronised fin lasts a
single clock: edges may then have been lost. After reset the synchroniser holds no
samples of fin yet, so a step seen through the reset values is neither an edge nor a
phase. count, overflow and valid hold until the next start edge or reset.

### The benches

Every channel bench runs its points through `benches/points.ctl`. A point is one
transient from the kicked operating point, and it stops once it has its edges: at every
rising edge of FOUT the last nper periods are split in halves, and the point ends when
the halves of the last two such windows agree within 3e-4, after two edges and the
bench's settling floor. lumen then refuses any average whose halves differ by more than
0.05 % (R18), that starts within three edges of the kick, or whose point reached its
time limit unsettled, and it fails every run in which ngspice fell back on its
transient operating point (R11). The internal step is at most 1/1600 of a nominal
period below 1 uA and 1/800 from 1 uA, and at most 10 ns (growing as 1/Iph below
20 nA), because a longer step can jump a stage's detector in one step
(doc/failures/channel-timestep-too-small.md). `make typ` runs a 32 MHz counter clock
with gates of five counts or more, so that the whole transient is 0.86 ms.

The photodiode is a bench model (`benches/photodiode.sp`): the photocurrent, 2 pF of
junction capacitance (5 pF is the stability stress case) and a dark-current diode with
IS = 1 pA at 27 C that follows the SPICE temperature law.

## Layout of the repository

| path | what |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block: pl_rail, pl_amp, pl_ring, pl_shift, and pl_channel joining them |
| `benches/` | plain ngspice decks, one a bench; `photodiode.sp` is the photodiode model, `channel.sp` and `points.ctl` the channel fixture and point loop |
| `rtl/pl_counter.sv`, `tb/` | the gated counter, its self-checking Verilator bench, and `tb/pl_counter_typ.sv`, the counter as the typ bench co-simulates it |
| `lumen/` | Python measurement code (edges, frequency, the weighted fit, each bench's figures) with its tests in `tests/` |
| `signoff/` | the sign-off configurations (pace_lumen, pl_amp, pl_ring), the locked limits (a copy) and the pending list |
| `crossings/` | the four extra corners and the report of `make crossings` |
| `doc/` | the review table (`doc/design_review.rst`) and the design failures (`doc/failures/`) |
