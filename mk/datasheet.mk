# Datasheet plots from named runs, outside CI

MARGIN_RUN := build/signoff/margin_tt
MARGIN_PARAMS := $(MARGIN_RUN)/spec/model/tt/params.txt
CHANNEL_RUN := build/signoff/ds_channel_tt

.PHONY: margin-scan channel-plot

margin-scan: $(MARGIN_PARAMS) model
	python3 tools/margin_scan.py $(MARGIN_PARAMS) $(MARGIN_RUN)/scan --png doc/img/margin_scan_tt.png

# The model bench runs only when its parameters are missing: the scan reads the run's eye
# centre and trip level, and a rebuilt netlist alone should not restart it.
$(MARGIN_PARAMS): | netlist headers layout model
	signoff sim signoff/ancor.toml model --corner tt --out $(MARGIN_RUN)

channel-plot: netlist headers layout
	signoff sim benches/datasheet.toml channel_loss --corner tt --out $(CHANNEL_RUN)
	python3 tools/channel_plot.py $(CHANNEL_RUN) doc/img/channel_loss_tt.png
