PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/mekref.toml
PACKAGES := numpy scipy control matplotlib pytest cocotb gdstk

# every configuration in signoff/ but the locked limits that they include
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

.PHONY: setup gds loop phase-noise test pytest signoff $(SIGNOFF_RUNS) pending ring bias comparator divbuf converter logic flow crossings refpath-primary extracted layout-plot plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# the drawn converter and non-overlap generator, and their extraction for the
# refpath check on the primary set (signoff extracts for its own runs)
GDS := build/gds/converter.gds build/gds/nonoverlap.gds
EXTRACTED := build/extracted/converter.spice build/extracted/nonoverlap.spice

$(GDS) &: layout/converter.py
	$(PYTHON) layout/converter.py --dir build/gds

$(EXTRACTED) &: $(GDS) circuits/converter.spice circuits/nonoverlap.spice signoff/converter.toml
	signoff extract signoff/converter.toml converter nonoverlap

gds: $(GDS)

extracted: $(EXTRACTED)

# the transistor loop at one corner in the specification's two-run form,
# its figures and the settling run's lock transient
# signoff sim exits 1 while any row is missed or unmeasured, so the run is
# taken as complete when it has printed every figure and drawn the plot
loop: setup $(GDS)
	@run=build/signoff/mekref.sim.loop/spec/loop/$(CORNER); \
	rm -rf $$run; \
	signoff sim $(CONFIG) loop --corner $(CORNER); \
	test -s $$run/lock_transient.png || { echo "loop run drew no lock transient" >&2; exit 1; }; \
	for figure in hold_error_pct start_offset_pct period_spread_pct duty_pct power_mw \
	    settle_us final_mhz lock_flag trim_error_pct agreement_pct count_error correction_pct \
	    code band settling_cpu_s lock_cpu_s cpu_s; do \
	  grep -q "^$$figure = " $$run/command.log || { echo "loop run printed no $$figure" >&2; exit 1; }; \
	done; \
	mkdir -p doc/img; \
	cp $$run/lock_transient.png doc/img/lock_transient_$(CORNER).png

# the model bench at ss, its jitter estimate and the phase noise plot that
# mekref.jitter draws in the run folder
phase-noise: setup $(GDS)
	@run=build/signoff/mekref.sim.model/spec/model/ss; \
	rm -rf $$run; \
	signoff sim $(CONFIG) model --corner ss; \
	test -s $$run/jitter/phase_noise.png || { echo "model run drew no phase noise plot" >&2; exit 1; }; \
	for figure in jitter_acc_ps jitter_period_ps isf_gamma_rms isf_gamma_dc ring_flicker_corner_mhz \
	    jitter_ring_white_pct jitter_ring_flicker_pct jitter_ring_source_pct jitter_reference_pct \
	    jitter_converter_pct jitter_comparator_pct jitter_bias_pct jitter_resistors_pct jitter_hold_pct \
	    converter_noise_pa_rthz comparator_noise_pa_rthz bias_noise_pa_rthz resistors_noise_pa_rthz \
	    reference_noise_pa_rthz noise_bandwidth_khz jitter_cpu_s; do \
	  grep -q "^$$figure = " $$run/command.log || { echo "model run printed no $$figure" >&2; exit 1; }; \
	done; \
	mkdir -p doc/img; \
	cp $$run/jitter/phase_noise.png doc/img/phase_noise_ss.png

# what CI runs
test: setup
	@$(MAKE) --no-print-directory $(GDS) $(EXTRACTED)
	@$(MAKE) --no-print-directory pytest
	@$(MAKE) --no-print-directory -j $(words refpath-primary $(SIGNOFF_RUNS)) --output-sync=target \
	  refpath-primary $(SIGNOFF_RUNS); status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; \
	echo "wall time, pytest: $$(( $$(date +%s) - start )) s"; exit $$status

# the configurations run side by side, and signoff shares the cores among its runs
signoff: $(SIGNOFF_RUNS)

# the drawn converter's configuration gives way to mekref.toml's transistor loop
# runs, the longest of CI, which have time-outs
NICENESS_converter := 5

$(SIGNOFF_RUNS): signoff-%: $(GDS)
	@start=$$(date +%s); nice -n $(or $(NICENESS_$*),0) signoff run signoff/$*.toml; status=$$?; \
	echo "wall time, signoff run signoff/$*.toml: $$(( $$(date +%s) - start )) s"; \
	$(PYTHON) -m mekref.cpu_report build/signoff/$*; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the refpath bench on the kit's primary model set, which applies res_xhigh_po's
# temperature coefficient; it fails on a miss that signoff/pending does not list
# it runs beside signoff in CI at a lower priority, so that signoff's runs, which
# have time-outs, keep their cores
refpath-primary: $(EXTRACTED)
	@start=$$(date +%s); nice -n 10 $(PYTHON) -m mekref.refpath --primary --dir build/refpath/primary; status=$$?; \
	echo "wall time, refpath on the primary set: $$(( $$(date +%s) - start )) s"; exit $$status

ring bias comparator divbuf: $(GDS)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the converter's bench belongs to the drawn converter's configuration
converter: $(GDS)
	signoff sim signoff/converter.toml converter --corner $(CORNER)

# the logic bench fits the model at tt, ss and ff in its own run, then runs its cases
logic: setup $(GDS)
	signoff sim $(CONFIG) logic --corner tt

# the logic through the stock OpenROAD flow at its own slow and fast corners,
# from FLOW_HOME and PDK_ROOT, with its results in build/flow
flow:
	signoff sim $(CONFIG) flow --corner tt

layout-plot: $(GDS)
	mkdir -p doc/img
	$(PYTHON) layout/plot.py $(GDS) --out doc/img/converter_layout.png

plots: $(GDS)
	mkdir -p doc/img
	signoff sim $(CONFIG) ring --corner tt
	cp build/signoff/mekref.sim.ring/spec/ring/tt/ring_tuning.png doc/img/ring_tuning.png

clean:
	rm -rf build

# every block bench once at the crossings of the corners, on the primary set;
# a one-off record for the design notes, not part of CI
crossings: $(EXTRACTED)
	$(PYTHON) -m mekref.crossings --jobs 2
