# Rusona receiver slice

SIGNOFF ?= signoff
CONFIG := signoff/rusona.toml
PYTHON ?= python3
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
SLOW := ss_hot ss_cold

.PHONY: setup build lane eye_plot test pytest signoff pending channel frontend tra tra_sweep tra_offset \
        slicer dfe_loop demux_timing review_r1 review_r2 review_r7 clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# logic, training code and model, built from source before any bench runs
include rtl/build.mk model/build.mk tb/build.mk

build: $(BUILD_TARGETS)

# typical lane on transistors
lane: setup
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

# the lane's eye plot for the datasheet
eye_plot: lane
	cp build/signoff/rusona.sim.lane/spec/lane/tt/eye.png doc/plots/eye_tt.png

# the test command of CI: unit tests, the whole sign-off, then what stays open
test: setup
	status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

channel: setup
	$(PYTHON) channel/gen_channel.py --plot doc/plots/channel_loss.png

# block benches at the typical corner
frontend tra tra_offset slicer dfe_loop demux_timing: setup
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

tra_sweep: setup
	for corner in $(SLOW); do TRA_SWEEP=1 $(SIGNOFF) sim $(CONFIG) tra --corner $$corner || exit 1; done

# runs behind the design review findings
review_r1: setup
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) tra_offset --corner $$corner || exit 1; done

review_r2: setup
	for corner in $(CORNERS); do $(SIGNOFF) sim $(CONFIG) demux_timing --corner $$corner || exit 1; done

review_r7: setup
	for corner in $(SLOW); do $(SIGNOFF) sim $(CONFIG) dfe_loop --corner $$corner || exit 1; done

clean:
	rm -rf build
