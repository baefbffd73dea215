# schedsampler-rx: the receive slice
SIGNOFF ?= signoff
CORNER ?= tt
LANE_RUN = build/signoff/rx.sim.lane/spec/lane/$(CORNER)

# Python environment in build/venv. Its bin goes first on PATH because signoff's bench commands call python3.
VENV = $(CURDIR)/build/venv
PACKAGES = numpy==2.5.5 pytest==9.2.0 cocotb==2.1.0 matplotlib==3.11.2
PYTHON = python3
export PATH := $(VENV)/bin:$(PATH)
# One thread a process, as signoff gives each run one core. With OpenBLAS's default of one thread a core, one
# long np.convolve in the unit tests took 400 CPU seconds on a loaded machine instead of 0.1.
export OPENBLAS_NUM_THREADS := 1

.PHONY: lane test unit signoff pending pd clean case bathtub model-report rtl-check logic training-trace layout layout-plot flow flow-plot sensitivity-sweep jtol pi-slots frequency-range

# Set-up: the environment is remade only when the machine's Python or the package list has changed
VENV_STAMP = $(VENV)/packages.txt
VENV_WANTED := $(shell /usr/bin/python3 -V 2>&1) $(PACKAGES)
ifneq ($(VENV_WANTED),$(shell cat $(VENV_STAMP) 2>/dev/null))
.PHONY: $(VENV_STAMP)
endif

.PHONY: setup
setup: $(VENV_STAMP)

$(VENV_STAMP):
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	echo '$(VENV_WANTED)' >$@

# The lane at one corner (tt unless CORNER is given), its figures and its eye. The lane simulates the drawn TIA.
lane: setup layout
	$(SIGNOFF) sim signoff/rx.toml lane --corner $(CORNER)
	$(PYTHON) benches/lane.py --plot-eye $(LANE_RUN)/lane.dat doc/plots/eye_$(CORNER).png \
	  "Slicer input, lane bench, $(CORNER), TIA extracted"

# What CI runs: unit tests of the project's own measurements, the logic's synthesis, then the whole sign-off and
# the open list
test: setup unit rtl-check layout signoff pending

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	$(SIGNOFF) run signoff/rx.toml
	$(SIGNOFF) run signoff/tia.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Photodiode fixture: channel-loss plot
pd: setup
	$(PYTHON) benches/pd_check.py --plot doc/plots/channel_loss.png

# Model: a corner's case file from the block runs under signoff (make case CORNER=slow), its figures, and its
# bathtub. The logic tests read the three committed cases.
MODEL_BENCH ?= modelparams
MODEL_RUN = build/signoff/rx.sim.$(MODEL_BENCH)/spec/$(MODEL_BENCH)/$(CORNER)
MODEL_CASE = tests/cases/model_$(CORNER).json

case: setup layout
	$(SIGNOFF) sim signoff/rx.toml $(MODEL_BENCH) --corner $(CORNER)
	$(PYTHON) -m model.case $(MODEL_RUN)/params.json $(MODEL_CASE) $(MODEL_BENCH)

model-report: setup
	$(PYTHON) -m model.report $(MODEL_CASE)

# Estimated BER against input swing on the model of one corner (CORNER), from a fresh modelparams run
sensitivity-sweep: setup layout
	$(SIGNOFF) sim signoff/rx.toml modelparams --corner $(CORNER)
	$(PYTHON) -m model.sweep build/signoff/rx.sim.modelparams/spec/modelparams/$(CORNER)/params.json \
	  --source "modelparams, $(CORNER)"

# Jitter tolerance of the logic on the model of one corner (CORNER), from a fresh modelparams run
jtol: setup layout
	$(SIGNOFF) sim signoff/rx.toml modelparams --corner $(CORNER)
	$(PYTHON) benches/jtol.py --params build/signoff/rx.sim.modelparams/spec/modelparams/$(CORNER)/params.json

