# pace-lumen: photocurrent-to-frequency converter IP on IHP SG13G2.
# Every simulation goes through the sign-off tool `signoff`, which supplies the
# kit's models at each corner; only its last line SIGNOFF PASS is signed off.

CONFIG  := signoff/pace_lumen.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff
PYTHON  ?= python3
SEED    ?= 1
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_fastpass,ff_slowpass

.PHONY: typ corners crossings counter test pytest layout model datasheet clean nodes

# The whole channel at 27 C and 1.2 V, input stepped from 20 nA to 2 uA, with
# pl_counter co-simulated (ngspice d_cosim and Icarus). Prints the stepped transfer
# with counts and writes build/typ/typ.png.
typ:
	$(SIGNOFF) sim $(CONFIG) typ --corner tt
	@mkdir -p build/typ
	@cp build/signoff/pace_lumen.sim.typ/spec/typ/tt/typ.png build/typ/typ.png
	@cat build/signoff/pace_lumen.sim.typ/spec/typ/tt/typ.txt
	@echo "typ: plot in build/typ/typ.png"

# Every sign-off configuration: the channel's rows at the five corners and over 40
# mismatch seeds with the counter's bench, then pl_amp's and pl_ring's own rows. Each
# run prints its wall time and the CPU time of its simulations.
corners:
	@status=0; for c in $(CONFIGS); do \
	  $(PYTHON) .ci/timed.py $$c $(SIGNOFF) run $$c || status=1; \
	done; exit $$status

# Each block's shortest benches at four corners beyond the specification's, outside CI;
# doc/crossings.md is written from the runs.
crossings:
	@mkdir -p build/crossings
	$(SIGNOFF) sim crossings/pace_lumen.toml rail rail_loop shift --corner $(CROSSINGS) --out build/crossings/pace_lumen | tee build/crossings/pace_lumen.log
	$(SIGNOFF) sim crossings/pl_amp.toml amp_op --corner $(CROSSINGS) --out build/crossings/pl_amp | tee build/crossings/pl_amp.log
	$(SIGNOFF) sim crossings/pl_ring.toml ring bias_op --corner $(CROSSINGS) --out build/crossings/pl_ring | tee build/crossings/pl_ring.log
	$(PYTHON) crossings/report.py build/crossings > doc/crossings.md

# pl_counter's self-checking bench under Verilator; fails on any failed check.
counter:
	@mkdir -p build
	sh tb/run_counter.sh build/counter $(SEED) > build/counter.log; s=$$?; cat build/counter.log; exit $$s
	@grep -q '^failures = 0$$' build/counter.log || { echo "counter: failed checks" >&2; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

# What CI runs: the measurement code's tests, the counter's bench and sign-off.
test: pytest counter corners

layout:
	@echo "layout: not built yet (the core's klayout.db script, DRC, LVS and extraction come with the layout issue)" >&2
	@exit 1

model:
	@echo "model: not built yet (the Verilog-A model and its OpenVAF build come with the model issue)" >&2
	@exit 1

datasheet:
	@echo "datasheet: not built yet" >&2
	@exit 1

clean:
	rm -rf build

# The channel's operating point at 200 nA at the five corners: the README's node table.
nodes:
	$(SIGNOFF) sim benches/nodes.toml channel_op --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/nodes
