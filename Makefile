CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIGNOFF ?= signoff

.PHONY: all meas test check signoff loop plots clean

all: meas

meas:
	$(MAKE) -C meas

test: meas
	$(MAKE) -C meas test

# every configuration, whole; OPEN passes, FAIL and ERROR stop here
signoff: meas
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff

loop: meas
	$(SIGNOFF) sim signoff/elkdroopclock.toml loop --corner tt

plots: meas
	bash doc/plots/make_plots.sh

clean:
	rm -rf build
