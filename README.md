# pace-lumen

pace-lumen is a photocurrent-to-frequency converter IP for the ambient-light and UV
sensing peripheral of a microcontroller, on IHP SG13G2 (sg13_lv devices, 1.2 V core
rail). It turns 20 nA to 2 uA from an on-chip photodiode into a pulse train FOUT
(about 0.5 MHz per uA) and a 16-bit gated count. Its ring oscillator runs from a
regulated 0.75 V local rail, so the period does not follow the noisy core rail.

This is the first cut: every block is built as transistors and works at the typical
corner; corners, polish, layout, the Verilog-A model and the datasheet come next.

## Block diagram

```
  VDD 1.2 V (1.14..1.32 V, ripple)                 VREF 0.75 V (bench, 20 kOhm)
     |                                                  |
  +--+------------------------ pl_rail -----------------+--+
  | VL = VREF  (folded flipped-voltage follower, OTA trim,  |
  |             MIM decoupling, pass gate held to VDD)      |
  | VA ~ 1.0 V (second folded follower, for the amplifier)  |
  | NB          (NMOS bias from VREF, no bias pin)          |
  +--+---------------------+--------------------------+-----+
     | VA                  | NB                       | VL
  +--+------ pl_amp -------+--+                       |
  | PMOS FVF holds IPD ~0.78 V |<-- IPD <-- photodiode (pl_pd, bench)
  | M2:M3 = 1:5, M3's drain    |
  | held at V(X), 5*Ib removed |
  | there; IOUT clamp ~17 uA   |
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

f = IIN / (3 C VL) with IIN = 5 Iph, C = 4.38 pF a stage, VL = 0.75 V:
1 MHz at 2 uA, 100 kHz at 200 nA, 10 kHz at 20 nA.

## Results

What the first cut gives now. "CI run" figures come from the whole sign-off run
(`signoff run signoff/pace_lumen.toml`, called by `make test` in `.ci/run`) on a
clean clone of commit f111b0e, which has the circuits and benches of this tree;
"tt run" figures from `signoff sim signoff/pace_lumen.toml BENCH --corner tt`. The
whole run judges every corner, and everything it finds unmet stands on
`signoff/pending` with its best figure. The review's findings R1..R8 and their
figures are in `docs/review.md`.

| row (specification or project) | limit | figure | run | status |
|---|---|---|---|---|
| channel_tt (inl at tt) | <= 2 % | 0.448 % over 7 points, 20 nA..2 uA | transfer, CI run | met |
| inl, every corner | <= 2 % | 0.448 % tt, 2.23 % ss_hot, 53 % ff_hot; ss_cold: no FOUT edges at 0.93 and 2 uA; ff_cold: one operating point does not converge | transfer, CI run | pending |
| pd_node | <= 50 mV | 6.6 mV tt, 7.6 mV ss_hot, 15.0 mV ff_hot | transfer, CI run | pending at ss_cold, ff_cold |
| power at 2 uA, tt | <= 60 uW | 43.9 uW | transfer, CI run | met |
| supply_dc | <= 1 % | 0.045 % tt, 0.023 % ss_hot | supply, CI run | pending: ss_cold and ff_hot stop, ff_cold operating point |
| supply_ripple | <= 1 % | 0.0006 % tt, 0.020 % ss_cold, 0.005 % ss_hot, 0.022 % ff_hot | ripple, CI run | pending at ff_cold |
| drift (stretch) | <= 3 % | 0.70 % tt, 6.58 % ss (a point still settling: 2.2 % from its settled periods), 2.18 % ff | drift, CI run | printed; on the pending list |
| inl_5na (stretch) | <= 2 % | 1.04 % over 8 points, 5 nA..2 uA | transfer_low, CI run | met |
| gain_spread (40 seeds, tt) | <= 1.5 % | gain 4.997 at 1 uA without mismatch; 0.08..5.08 over 29 of 40 seeds, 11 operating points fail | gain, tt, --samples 0; CI run | pending |
| typ_count (make typ) | <= 1 count | 0.29 counts; counts 5, 12, 27, 126 at 20, 92.8, 430.9, 2000 nA | typ, CI run | met |
| overload (R5) | >= 1 | over-range margin 1.75, clock margin 1.16 at tt; 1.97 / 0.73 at ff_hot | overload, CI run | pending at the corners |
| model | <= 3 % | not built | - | pending (model issue) |
| ring_flat (R1) | <= 0.4 % | 0.367 % | ring, tt run | met at tt; 3.4..3.5 % at ss_cold, ff_hot |
| amp_ratio_flat (R2) | <= 0.3 % | 0.145 % | amp_op, tt run | met at tt, ss_cold, ff_hot |
| amp_sat (R3) | >= 50 mV | 78.4 mV (20 nA), 72.9 mV (2 uA) | amp_op, tt run | -4.9 mV at ff_hot |
| rail load / line regulation (R4, R8) | <= 2 mV | 0.105 / 0.044 mV | rail, tt run | met at tt, ss_cold, ff_hot |
| pl_counter bench | 0 failures | 432 checks, 0 failures | make counter | met |

Channel transients need an internal step of at most 10 ns (and 1/1600 of a period;
longer below 20 nA, where a stage flips more slowly): a longer step can flip a stage
inside one step, and a failed Newton step never recovers with the kit's transistor
models (docs/failures/channel-timestep-too-small.md). The whole CI run took 58 minutes
on 8 cores on f111b0e and 65 minutes on ed8cc57, whose benches are the same (its runs
add up to 7 hours of one core, so 2 cores would need about 3.5 hours); transfer_low
(31 minutes on f111b0e, started 25 minutes in) and typ (28 minutes) set its length.

## Two commands for a new machine

    make typ     # the whole channel at 27 C, 1.2 V, 20 nA..2 uA, with pl_counter co-simulated
    make test    # what CI runs: pytest of lumen/, pl_counter's bench, signoff run

`make corners` is the sign-off run alone and `make counter` the counter's bench alone.
`make layout`, `make model` and `make datasheet` say that they are not built yet and
exit non-zero.

## Tools the project needs

- `signoff`, the sign-off command of this machine: every simulation goes through it
  (`signoff sim signoff/pace_lumen.toml BENCH --corner tt` while working,
  `signoff run signoff/pace_lumen.toml` for the whole). Its last line is the verdict:
  only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that fails
  stands on the pending list, `signoff/pending`, which CI prints.
- ngspice 45 (with d_cosim), Icarus Verilog (for `make typ`), Verilator (for the
  counter's bench), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy,
  matplotlib and pytest (`requirements.txt`; `.ci/run` installs them in a venv).

## Layout of the repository

| path | what |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block: pl_rail, pl_amp, pl_ring, pl_shift, and pl_channel joining them |
| `benches/` | plain ngspice decks, one a bench; `photodiode.sp` is the photodiode model, `channel.sp` and `points.ctl` the channel fixture and point loop |
| `rtl/pl_counter.sv`, `tb/` | the gated counter, its self-checking Verilator bench, and `tb/pl_counter_typ.sv`: the counter as the typ bench co-simulates it, with its own 8 MHz clock and a printed read-out |
| `lumen/` | Python measurement code (edges, frequency, the weighted fit, each bench's figures) with its tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits (a copy) and the pending list |
| `docs/` | the review table (`docs/review.md`), the design failures (`docs/failures/`), plots |
| `doc/design_review.rst` | cases of the second review of the plan and what became of them |

## pl_counter

Ports: `clk rst_n fin start gate_sel[3:0] count[15:0] overflow valid`, one clock
domain (8 to 32 MHz). FIN passes a two-flop synchroniser and a rising-edge detector.
A rising edge of `start` (sampled on `clk`) always aborts any open gate, clears
`count`, `overflow` and `valid`, latches `gate_sel` and opens a gate of
2^(gate_sel + 10) clocks; a `start` held high is one edge. The count saturates at
0xFFFF and sets `overflow`, as does a synchronised FIN phase shorter than two clocks
(FIN above clk/4). With no edges the gate still closes. `count`, `overflow` and
`valid` hold until the next start edge or reset.
