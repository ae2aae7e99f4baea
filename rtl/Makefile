# inval_bist, the March C- controller: its Icarus benches and its lint.
#   make -C rtl check   compile (iverilog -g2012) and run both benches: the self-checking
#                       bench (prints "failures = N") and the reset test (prints
#                       "reset_unknown_outputs = N"); exits non-zero when a compile or a
#                       run fails or a summary line is missing. About a second.
#   make -C rtl lint    verilator --lint-only -Wall on the design
#   make -C rtl synth   yosys (read_slang built in): a generic synthesis and its cell count
#   make -C rtl gls     yosys and abc onto sg13g2_stdcell (typical Liberty), then both
#                       benches on that netlist with the kit's cell models (zero delay: a
#                       check of the mapping, not of timing, which is the flow's)
# Build products go to $(OUT): the run's folder under signoff ($SIGNOFF_DIR), else
# build/rtl. Nothing is written into rtl/.

HERE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ifneq ($(strip $(SIGNOFF_DIR)),)
OUT  ?= $(SIGNOFF_DIR)/rtl
else
OUT  ?= $(HERE)/../build/rtl
endif

IVERILOG ?= iverilog
VVP      ?= vvp
DESIGN   := $(HERE)/inval_bist.sv
MODEL    := $(HERE)/tb/inval_mem_model.sv
TB       := $(HERE)/tb/tb_inval_bist.sv
TB_RESET := $(HERE)/tb/tb_inval_bist_reset.sv

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB_TT   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_V  := $(STDCELL)/verilog/sg13g2_udp.v $(STDCELL)/verilog/sg13g2_stdcell.v

.PHONY: check lint synth gls clean

check: $(OUT)/tb.vvp $(OUT)/tb_reset.vvp
	@$(VVP) -n $(OUT)/tb.vvp > $(OUT)/tb.log 2>&1; rc=$$?; cat $(OUT)/tb.log; \
	  test $$rc -eq 0 || { echo "bist_rtl: the bench's simulation failed (exit $$rc)"; exit 1; }
	@test $$(grep -Ec '^failures = [0-9]+$$' $(OUT)/tb.log) -eq 1 || \
	  { echo "bist_rtl: the bench printed no single 'failures = N' line"; exit 1; }
	@$(VVP) -n $(OUT)/tb_reset.vvp > $(OUT)/tb_reset.log 2>&1; rc=$$?; cat $(OUT)/tb_reset.log; \
	  test $$rc -eq 0 || { echo "bist_rtl: the reset test's simulation failed (exit $$rc)"; exit 1; }
	@test $$(grep -Ec '^reset_unknown_outputs = [0-9]+$$' $(OUT)/tb_reset.log) -eq 1 || \
	  { echo "bist_rtl: the reset test printed no single 'reset_unknown_outputs = N' line"; exit 1; }

# always recompiled: a run reads the sources as they are
$(OUT)/tb.vvp: $(DESIGN) $(MODEL) $(TB) FORCE | $(OUT)
	@$(IVERILOG) -g2012 -o $@ $(DESIGN) $(MODEL) $(TB)

$(OUT)/tb_reset.vvp: $(DESIGN) $(TB_RESET) FORCE | $(OUT)
	@$(IVERILOG) -g2012 -o $@ $(DESIGN) $(TB_RESET)

$(OUT):
	@mkdir -p $@

lint:
	verilator --lint-only -Wall $(DESIGN)

synth:
	yosys -q -p "read_slang $(DESIGN); synth -top inval_bist; stat"

# the kit's cell models draw Icarus "sorry" lines on their specify blocks: dropped
gls: | $(OUT)
	@yosys -q -p "read_slang $(DESIGN); synth -top inval_bist -flatten; \
	  dfflibmap -liberty $(LIB_TT); abc -liberty $(LIB_TT); opt_clean; \
	  write_verilog -noattr $(OUT)/inval_bist_gl.v"
	@$(IVERILOG) -g2012 -o $(OUT)/gl_tb.vvp $(CELLS_V) $(OUT)/inval_bist_gl.v $(MODEL) $(TB) 2>/dev/null
	@$(IVERILOG) -g2012 -o $(OUT)/gl_tb_reset.vvp $(CELLS_V) $(OUT)/inval_bist_gl.v $(TB_RESET) 2>/dev/null
	@$(VVP) -n $(OUT)/gl_tb.vvp | grep -E '^(FAIL|failures =)'
	@$(VVP) -n $(OUT)/gl_tb_reset.vvp | grep -E '^(UNKNOWN|reset_unknown_outputs =)'

clean:
	rm -rf $(OUT)

FORCE:
