# Verilog bench of gsb_pufblock under Icarus Verilog. `rtl` runs it on the RTL with the cells'
# models, `netlist` on the netlist given by NETLIST. Both run it once at each sample offset in
# OFFSETS, with the bench's model of gsb_trng_1 in place of the cell's own, and write a log of each
# run under BENCH_OUT. Use it as make -f block/bench/Makefile rtl from the project's root, or
# include it; its own variables start with BENCH_.
SHELL := bash
.SHELLFLAGS := -eo pipefail -c

ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
PDK_ROOT ?= /opt/pdk
IVERILOG ?= iverilog
VVP ?= vvp
NETLIST ?=
BENCH_OUT ?= $(ROOT)/build/block/bench
# The model's offsets by name: zero, and the largest of each sign among the study's typ samples
OFFSETS ?= zero positive negative

BENCH_DIR := $(ROOT)/block/bench
BENCH_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
BENCH_KIT_MODELS := $(BENCH_KIT)/sg13g2_stdcell.v $(BENCH_KIT)/sg13g2_udp.v
BENCH_CELL_MODELS := $(filter-out %/gsb_trng_1.v,$(wildcard $(ROOT)/cells/*/*.v))
BENCH_RTL := $(wildcard $(ROOT)/block/rtl/*.v)
BENCH_SOURCES := $(BENCH_DIR)/gsb_pufblock_tb.v $(BENCH_DIR)/gsb_trng_1_model.v
BENCH_INCLUDES := $(BENCH_DIR)/trng_table.vh $(ROOT)/block/powerup.vh
BENCH_COMPILE = $(IVERILOG) -g2012 -s gsb_pufblock_tb -I$(BENCH_DIR) -I$(ROOT)/block \
	$(addprefix -I,$(sort $(dir $(BENCH_CELL_MODELS)))) -o $@ $(BENCH_SOURCES) \
	$(BENCH_CELL_MODELS) $(BENCH_KIT_MODELS)
BENCH_RTL_LOGS := $(foreach offset,$(OFFSETS),$(BENCH_OUT)/rtl_$(offset).log)
BENCH_NETLIST_LOGS := $(foreach offset,$(OFFSETS),$(BENCH_OUT)/netlist_$(offset).log)

.PHONY: rtl netlist

rtl: $(BENCH_RTL_LOGS)
netlist: $(BENCH_NETLIST_LOGS)

$(BENCH_OUT)/rtl.vvp: $(BENCH_RTL) $(BENCH_SOURCES) $(BENCH_INCLUDES) $(BENCH_CELL_MODELS) \
		$(BENCH_KIT_MODELS)
	mkdir -p $(BENCH_OUT)
	$(BENCH_COMPILE) $(BENCH_RTL)

# The netlist also holds the kit's fill, decap, tap and antenna cells and gsb_tap2h.
$(BENCH_OUT)/netlist.vvp: $(NETLIST) $(BENCH_SOURCES) $(BENCH_INCLUDES) $(BENCH_CELL_MODELS) \
		$(BENCH_KIT_MODELS)
	test -n "$(NETLIST)" || { echo "netlist: give the netlist as NETLIST=path" >&2; exit 1; }
	mkdir -p $(BENCH_OUT)
	$(BENCH_COMPILE) $(NETLIST)

# A failed run leaves its output in a .run file beside the log.
$(BENCH_RTL_LOGS): $(BENCH_OUT)/rtl_%.log: $(BENCH_OUT)/rtl.vvp
	$(VVP) -n $< +offset=$* | tee $@.run
	mv $@.run $@

$(BENCH_NETLIST_LOGS): $(BENCH_OUT)/netlist_%.log: $(BENCH_OUT)/netlist.vvp
	$(VVP) -n $< +offset=$* | tee $@.run
	mv $@.run $@
