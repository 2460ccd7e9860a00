RTL_SOURCES := rtl/edge_counter.sv rtl/band_search.sv rtl/lock_detect.sv rtl/freq_monitor.sv \
	rtl/loop_filter.sv rtl/prop_table.sv rtl/pll_ctrl.sv rtl/pll_cosim.sv

# register reset values per co-simulation build, as pll_cosim parameters
# CTRL: bit 0 enable, bit 2 auto_relock, bit 3 manual, bits 6:4 start gear, bit 7 search
COSIM_CONFIGS += product behavioural_acquire behavioural_track loop_tt loop_ss loop_ff
cosim_params_product :=
cosim_params_behavioural_acquire := RESET_CTRL=53 RESET_RATIO=15 RESET_PRESET_BAND=9 RESET_PRESET_FINE=160 BIAS_WAIT=0
# transistor loop at each corner: N = 31 in the last acquisition gear, from the preset codes for
# 3.1 GHz that the dco bench printed at that corner (preset_band_n31, preset_fine_n31; signoff sim,
# schematic, with the four-segment bank of revision fbf51df)
cosim_params_loop_tt := RESET_CTRL=53 RESET_RATIO=15 RESET_PRESET_BAND=8 RESET_PRESET_FINE=131 BIAS_WAIT=0 CODES_FROM_RESET=1
cosim_params_loop_ss := RESET_CTRL=53 RESET_RATIO=15 RESET_PRESET_BAND=0 RESET_PRESET_FINE=171 BIAS_WAIT=0 CODES_FROM_RESET=1
cosim_params_loop_ff := RESET_CTRL=53 RESET_RATIO=15 RESET_PRESET_BAND=18 RESET_PRESET_FINE=58 BIAS_WAIT=0 CODES_FROM_RESET=1
cosim_params_behavioural_track := RESET_CTRL=69 RESET_RATIO=15 RESET_PRESET_BAND=9 RESET_PRESET_FINE=160 BIAS_WAIT=0

# a configuration not listed takes COSIM_PARAMS from the command line, and a bench
# may build into a folder of its own with COSIM_DIR
COSIM_PARAMS ?=
COSIM_DIR ?= build/cosim
cosim_params = $(if $(filter $(1),$(COSIM_CONFIGS)),$(cosim_params_$(1)),$(COSIM_PARAMS))

.PHONY: cosim rtl-lint cosim-force
.PRECIOUS: $(COSIM_DIR)/%/params

cosim: $(foreach config,$(COSIM_CONFIGS),$(COSIM_DIR)/$(config)/pll_cosim.so)

# the parameter file changes only when the parameters do, so a build reruns exactly then
$(COSIM_DIR)/%/params: cosim-force
	@mkdir -p $(@D)
	@echo '$(call cosim_params,$*)' | cmp -s - $@ || echo '$(call cosim_params,$*)' > $@

# vlnggen names its library after the first *.v argument and writes a bare ".so" for .sv
# sources. It also exits 0 when Verilator fails, so the library's presence is checked.
# Without --x-initial-edge the two-state start values hide the first reset edge from the
# registers, and the codes stay at zero until the first reference edge.
$(COSIM_DIR)/%/pll_cosim.so: $(COSIM_DIR)/%/params $(RTL_SOURCES) rtl/cosim.mk
	rm -rf $(@D)/_obj_dir $(@D)/.so $@
	cd $(@D) && ngspice vlnggen -- --x-initial-edge $(addprefix -G,$(call cosim_params,$*)) \
		--top-module pll_cosim $(abspath $(RTL_SOURCES)) > vlnggen.log 2>&1
	@test -f $(@D)/.so || { tail -n 40 $(@D)/vlnggen.log; echo "vlnggen failed for $*"; exit 1; }
	mv $(@D)/.so $@

rtl-lint:
	verilator --lint-only -Wall --top-module pll_cosim $(RTL_SOURCES)
	verilator --lint-only -Wall --top-module pll_ctrl -GBIAS_WAIT=0 -GGEAR_CYCLES=64 \
		$(filter-out rtl/pll_cosim.sv,$(RTL_SOURCES))
