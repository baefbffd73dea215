# schedsampler-rx: the receive slice
PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
LANE_RUN = build/signoff/rx.sim.lane/spec/lane/$(CORNER)

.PHONY: lane test unit signoff pending pd clean

# The lane at one corner (tt unless CORNER is given), its figures and its eye
lane:
	$(SIGNOFF) sim signoff/rx.toml lane --corner $(CORNER)
	$(PYTHON) benches/lane.py --plot-eye $(LANE_RUN)/lane.dat doc/plots/eye_$(CORNER).png \
	  "Slicer input, lane bench, $(CORNER), schematic"

# What CI runs: unit tests of the project's own measurements, then the whole sign-off and the open list
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/rx.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Photodiode fixture: channel-loss plot
pd:
	$(PYTHON) benches/pd_check.py --plot doc/plots/channel_loss.png

clean:
	rm -rf build
