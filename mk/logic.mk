# Logic: lint, synthesis check, the Verilator bench around the model and the Icarus reset test

RTL := rtl/deser16.sv rtl/prbs7_gen.sv rtl/prbs7_chk.sv rtl/burst_seq.sv rtl/offset_cal.sv \
  rtl/regs.sv rtl/ancor_logic.sv
LOGIC_MODEL_SOURCES := model/params.sv model/pd.sv model/tia.sv model/level_det.sv model/gain_det.sv \
  model/lim_amp.sv model/slicer.sv model/ancor_model.sv
LOGIC_BUILD := build/logic

.PHONY: lint logic-bench logic-reset
all: logic-bench logic-reset lint
lint: $(LOGIC_BUILD)/synth.log
	verilator --lint-only -Wall --top-module ancor_logic $(RTL)

# Yosys's abc needs a writable TMPDIR
$(LOGIC_BUILD)/synth.log: $(RTL)
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $@ -p "read_slang $(RTL); hierarchy -check -top ancor_logic; synth -top ancor_logic; check -assert"

logic-bench: $(LOGIC_BUILD)/Vlogic_tb
logic-reset: $(LOGIC_BUILD)/logic_reset_tb.vvp

# Waivers, one reason each:
#  BLKSEQ        the models and the bench update real-valued state in order within one step
#  ZERODLY       clock phase and stimulus delays come from plusargs at run time
LOGIC_WAIVERS := -Wno-BLKSEQ -Wno-ZERODLY

$(LOGIC_BUILD)/Vlogic_tb: $(RTL) $(LOGIC_MODEL_SOURCES) benches/logic_tb.sv mk/logic.mk
	@mkdir -p $(@D)
	TMPDIR=/tmp verilator --binary --timing -Wall --assert $(LOGIC_WAIVERS) -j 1 $(VERILATOR_CXX_OPT) --top-module logic_tb \
	  -Mdir $(LOGIC_BUILD)/verilator -o ../Vlogic_tb $(LOGIC_MODEL_SOURCES) $(RTL) benches/logic_tb.sv

$(LOGIC_BUILD)/logic_reset_tb.vvp: $(RTL) benches/logic_reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s logic_reset_tb $(RTL) benches/logic_reset_tb.sv
