# Block studies and crossed corners, run once outside CI and recorded in doc/notes

STUDY := study/crossed.toml
STUDY_RUNS := build/signoff/crossed.sim
RING_CORNERS := tt,ss_cold,ff_hot,ss_cold_hv,ff_hot_lv
CROSSED_CORNERS := ss_cold_hv,ss_cold_hv_rlow,ff_hot_lv,ff_hot_lv_rhigh

.PHONY: ring-study crossed

# f at 7, 10 and 13 uA and the 30-sample spread, for the drawn ring and both per-stage rings
ring-study:
	for bench in ring_block_a ring_block_b ring_block_first; do \
		signoff sim $(STUDY) $$bench --corner $(RING_CORNERS) || exit 1; \
	done
	signoff sim $(STUDY) ring_block_a --corner tt --samples 30
	signoff sim $(STUDY) ring_block_first --corner tt --samples 30

# each block's shortest bench, and convert5, at the crossed corners
# A bench that fails at one corner does not stop the others; make fails at the end.
crossed: logic
	status=0; \
	for bench in offset startup window convert5; do \
		signoff sim $(STUDY) $$bench --corner $(CROSSED_CORNERS) --samples 0 \
			--out build/signoff/crossed.$$bench || status=1; \
	done; \
	exit $$status

.PHONY: overrange iref-late ripple-counters offset-300

# rail codes of the right sign and both rings under 300 MHz, fast and hot
overrange: logic
	signoff sim signoff/lunro.toml overrange --corner ff_hot

# VALID and both window flags low until IREF arrives
iref-late: logic
	signoff sim signoff/lunro.toml iref_late --corner tt,ss_cold,ff_hot

# the ripple run with the counters' own transistors on VDDD, slow and cold; about an hour
ripple-counters: logic
	signoff sim signoff/lunro.toml ripple_counters --corner ss_cold

# 300 mismatch samples of the offset bench at tt
offset-300:
	signoff sim signoff/lunro.toml offset --corner tt --samples 300
