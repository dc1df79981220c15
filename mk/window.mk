# Static trips and hysteresis of the window comparators, apart from their lag on a ramp

.PHONY: window-static

# bias, pair and window on a 0.25 mV/us ramp, half the rate of window_dc, with the window's
# supply current; WINDOW_CORNERS=tt,ss_cold,ff_hot for all three
WINDOW_CORNERS ?= tt
window-static:
	signoff sim signoff/lunro.toml window_static --corner $(WINDOW_CORNERS) --schematic
	@for corner in $$(echo $(WINDOW_CORNERS) | tr ',' ' '); do \
		echo "$$corner:"; \
		grep -E '^(static_|hysteresis_|window_u)' \
			build/signoff/lunro.sim.window_static/spec/window_static/$$corner/run.log; \
	done
