SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIG := signoff/canceller.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff layout area logic flow cancel cancel-harsh cancel-mismatch image phase-sweep crossed shift-start noise plots spectrum pending clean

all: check

# the project's own tests, then sign-off on every configuration; the open items are
# printed whatever the verdict
check: test layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test:
	$(TCLSH) tests/all.tcl

signoff: layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# the drawn core, its schematic for LVS and its extraction with fingers merged
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/npath_core.gds build/layout/npath_core_merged.spice

# magic returns 0 after a script error, so the GDS is removed first and looked for after
build/layout/npath_core.gds: layout/npath_core.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/npath_core.tcl </dev/null >build/layout/magic.log 2>&1
	test -s $@

build/extracted/npath_core.spice: build/layout/npath_core.gds circuits/npath_core.spice signoff/npath_core.toml
	$(SIGNOFF) extract -D merged= signoff/npath_core.toml npath_core

build/layout/npath_core_merged.spice: build/extracted/npath_core.spice layout/merge_fingers.tcl
	$(TCLSH) layout/merge_fingers.tcl $< $@

# the drawn core's box from its gds, and the other blocks estimated from their device areas
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
area: build/layout/npath_core.gds
	$(PYTHON) layout/core_box.py $< >build/layout/npath_core_box.txt
	$(TCLSH) layout/area.tcl build/layout/npath_core_box.txt

# the control logic's self-checking bench and reset test in Icarus, and its stock flow
logic:
	$(SIGNOFF) sim $(CONFIG) logic

flow:
	$(SIGNOFF) sim $(CONFIG) flow

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# transistor cancellation of the duplexer leakage at tt, with codes from the setting solver
cancel:
	$(SIGNOFF) sim $(CONFIG) cancel --corner tt

# the same on the harsher duplexer, whose rx port is near a short in the tx band
cancel-harsh:
	CANCEL_DUPLEXER=tests/cases/duplexer_shunt_port.spice \
	$(SIGNOFF) sim $(CONFIG) cancel --corner tt --out build/cancel_harsh

# cancellation over fixed-seed mismatch samples with each corner's untrimmed codes. with
# MISMATCH_REUSE=1 the nominal runs left in build/cancel_mismatch are read again. each
# sample runs its three decks at once
MISMATCH_SAMPLES ?= 5
MISMATCH_CORNERS ?= tt ss_cold
MISMATCH_JOBS ?= 2
cancel-mismatch:
	MISMATCH_JOBS=$(MISMATCH_JOBS) $(TCLSH) benches/cancel_mismatch.tcl build/cancel_mismatch $(MISMATCH_SAMPLES) $(MISMATCH_CORNERS)

# image rejection of the canceller in place at each corner, at the codes of that corner's cancel
# run in IMAGE_OUT/CORNER/cancel. signoff sim ends in an error on the cancel bench when a row of
# that run is missed, so the run is judged by the codes in its log. with IMAGE_REUSE=1 a cancel
# run left there is read again, which is only right on the same sources
IMAGE_OUT ?= build/image
IMAGE_CORNERS ?= tt ss_cold ff_hot
image:
	@set -e; for corner in $(IMAGE_CORNERS); do \
	  log=$(IMAGE_OUT)/$$corner/cancel/spec/cancel/$$corner/command.log; \
	  if [ "$(IMAGE_REUSE)" != 1 ] || [ ! -s $$log ]; then \
	    rm -rf $(IMAGE_OUT)/$$corner/cancel; \
	    $(SIGNOFF) sim $(CONFIG) cancel --corner $$corner --out $(IMAGE_OUT)/$$corner/cancel || true; fi; \
	  codes=$$(sed -n 's/^code_\([a-z]*\) = \([0-9]*\)$$/\1 \2/p' $$log | tr '\n' ' '); \
	  if [ $$(echo $$codes | wc -w) -ne 14 ]; then echo "image: no codes in $$log" >&2; exit 1; fi; \
	  rm -rf $(IMAGE_OUT)/$$corner/image; \
	  CANCEL_CODES="$$codes" $(SIGNOFF) sim $(CONFIG) image --corner $$corner --out $(IMAGE_OUT)/$$corner/image; \
	  grep -E '^(code_|cancel_center|cancel_band)' $$log; \
	  grep -E '^(image_|direct_|window|cpu_s)' $(IMAGE_OUT)/$$corner/image/spec/image/$$corner/command.log; done

