# ANCOR build: leaf netlists from xschem, corner headers for the block benches

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
KIT := $(PDK_ROOT)/$(PDK)/libs.tech
XSCHEMRC := $(KIT)/xschem/xschemrc
COMBINED := $(KIT)/combined
XSCHEM_HOME ?= $(CURDIR)/build/xschem-home

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SUBCKTS := $(CELLS:%=build/subckt/%.spice)
CORNERS := tt ss ff
HEADERS := $(CORNERS:%=build/corners/%.spice) build/corners/stdcells.spice

.PHONY: all netlist headers test lane offset clean
all: netlist headers

netlist: $(NETLISTS) $(SUBCKTS)
headers: $(HEADERS)

# xschem wants a writable HOME/.xschem; undo in memory lets several run at once
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory' \
	  --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# the same netlist with the top .subckt and .ends restored, for decks that include it
build/subckt/%.spice: build/netlist/%.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# the kit's standard cells as transistors, with the junction areas that the kit leaves out
STDCELLS_KIT := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
build/corners/stdcells.spice: tools/stdcell_areas.py
	@mkdir -p $(@D)
	python3 tools/stdcell_areas.py $(STDCELLS_KIT) $@ build/stdcells

# kit sections inlined, which avoids the slow .lib call
build/corners/%.spice: tools/corner_header.sh
	@mkdir -p $(@D)
	sh tools/corner_header.sh $(COMBINED) $* > $@

test: netlist headers
	python3 -m pytest -q tests

lane: netlist headers
	signoff sim signoff/ancor.toml lane --corner tt

# 30 mismatch samples at tt, two at a time
offset: netlist headers
	signoff sim signoff/ancor.toml offset --corner tt -j 2

clean:
	rm -rf build

# Each block's shortest bench at the locked corners and the crossings, outside CI. One
# signoff sim a bench and corner, each into its own run folder so that corners of one bench
# can run side by side, and signoff's own verdict names each corner's status.
CROSSING_CORNERS := tt ss ff ss_m40_1v89_hi ss_m40_1v71_hi ff_95_1v71_hi ff_95_1v71_lo \
  sf_95_1v71_hi fs_m40_1v89_lo fs_95_1v71_hi tt_27_1v8_hi tt_27_1v8_lo
CROSSING_BENCHES := loop tia_dc level_det_tran level_det_rest threshold_drift level_det_ac gain_det_trip \
  rx_pad_load bias_startup lim_amp_ac os_dac_transfer slicer_resolve clk_buf_duty clk_div_reset \
  demux_latency level_char ac cal_residual
CROSSING_TT_BENCHES := supply_tia supply_level_det supply_gain_det supply_lim_amp
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_CORNERS:%=build/crossings/$(bench).%.log)) \
  $(CROSSING_TT_BENCHES:%=build/crossings/%.tt.log)

.PHONY: crossings crossings-clean
crossings: crossings-clean
	$(MAKE) $(CROSSING_LOGS)
	python3 tools/crossings_table.py --run "Run on the design of commit $$(git rev-parse --short HEAD)." build/crossings doc/crossings.md $(CROSSING_BENCHES) $(CROSSING_TT_BENCHES:%=%@tt)

crossings-clean: all
	rm -rf build/crossings

# $* is BENCH.CORNER
build/crossings/%.log:
	@mkdir -p $(@D)
	signoff sim benches/crossings.toml $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) \
	  --out build/crossings/runs/$* > $@.part 2>&1; echo "exit $$?" >> $@.part
	mv $@.part $@

# Verilator testbenches of the model and the logic: their C++ at -O2 instead of Verilator's
# -Os, because the benches run them many times and a 1,000-burst run takes 17 % less time,
# with the same results
VERILATOR_CXX_OPT := -MAKEFLAGS OPT_FAST=-O2

# logic and model builds
-include mk/*.mk
