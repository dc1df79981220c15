# Conversion logic: d_cosim library, counter netlist and the Icarus test

LOGIC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LOGIC_BUILD := $(LOGIC_ROOT)/build/logic
LOGIC_CASES := $(LOGIC_ROOT)/tests/cases/logic
LOGIC_RTL := $(addprefix $(LOGIC_ROOT)/rtl/,lunro_counters.sv lunro_logic.sv lunro_logic_cosim.sv)

LOGIC_PYTHON ?= $(or $(PYTHON),python3)
LOGIC_CELL_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIBERTY := $(LOGIC_CELL_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELL_SPICE := $(LOGIC_CELL_DIR)/spice/sky130_fd_sc_hd.spice

.PHONY: logic test-logic smoke-logic

logic: $(LOGIC_BUILD)/lunro_logic_cosim.so $(LOGIC_BUILD)/lunro_counters.spice

test-logic:
	cd $(LOGIC_ROOT) && $(LOGIC_PYTHON) -m pytest -q -p no:cacheprovider tests/test_logic.py

smoke-logic: logic
	cd $(LOGIC_ROOT) && ngspice -b $(LOGIC_CASES)/cosim_smoke.sp
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|g' $(LOGIC_CASES)/counters_supply.sp > $(LOGIC_BUILD)/counters_supply.sp
	cd $(LOGIC_ROOT) && ngspice -b $(LOGIC_BUILD)/counters_supply.sp

# d_cosim library
# vlnggen names its output after a source ending in .v, so for .sv sources it
# writes ".so" and "_obj_dir" in its working directory. We build in a scratch
# directory with an empty HOME and rename the result. The script quits with
# status 0 on a Verilator error, so the rule checks for the library itself.
$(LOGIC_BUILD)/lunro_logic_cosim.so: $(LOGIC_RTL)
	rm -rf $(LOGIC_BUILD)/cosim
	mkdir -p $(LOGIC_BUILD)/cosim/home
	cd $(LOGIC_BUILD)/cosim && HOME=$(LOGIC_BUILD)/cosim/home ngspice vlnggen \
		+incdir+$(LOGIC_ROOT)/rtl $(LOGIC_ROOT)/rtl/lunro_logic_cosim.sv < /dev/null > build.log 2>&1 \
		|| { cat build.log; exit 1; }
	test -f $(LOGIC_BUILD)/cosim/.so || { cat $(LOGIC_BUILD)/cosim/build.log; exit 1; }
	mv $(LOGIC_BUILD)/cosim/.so $@

# Counter netlist on kit cells
$(LOGIC_BUILD)/lunro_counters.json: $(LOGIC_ROOT)/rtl/lunro_counters.sv
	test -f $(LOGIC_LIBERTY) || { echo "no liberty file $(LOGIC_LIBERTY), is PDK_ROOT set?"; exit 1; }
	mkdir -p $(LOGIC_BUILD)
	mkdir -p $(LOGIC_BUILD)/tmp
	TMPDIR=$(LOGIC_BUILD)/tmp yosys -q -l $(LOGIC_BUILD)/lunro_counters.yosys.log -p " \
		read_liberty -lib $(LOGIC_LIBERTY); \
		read_slang $<; \
		synth -top lunro_counters -flatten; \
		dfflibmap -liberty $(LOGIC_LIBERTY); \
		abc -liberty $(LOGIC_LIBERTY) -dont_use *lpflow* -dont_use *probe*; \
		opt_clean -purge; \
		check -assert; \
		stat -liberty $(LOGIC_LIBERTY); \
		write_json $@"

$(LOGIC_BUILD)/lunro_counters.spice: $(LOGIC_BUILD)/lunro_counters.json $(LOGIC_ROOT)/rtl/yosys_to_spice.py
	$(LOGIC_PYTHON) $(LOGIC_ROOT)/rtl/yosys_to_spice.py $< \
		--cells $(LOGIC_CELL_SPICE) --top lunro_counters --ports "CKA CKB CLK RST_N" \
		--source rtl/lunro_counters.sv --output $@