# noise at the rx port, an estimate from .noise on the time-averaged switch array at each
# corner's codes and baseband conductance from that corner's cancel run in NOISE_RUN/CORNER
# (make check leaves them in build/signoff/canceller/spec/cancel). outside sign-off
NOISE_RUN ?= build/signoff/canceller/spec/cancel
NOISE_OUT ?= build/noise
noise:
	@set -e; for corner in tt ss_cold ff_hot; do \
	  NOISE_RUN=$(NOISE_RUN)/$$corner $(SIGNOFF) sim -j 1 $(CONFIG) noise --corner $$corner --out $(NOISE_OUT)/$$corner; \
	  cat $(NOISE_OUT)/$$corner/spec/noise/$$corner/command.log; done

# rx-set phase over all 128 quad and fine codes at each corner, and its plot
PHASE_SWEEP_OUT ?= build/phase_sweep
phase-sweep:
	@set -e; for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim -j 1 $(CONFIG) phase_sweep --corner $$corner --out $(PHASE_SWEEP_OUT)/$$corner; \
	  cat $$(find $(PHASE_SWEEP_OUT)/$$corner -name command.log); done
	$(TCLSH) benches/phase_plot.tcl $(PHASE_SWEEP_OUT)/phase_sweep.png \
	  "phase sweep, $$(date -u +%Y-%m-%d), commit $$(git describe --always --dirty)" \
	  tt=$(PHASE_SWEEP_OUT)/tt ss_cold=$(PHASE_SWEEP_OUT)/ss_cold ff_hot=$(PHASE_SWEEP_OUT)/ff_hot

# tuning of attenuation, group delay and centre by the setting model of each corner's cancel
# run in PLOT_RUN/CORNER, and the drawn core, written to doc/. PLOT_NAME names the run in
# each title
PLOT_RUN ?= build/signoff/canceller/spec/cancel
PLOT_NAME ?= model, run in $(PLOT_RUN) on commit $(shell git describe --always --dirty)
KLAYOUT ?= klayout
plots: build/layout/npath_core.gds
	$(TCLSH) doc/tuning_plot.tcl doc "$(PLOT_NAME)" \
	  tt=$(PLOT_RUN)/tt ss_cold=$(PLOT_RUN)/ss_cold ff_hot=$(PLOT_RUN)/ff_hot
	$(KLAYOUT) -b -r doc/npath_core_layout.py

# the long record: the model's rx spectrum of a 10 MHz tx signal with and without the
# canceller, at the model's constants and codes of the cancel runs in PLOT_RUN at each corner,
# so at tt and at the worst; then the plots of cancellation and spectrum in doc/
SPECTRUM_OUT ?= build/spectrum
SPECTRUM_CORNERS ?= tt ss_cold ff_hot
spectrum:
	$(TCLSH) benches/spectrum.tcl $(SPECTRUM_OUT) $(foreach corner,$(SPECTRUM_CORNERS),$(corner)=$(PLOT_RUN)/$(corner))
	$(TCLSH) doc/cancel_plot.tcl doc "$(PLOT_NAME)" $(SPECTRUM_OUT) \
	  tt=$(PLOT_RUN)/tt ss_cold=$(PLOT_RUN)/ss_cold ff_hot=$(PLOT_RUN)/ff_hot

# the shortest bench of each block at the crossings of supply, temperature and process
# corners in corners/crossed.toml, three signoff sims at once
CROSSED_OUT ?= build/crossed
CROSSED_JOBS ?= 3
CROSSED_BENCHES ?=
crossed:
	$(TCLSH) corners/crossed.tcl $(CROSSED_OUT) $(CROSSED_JOBS) "$(CROSSED_BENCHES)"

# the shift bench at ss_cold from operating-point transients held 1, 3 and 10 us, three at
# once, which shows how far its reading depends on the state that a run starts from
SHIFT_START_OUT ?= build/shift_start
shift-start:
	@mkdir -p $(SHIFT_START_OUT); pids=""; \
	for hold in 1u 3u 10u; do \
	  HARNESS_HOLD=$$hold $(SIGNOFF) sim -j 1 $(CONFIG) shift --corner ss_cold --out $(SHIFT_START_OUT)/$$hold \
	    >$(SHIFT_START_OUT)/$$hold.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for hold in 1u 3u 10u; do echo "hold $$hold: $$(grep -h '^shift ss_cold' $(SHIFT_START_OUT)/$$hold.log)"; done; \
	exit $$status

clean:
	rm -rf build
