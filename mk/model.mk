# Real-number model: the model bench at the three corners, the long model records, the noise
# estimate and the datasheet plots. RUN names a signoff run folder whose model bench made the
# parameters (a CI run's build/signoff/lunro, or that of make model-params).

MODEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
MODEL_BUILD := $(MODEL_ROOT)/build/model
MODEL_CORNERS := tt ss_cold ff_hot
RUN ?= $(MODEL_ROOT)/build/signoff/lunro.sim.model
MODEL_PARAMS = $(foreach corner,$(MODEL_CORNERS),$(RUN)/spec/model/$(corner)/model_parameters.txt)

.PHONY: model-params inl ripple-long noise datasheet

# the model bench alone, about 6 CPU-minutes a corner
model-params:
	signoff sim signoff/lunro.toml model --corner tt,ss_cold,ff_hot

# 466 steps of 1 mV through the logic, 16 codes each, at each corner's supply
inl:
	cd $(MODEL_ROOT) && python3 scripts/lunro_model.py inl $(MODEL_PARAMS) \
		--vdda tt=1.8,ss_cold=1.62,ff_hot=1.98 --build $(MODEL_BUILD)

# 4096 codes at +120 mV with 100 mV peak-to-peak at 1 MHz on VDDA, and without
ripple-long:
	cd $(MODEL_ROOT) && python3 scripts/lunro_model.py ripple-long $(RUN)/spec/model/tt/model_parameters.txt \
		--build $(MODEL_BUILD)

# input-referred noise of the pair and loads from .noise, an estimate
noise:
	signoff sim signoff/lunro.toml noise --corner tt,ss_cold,ff_hot --schematic

# plots for doc/datasheet.md from RUN and the model records
datasheet: inl ripple-long
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	cd $(MODEL_ROOT) && python3 scripts/datasheet_plots.py --run $(RUN) --model $(MODEL_BUILD) --out doc/plots
