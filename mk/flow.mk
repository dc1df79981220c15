# Conversion logic through the kit's stock OpenROAD flow (build/flow)

.PHONY: flow

flow:
	bash flow/run.sh
