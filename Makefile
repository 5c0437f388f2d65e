PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/mekref.toml
PACKAGES := numpy scipy control matplotlib pytest cocotb gdstk

.PHONY: setup loop test pytest signoff pending ring bias comparator behavioural plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# the typical transistor loop, its figures and its lock transient
loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)
	mkdir -p doc/img
	cp build/signoff/mekref.sim.loop/spec/loop/$(CORNER)/lock_transient.png doc/img/lock_transient_$(CORNER).png

# what CI runs
test: setup
	@$(MAKE) --no-print-directory pytest signoff pending

pytest:
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; \
	echo "wall time, pytest: $$(( $$(date +%s) - start )) s"

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "wall time, signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

ring bias comparator:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# loop on behavioural stand-ins, outside signoff, at tt
behavioural:
	mkdir -p build/behavioural
	$(PYTHON) -m mekref.loop --behavioural $(or $(BLOCKS),all) --corner tt \
	  --dir build/behavioural --stop-us 4

plots:
	mkdir -p doc/img
	signoff sim $(CONFIG) ring --corner tt
	cp build/signoff/mekref.sim.ring/spec/ring/tt/ring_tuning.png doc/img/ring_tuning.png

clean:
	rm -rf build
