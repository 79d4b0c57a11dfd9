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
  | IIN held at 3/4 VL by a regulated sink; cascoded N and P |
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

RESULTS_TABLE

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
| `rtl/pl_counter.sv`, `tb/` | the gated counter and its self-checking Verilator bench |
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