# The PI walk of a fresh modelparams run (CORNER) again in slots twice as long, and the largest difference of the
# clk_i, clk_ib and clk_e tables. Outside CI: its six decks take about 1.8 times the bench's PI CPU time.
pi-slots: setup layout
	$(SIGNOFF) sim signoff/rx.toml modelparams --corner $(CORNER)
	$(PYTHON) benches/pi_slots.py build/signoff/rx.sim.modelparams/spec/modelparams/$(CORNER)

# Frequency range of the logic from eight start phases on the committed model case of every corner, or of CORNER
# alone when it is given. Outside CI: about 35 CPU minutes a corner, on three cores.
frequency-range: setup
	$(PYTHON) benches/frequency_range.py $(if $(filter file,$(origin CORNER)),,--corner $(CORNER))

# Each block's shortest bench at four crossings of the locked corners, against its budgets (doc/corners.md).
# Outside CI: about 25 minutes on two cores.
.PHONY: crossed-corners
crossed-corners: setup layout
	$(PYTHON) benches/crossed_corners.py --jobs 2 --signoff $(SIGNOFF)

# CODE and HISTOGRAM are the locked code and its histogram from a training run (default: the S-curve zero)
bathtub: setup
	$(PYTHON) -m model.plot $(MODEL_CASE) doc/plots/bathtub_tt.png \
	  --code $${CODE:-$$($(PYTHON) -m model.report $(MODEL_CASE) --no-sensitivity | sed -n 's/^code = //p')} \
	  $${HISTOGRAM:+--histogram $$HISTOGRAM} --title "Bathtub, model from the tt block runs, TIA extracted"

# The logic: lint in Icarus, then synthesis in Yosys, which fails on any latch or structural problem
RTL = $(addprefix rtl/,rx_reset_sync.sv rx_word.sv rx_prbs7.sv rx_offset_cal.sv rx_level.sv rx_cdr_votes.sv \
	rx_cdr_filter.sv rx_cdr_coast.sv rx_pi_walker.sv rx_cdr_stats.sv rx_cdr.sv rx_seq.sv rx_regs.sv rx_core.sv)

rtl-check:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/rx_core.vvp $(RTL)
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang -D SYNTHESIS $(RTL) --top rx_core; synth -top rx_core; \
	  select -assert-none t:\$$dlatch* t:\$$_DLATCH*; check -assert; stat"
	@echo "rtl-check: rx_core synthesises with no latch"

# The logic laid out by the stock OpenROAD flow, timed at the library's slow and fast corners, with DRC and LVS
flow: setup
	$(PYTHON) flow/run.py

# The routed logic from the last flow run
flow-plot:
	klayout -zz -r flow/layout_png.py -rd gds=build/flow/results/sky130hd/rx_core/base/6_final.gds \
	  -rd lyp=$(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp -rd png=doc/plots/layout_logic.png

# The logic's cocotb tests against the typical model case (the frequency offsets on all three), as five
# simulations side by side
logic: setup
	$(PYTHON) tests/logic/run.py

# One training run from start phase 24 on the typical model case, and its plot
training-trace: setup
	mkdir -p build/logic
	$(PYTHON) tests/logic/train.py --params $(MODEL_CASE) --start 24 --trace build/logic/trace_tt.csv
	$(PYTHON) tests/logic/plot_trace.py build/logic/trace_tt.csv doc/plots/training_tt.png \
	  "Training from reset: train.py --start 24 at tt, RTL in Icarus" --case $(MODEL_CASE)

# The TIA's layout, drawn by Magic from the kit's device generators
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -f build/layout/rx_tia.gds
	$(MAGIC) layout/rx_tia.tcl </dev/null
	test -s build/layout/rx_tia.gds

layout-plot: layout
	klayout -zz -rd gds=build/layout/rx_tia.gds -rd png=doc/plots/layout_tia.png -r layout/plot.py

clean:
	rm -rf build
