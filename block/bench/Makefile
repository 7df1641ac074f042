# Verilog bench of gsb_pufblock under Icarus Verilog. `rtl` runs it on the RTL with the cells'
# models, `synthesis` on the RTL mapped onto the kit's cells by Yosys, and `netlist` on the netlist
# given by NETLIST. The two gate-level targets add the check of the registers that follow the
# random bits, from a list that registers.py writes for their netlist. Each target runs the bench
# once at each sample offset in OFFSETS, with the bench's model of gsb_trng_1 in place of the
# cell's own, and writes a log of each run under BENCH_OUT. Use it as
# make -f block/bench/Makefile rtl from the project's root, or include it; its own variables start
# with BENCH_.
SHELL := bash
.SHELLFLAGS := -eo pipefail -c

ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
PDK_ROOT ?= /opt/pdk
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
PYTHON ?= python3
NETLIST ?=
BENCH_OUT ?= $(ROOT)/build/block/bench
# The model's offsets by name: zero, and the largest of each sign among the study's typ samples
OFFSETS ?= zero positive negative

BENCH_DIR := $(ROOT)/block/bench
BENCH_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
BENCH_KIT_MODELS := $(BENCH_KIT)/verilog/sg13g2_stdcell.v $(BENCH_KIT)/verilog/sg13g2_udp.v
BENCH_KIT_LIBERTY := $(BENCH_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BENCH_CELL_LIBERTY := $(ROOT)/lib/gusset_typ_1p20V_25C.lib
BENCH_CELL_MODELS := $(filter-out %/gsb_trng_1.v,$(wildcard $(ROOT)/cells/*/*.v))
BENCH_RTL := $(wildcard $(ROOT)/block/rtl/*.v)
BENCH_SOURCES := $(BENCH_DIR)/gsb_pufblock_tb.v $(BENCH_DIR)/gsb_trng_1_model.v
BENCH_INCLUDES := $(BENCH_DIR)/trng_table.vh $(ROOT)/block/powerup.vh
BENCH_MODELS := $(BENCH_SOURCES) $(BENCH_CELL_MODELS) $(BENCH_KIT_MODELS)
# The RTL's fine code after reset, which the bench checks in reset
BENCH_START_FINE := $(shell sed -n "s/^ *localparam \[6:0\] START_FINE = 7'd\([0-9][0-9]*\);.*/\1/p" \
	$(ROOT)/block/rtl/gsb_trng_calibrate.v)
BENCH_COMPILE = test -n "$(BENCH_START_FINE)" || { echo "bench: no START_FINE in \
	$(ROOT)/block/rtl/gsb_trng_calibrate.v" >&2; exit 1; }; \
	$(IVERILOG) -g2012 -s gsb_pufblock_tb -Pgsb_pufblock_tb.START_FINE=$(BENCH_START_FINE) \
	-I$(BENCH_DIR) -I$(ROOT)/block $(addprefix -I,$(sort $(dir $(BENCH_CELL_MODELS)))) -o $@ \
	$(BENCH_MODELS)
# A gate-level bench includes the registers.vh beside its program.
BENCH_GATES = -DREGISTER_CHECK -I$(@D)
BENCH_REGISTERS = $(PYTHON) $(BENCH_DIR)/registers.py --models $(BENCH_CELL_MODELS) \
	$(BENCH_DIR)/gsb_trng_1_model.v $(BENCH_KIT_MODELS) --netlist $< --output $@
BENCH_RTL_LOGS := $(foreach offset,$(OFFSETS),$(BENCH_OUT)/rtl_$(offset).log)
BENCH_SYNTHESIS_LOGS := $(foreach offset,$(OFFSETS),$(BENCH_OUT)/synthesis_$(offset).log)
BENCH_NETLIST_LOGS := $(foreach offset,$(OFFSETS),$(BENCH_OUT)/netlist_$(offset).log)

.PHONY: rtl synthesis netlist

rtl: $(BENCH_RTL_LOGS)
synthesis: $(BENCH_SYNTHESIS_LOGS)
netlist: $(BENCH_NETLIST_LOGS)

$(BENCH_OUT)/rtl.vvp: $(BENCH_RTL) $(BENCH_INCLUDES) $(BENCH_MODELS)
	mkdir -p $(@D)
	$(BENCH_COMPILE) $(BENCH_RTL)

# The RTL mapped onto the kit's flip-flops and gates, with the project's cells kept as black boxes.
# Yosys must find no latch.
$(BENCH_OUT)/synthesis/gsb_pufblock.v: $(BENCH_RTL) $(BENCH_CELL_LIBERTY)
	mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -l $(@D)/yosys.log -p "read_liberty -lib $(BENCH_KIT_LIBERTY); \
	  read_liberty -lib $(BENCH_CELL_LIBERTY); read_verilog $(BENCH_RTL); \
	  synth -flatten -top gsb_pufblock; select -assert-none t:\$$_DLATCH*; \
	  dfflibmap -dont_use sg13g2_dfrbp_* -liberty $(BENCH_KIT_LIBERTY); \
	  abc -liberty $(BENCH_KIT_LIBERTY); opt_clean; write_verilog -noattr -noexpr $@"

$(BENCH_OUT)/synthesis/registers.vh: $(BENCH_OUT)/synthesis/gsb_pufblock.v $(BENCH_DIR)/registers.py
	$(BENCH_REGISTERS)

$(BENCH_OUT)/synthesis/bench.vvp: $(BENCH_OUT)/synthesis/gsb_pufblock.v \
		$(BENCH_OUT)/synthesis/registers.vh $(BENCH_INCLUDES) $(BENCH_MODELS)
	$(BENCH_COMPILE) $(BENCH_GATES) $<

# The netlist also holds the kit's fill, decap, tap and antenna cells and gsb_tap2h.
$(BENCH_OUT)/netlist/registers.vh: $(NETLIST) $(BENCH_DIR)/registers.py
	test -n "$(NETLIST)" || { echo "netlist: give the netlist as NETLIST=path" >&2; exit 1; }
	mkdir -p $(@D)
	$(BENCH_REGISTERS)

$(BENCH_OUT)/netlist/bench.vvp: $(NETLIST) $(BENCH_OUT)/netlist/registers.vh $(BENCH_INCLUDES) \
		$(BENCH_MODELS)
	$(BENCH_COMPILE) $(BENCH_GATES) $(NETLIST)

# A failed run leaves its output in a .run file beside the log.
$(BENCH_RTL_LOGS): $(BENCH_OUT)/rtl_%.log: $(BENCH_OUT)/rtl.vvp
	$(VVP) -n $< +offset=$* | tee $@.run
	mv $@.run $@

$(BENCH_SYNTHESIS_LOGS): $(BENCH_OUT)/synthesis_%.log: $(BENCH_OUT)/synthesis/bench.vvp
	$(VVP) -n $< +offset=$* | tee $@.run
	mv $@.run $@

$(BENCH_NETLIST_LOGS): $(BENCH_OUT)/netlist_%.log: $(BENCH_OUT)/netlist/bench.vvp
	$(VVP) -n $< +offset=$* | tee $@.run
	mv $@.run $@
