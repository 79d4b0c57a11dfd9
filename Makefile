# pace-lumen: photocurrent-to-frequency converter IP on IHP SG13G2.
# Every simulation goes through the sign-off tool `signoff`, which supplies the
# kit's models at each corner; only its last line SIGNOFF PASS is signed off.

CONFIG  := signoff/pace_lumen.toml
SIGNOFF ?= signoff
PYTHON  ?= python3
SEED    ?= 1

.PHONY: typ corners counter test pytest layout model datasheet clean

# The whole channel at 27 C and 1.2 V, input stepped from 20 nA to 2 uA, with
# pl_counter co-simulated (ngspice d_cosim and Icarus). Prints the stepped transfer
# with counts and writes build/typ/typ.png.
typ:
	$(SIGNOFF) sim $(CONFIG) typ --corner tt
	@mkdir -p build/typ
	@cp build/signoff/pace_lumen.sim.typ/spec/typ/tt/typ.png build/typ/typ.png
	@cat build/signoff/pace_lumen.sim.typ/spec/typ/tt/typ.txt
	@echo "typ: plot in build/typ/typ.png"

# Every check of the sign-off configuration: the specification's rows at the five
# corners and over 40 mismatch seeds, the review's rows and the counter's bench.
corners:
	$(SIGNOFF) run $(CONFIG)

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
