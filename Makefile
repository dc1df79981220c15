# lunro build, simulation and test

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
empty :=
space := $(empty) $(empty)

include mk/logic.mk
include mk/layout.mk
include mk/study.mk
include mk/window.mk
include mk/model.mk
include mk/flow.mk
include mk/setup.mk

.PHONY: all sim test unit signoff headroom clean

all: logic

# Typical nine-input conversion, one line a level. The run is one ngspice of about 1,000
# CPU-s, so a line every 30 s shows that it is alive.
sim: logic layout python-packages
	@echo "make sim: convert9 at tt, one transient of 23.6 us, about 17 minutes on one core"
	@signoff sim signoff/lunro.toml convert9 --corner tt & run=$$!; start=$$SECONDS; \
	while kill -0 $$run 2>/dev/null; do \
		sleep 30; \
		kill -0 $$run 2>/dev/null && echo "make sim: $$(( (SECONDS - start) / 60 )) min $$(( (SECONDS - start) % 60 )) s, simulating"; \
	done; \
	wait $$run
	@grep -h '^# level_mv' build/signoff/lunro.sim.convert9/spec/convert9/tt/post.log

test: logic layout python-packages unit signoff

unit: python-packages
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: logic layout python-packages
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

HEADROOM_PAIR := dv_mv vsd_pair_a vsd_pair_b vsd_tail_b casc_margin_a casc_margin_b vna vnb
HEADROOM_SINK := dv_mv vg_a vg_b vds_sink_a vds_sink_b

headroom:
	signoff sim signoff/lunro.toml headroom --corner ss_cold,ff_hot --schematic -j 2
	@for corner in ss_cold ff_hot; do \
		log=build/signoff/lunro.sim.headroom/spec/headroom/$$corner/run.log; \
		echo "$$corner, DC: $(HEADROOM_PAIR)"; \
		grep -E '^($(subst $(space),|,$(HEADROOM_PAIR))) ' $$log | head -n $$((9 * $(words $(HEADROOM_PAIR)))) | \
			awk '{printf "%s ", $$3} NR % $(words $(HEADROOM_PAIR)) == 0 {print ""}'; \
		echo "$$corner, running rings: $(HEADROOM_SINK)"; \
		grep -v from= $$log | grep -E '^($(subst $(space),|,$(HEADROOM_SINK))) ' | tail -n $$((9 * $(words $(HEADROOM_SINK)))) | \
			awk '{printf "%s ", $$3} NR % $(words $(HEADROOM_SINK)) == 0 {print ""}'; \
	done

clean:
	rm -rf build
