# Model testbench: the real-number models and the logic in one Verilator binary, which
# serves every corner because the parameters are read at run time.

MODEL_TB_SOURCES := model/params.sv $(filter-out model/params.sv,$(sort $(wildcard model/*.sv))) \
  $(sort $(wildcard rtl/*.sv)) benches/model_tb.sv
MODEL_BINARY := build/model/model_tb

# Waivers, one reason each:
#  BLKSEQ        the models and the bench update real-valued state in order within one step
#  INITIALDLY    the bench drives the bus and strobes with nonblocking writes after an lclk edge
#  ZERODLY       clock phase and stimulus delays come from plusargs at run time
#  DECLFILENAME  the parameter package lives in params.sv
#  PROCASSINIT   the bench's counters and flags start from their declared values
MODEL_TB_WAIVERS := -Wno-BLKSEQ -Wno-INITIALDLY -Wno-ZERODLY -Wno-DECLFILENAME -Wno-PROCASSINIT

.PHONY: model
all: model
model: $(MODEL_BINARY)

$(MODEL_BINARY): $(MODEL_TB_SOURCES) mk/model.mk
	@mkdir -p build/model
	TMPDIR=/tmp verilator --binary --timing -Wall --assert $(MODEL_TB_WAIVERS) \
	  $(VERILATOR_CXX_OPT) --top-module model_tb -Mdir build/model/obj -o ../model_tb $(MODEL_TB_SOURCES)
