# panramp: build, views and checks of the shared-ramp DAC

CHANNELS ?= 3
BITS ?= 10
BUILD ?= build
JOBS ?= $(shell nproc)
DEVICES := nfet_01v8_lvt,pfet_01v8_lvt,nfet_03v3_nvt
CORNERS := tt,ss,ff,sf,fs
TEMPS := -55,27,125
PANRAMP := target/release/panramp
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')
SEQUENCER_SOURCES := rtl/sequencer.sv flow/config.mk flow/sequencer.sdc flow/post_cts.tcl
PDK_ROOT ?= /opt/pdk
# the kit's slow and fast Liberty corners that the sequencer's own STA check reads
STA_CORNERS := ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95 ff_100C_1v95
TOP := dac$(BITS)_$(CHANNELS)ch
# the top's analog ring must hold the analog cells and leave the sequencer outside
TOP_RING := --ring p:VSS --enclose ramp --enclose holdcaps --enclose amu_array --outside sequencer
VIEWS := spice/holdcaps.spice lef/holdcaps.lef spice/ramp.spice lef/ramp.lef spice/amu.spice lef/amu.lef spice/amu_array.spice lef/amu_array.lef spice/bias_sinks.spice lef/bias_sinks.lef spice/$(TOP).spice lef/$(TOP).lef

.PHONY: all layouts test early-checks unit-tests check-layout check-mim check-predictions signoff signoff-dac10 signoff-sequencer views plots clean review-leakage cases crossings amu-crossings mc-long amu-results amu-rc check-sta top16 linearity-results linearity-check lef-read macro-example

all: tables/nfet_01v8_lvt/tt_27.csv sizes.toml $(BUILD)/gds/holdcaps.gds

$(PANRAMP): $(SOURCES)
	cargo build --release --locked

$(BUILD)/gds/holdcaps.gds $(BUILD)/spice/holdcaps.spice $(BUILD)/lef/holdcaps.lef $(BUILD)/spice/ramp.spice $(BUILD)/gds/ramp.gds $(BUILD)/lef/ramp.lef $(BUILD)/spice/amu.spice $(BUILD)/gds/amu.gds $(BUILD)/lef/amu.lef $(BUILD)/spice/amu_array.spice $(BUILD)/gds/amu_array.gds $(BUILD)/lef/amu_array.lef $(BUILD)/spice/bias_sinks.spice $(BUILD)/gds/bias_sinks.gds $(BUILD)/lef/bias_sinks.lef $(BUILD)/gds/sequencer.gds $(BUILD)/benches/ramp.sp $(BUILD)/gds/$(TOP).gds $(BUILD)/spice/$(TOP).spice $(BUILD)/lef/$(TOP).lef $(BUILD)/compile.txt &: $(PANRAMP) sizes.toml benches/ramp.sp $(SEQUENCER_SOURCES)
	$(PANRAMP) compile --channels $(CHANNELS) --bits $(BITS) --out $(BUILD)/ --sizes sizes.toml

# every cell again from the sizes as they are, without sizing again
layouts: $(PANRAMP)
	$(PANRAMP) compile --channels $(CHANNELS) --bits $(BITS) --out $(BUILD)/ --sizes sizes.toml

# ramp generator sizes from the typical tables, checked over the locked corners in ngspice
sizes.toml: spec/dac10.toml signoff/dac10.limits.toml tables/nfet_01v8_lvt/tt_27.csv $(PANRAMP)
	$(PANRAMP) size spec/dac10.toml --tables tables --out sizes.toml --runs $(BUILD)/size-run -j $(JOBS)

# gm/ID tables of every device, corner and temperature
tables/nfet_01v8_lvt/tt_27.csv: $(PANRAMP)
	$(PANRAMP) tables --devices $(DEVICES) --corners $(CORNERS) --temps $(TEMPS) -j $(JOBS) --out tables --runs $(BUILD)/tables-run

# the tt, 27 C tables that the tests read
cases: $(PANRAMP)
	$(PANRAMP) tables --devices $(DEVICES) --corners tt --temps 27 --out tests/cases/tables --runs $(BUILD)/cases-run

# the sizer test reads the sizes that make wrote, so that CI sizes once
unit-tests: sizes.toml
	cargo test --release --locked
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# every cell is checked even after one fails, and the target fails at the end if any did
check-layout: $(BUILD)/gds/holdcaps.gds $(BUILD)/gds/ramp.gds $(BUILD)/gds/amu.gds $(BUILD)/gds/amu_array.gds $(BUILD)/gds/bias_sinks.gds $(BUILD)/gds/$(TOP).gds
	failed=""; \
	$(PANRAMP) check-layout $(BUILD)/gds/holdcaps.gds || failed="$$failed holdcaps"; \
	$(PANRAMP) check-layout $(BUILD)/gds/ramp.gds --ring p:VSS --ring n:VDDA || failed="$$failed ramp"; \
	$(PANRAMP) check-layout $(BUILD)/gds/amu.gds --ring p:VSS --ring n:VDDA --dummied VREF || failed="$$failed amu"; \
	$(PANRAMP) check-layout $(BUILD)/gds/amu_array.gds --ring p:VSS --ring n:VDDA --dummied VREF || failed="$$failed amu_array"; \
	$(PANRAMP) check-layout $(BUILD)/gds/bias_sinks.gds --ring p:VSS || failed="$$failed bias_sinks"; \
	$(PANRAMP) check-layout $(BUILD)/gds/$(TOP).gds --cell $(TOP) $(TOP_RING) || failed="$$failed $(TOP)"; \
	if [ -n "$$failed" ]; then echo "check-layout failed on:$$failed"; exit 1; fi

# the sequencer's phase skew and swap order from OpenSTA at the slow and fast corners
check-sta: $(BUILD)/gds/sequencer.gds
	for corner in $(STA_CORNERS); do \
	  STA_LIBERTY=$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$$corner.lib STA_NETLIST=$(BUILD)/sequencer/final.v \
	  STA_SPEF=$(BUILD)/sequencer/final.spef STA_SDC=flow/sequencer.sdc STA_OUT=$(BUILD)/sta/$$corner STA_CORNER=$$corner \
	  sta -no_init -no_splash -exit scripts/sta_phases.tcl || exit 1; \
	done
	$(PANRAMP) check-sta $(foreach corner,$(STA_CORNERS),--report $(corner)=$(BUILD)/sta/$(corner)) --channels $(CHANNELS) --period 78.125

# every LEF view read back by OpenROAD after the kit's technology LEF, one run a file, the top
# held to the size and pin count that compile printed
lef-read: $(BUILD)/lef/$(TOP).lef $(BUILD)/compile.txt
	python3 scripts/lef_read.py --tech $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef \
	  --summary $(BUILD)/compile.txt --top $(TOP) --work $(BUILD)/lef-read views/lef/*.lef $(BUILD)/lef/*.lef

# the block placed as a fixed macro in an example chip, its digital pins routed to the chip's IO
# pins by OpenROAD's global router, as a start for your own floorplan (3 channels only)
macro-example: $(BUILD)/lef/$(TOP).lef
	MACRO_LEF=$(BUILD)/lef/$(TOP).lef OUT_DIR=$(BUILD)/macro-example PDK_ROOT=$(PDK_ROOT) \
	  openroad -no_init -no_splash -exit flow/macro_example/macro_example.tcl

# the MIM generator's stated wiring capacitance against signoff's extraction of the ramp and the hold capacitors
check-mim: $(PANRAMP)
	$(PANRAMP) check-mim sizes.toml --netlists $(BUILD)/signoff/dac10/netlists --channels $(CHANNELS)

check-predictions: sizes.toml
	$(PANRAMP) check-predictions sizes.toml --runs $(BUILD)/predictions-run --report $(BUILD)/predictions.md

# the AMU's sizing tables for the documentation
doc/amu_sizing.md: sizes.toml scripts/amu_tables.py
	python3 scripts/amu_tables.py sizes.toml doc/amu_sizing.md

# the AMU benches' figures for the documentation: the last signoff run beside the same benches on the schematic
amu-results:
	signoff sim signoff/dac10.toml offset supply settling hold amu_loop first_frame ab_match amu_timing --schematic -j $(JOBS) --out $(BUILD)/amu-schematic
	python3 scripts/amu_results.py $(BUILD)/signoff/dac10/spec doc/amu_results.md --schematic $(BUILD)/amu-schematic/spec --netlist 'the extracted AMU slice (parasitics "c")'

# the linearity bench's schedule as its post line in signoff/dac10.toml gives it, and the check
# frames that benches/linearity.sp runs with frames = 10 (tests/linearity.rs holds all three alike)
LINEARITY_SCHEDULE := --period 78.125e-9 --first-soc 5e-6 --delay 2.15e-9 --skew 0,-1e-9,0 --frame 0,1,255 --frame 0,1,255 --frame 256,511,512 --frame 256,511,512 --frame 767,768,1023 --frame 767,768,1023
LINEARITY_CHECKS := --check-frame 128,383,640 --check-frame 128,383,640 --check-frame 896,1000,200 --check-frame 896,1000,200

# the linearity bench at the locked corners, with its plot and table for the documentation
linearity-results: $(PANRAMP) $(BUILD)/gds/holdcaps.gds
	signoff sim signoff/dac10.toml linearity -j $(JOBS) --out $(BUILD)/sim-linearity
	python3 scripts/linearity_report.py $(BUILD)/sim-linearity/spec --svg doc/linearity.svg --table doc/linearity_results.md \
	  --run "signoff sim signoff/dac10.toml linearity -j $(JOBS) --out $(BUILD)/sim-linearity"

# the loop against four more frames of conversions at codes between the bench's, at tt, outside CI
linearity-check: $(PANRAMP) $(BUILD)/gds/holdcaps.gds
	signoff sim signoff/dac10.toml linearity --corner tt --at frames=10 -j 1 --out $(BUILD)/linearity-check
	$(PANRAMP) linearity $(BUILD)/linearity-check/spec/linearity/tt_frames_10.0/linearity.txt $(LINEARITY_SCHEDULE) $(LINEARITY_CHECKS) \
	  --curves $(BUILD)/linearity-check/curves.csv > $(BUILD)/linearity-check/check.txt
	sed -n '/^check frames/,$$p' $(BUILD)/linearity-check/check.txt

# the AMU benches on the slice extracted with resistance, outside CI
amu-rc: $(BUILD)/gds/holdcaps.gds $(BUILD)/gds/amu.gds
	signoff sim signoff/dac10.toml offset supply settling hold amu_loop first_frame ab_match amu_timing -D amu_parasitics=rc -j $(JOBS) --out $(BUILD)/amu-rc
	python3 scripts/amu_results.py $(BUILD)/amu-rc/spec doc/reports/amu_rc.md --run "make amu-rc (signoff sim signoff/dac10.toml BENCH -D amu_parasitics=rc)" --netlist "the AMU slice extracted with resistance (parasitics \"rc\")"

# the sequencer's frame waveform for the documentation, from Icarus
doc/sequencer_frame.svg: rtl/sequencer.sv scripts/frame_wave_tb.sv scripts/plot_frame.py
	mkdir -p $(BUILD)
	iverilog -g2012 -DDUMP='"$(BUILD)/frame.vcd"' -o $(BUILD)/frame_wave rtl/sequencer.sv scripts/frame_wave_tb.sv
	vvp $(BUILD)/frame_wave
	python3 scripts/plot_frame.py $(BUILD)/frame.vcd $@ --soc-ns 664.0625

# the prediction check's table for the documentation
doc/predictions.md: sizes.toml
	$(PANRAMP) check-predictions sizes.toml --runs $(BUILD)/predictions-run --report doc/predictions.md

signoff: signoff-dac10 signoff-sequencer

signoff-dac10: all
	signoff run signoff/dac10.toml

signoff-sequencer: all
	signoff run signoff/sequencer.toml

# the unit tests and own checks leave a core idle most of the time, so the sequencer's sign-off
# runs beside them; they share no output, and each target's output is printed when it ends
early-checks: unit-tests check-layout check-predictions check-sta lef-read macro-example signoff-sequencer

# ramp bench at every crossing of the specification's ranges, outside CI
crossings: $(PANRAMP) $(BUILD)/gds/holdcaps.gds $(BUILD)/gds/ramp.gds $(BUILD)/benches/ramp.sp
	python3 scripts/ramp_crossings.py -j $(JOBS) --out $(BUILD)/crossings --reference $(BUILD)/signoff/dac10/spec/ramp

# the offset row over 500 mismatch samples at tt, outside CI
mc-long: $(BUILD)/gds/holdcaps.gds $(BUILD)/gds/amu.gds
	signoff sim signoff/dac10.toml offset --samples 500 -j $(JOBS) --out $(BUILD)/mc-long

# AMU benches at every crossing of the specification's ranges, outside CI
amu-crossings: $(PANRAMP) $(BUILD)/gds/holdcaps.gds $(BUILD)/gds/amu.gds
	python3 scripts/amu_crossings.py -j $(JOBS) --out $(BUILD)/amu-crossings

# the 16-channel top's drc and lvs beside the 3-channel top's, and Magic's antenna check on both
# tops, outside CI, with the tables of the 16-channel top's report in $(BUILD)/top16/figures.md.
# Every step runs even after one fails, and the target fails at the end if any did. The 3-channel
# top is read as make last built it, so that this target never sizes again.
top16: $(PANRAMP)
	mkdir -p $(BUILD)/16ch
	@echo "compiling the 16-channel build into $(BUILD)/16ch/, log in $(BUILD)/16ch/compile.log"
	$(PANRAMP) compile --channels 16 --bits $(BITS) --out $(BUILD)/16ch/ --sizes sizes.toml > $(BUILD)/16ch/compile.log 2>&1; \
	status=$$?; tail -n 5 $(BUILD)/16ch/compile.log; exit $$status
	failed=""; \
	signoff run signoff/dac10_16ch.toml --only drc,lvs -D folder=$(BUILD)/16ch -j $(JOBS) || failed="$$failed signoff-16ch"; \
	signoff run signoff/dac10.toml --only drc,lvs -j $(JOBS) --out $(BUILD)/top16/signoff-3ch || failed="$$failed signoff-3ch"; \
	python3 scripts/antenna_check.py $(BUILD)/gds/$(TOP).gds --cell $(TOP) --out $(BUILD)/top16/antenna-$(TOP) --pending signoff/pending || failed="$$failed antenna-$(TOP)"; \
	python3 scripts/antenna_check.py $(BUILD)/16ch/gds/dac$(BITS)_16ch.gds --cell dac$(BITS)_16ch --out $(BUILD)/top16/antenna-dac$(BITS)_16ch --pending signoff/pending || failed="$$failed antenna-dac$(BITS)_16ch"; \
	python3 scripts/top16_figures.py --run "make top16" --compile-log $(BUILD)/16ch/compile.log \
	  --signoff-3 $(BUILD)/top16/signoff-3ch/report.json --signoff-16 $(BUILD)/signoff/dac10_16ch/report.json \
	  --lef-3 $(BUILD)/lef/$(TOP).lef --lef-16 $(BUILD)/16ch/lef/dac$(BITS)_16ch.lef \
	  --antenna $(BUILD)/top16/antenna-$(TOP)/antenna.json --antenna $(BUILD)/top16/antenna-dac$(BITS)_16ch/antenna.json \
	  $(BUILD)/top16/figures.md || failed="$$failed figures"; \
	if [ -n "$$failed" ]; then echo "top16 failed on:$$failed"; exit 1; fi

test: all
	$(MAKE) --no-print-directory -j2 --output-sync=target early-checks
	$(MAKE) --no-print-directory signoff-dac10 check-mim
	@echo "signoff/pending:"
	@cat signoff/pending

# copy the freshly built views over the committed ones
views: all
	for view in $(VIEWS); do cp $(BUILD)/$$view views/$$view; done

# pictures for the documentation; the table plot needs matplotlib
plots: all
	klayout -zz -r scripts/plot_layout.py -rd gds=$(BUILD)/gds/holdcaps.gds -rd png=doc/holdcaps.png
	klayout -zz -r scripts/plot_layout.py -rd gds=$(BUILD)/gds/ramp.gds -rd png=doc/ramp.png
	klayout -zz -r scripts/plot_layout.py -rd gds=$(BUILD)/gds/ramp.gds -rd png=doc/ramp_rows.png -rd hide=70/20,70/44,71/20,71/44,89/44
	klayout -zz -r scripts/plot_layout.py -rd gds=$(BUILD)/gds/amu.gds -rd png=doc/amu.png
	klayout -zz -r scripts/plot_layout.py -rd gds=$(BUILD)/gds/$(TOP).gds -rd png=doc/top_floorplan.png -rd depth=1
	python3 scripts/plot_tables.py tables tt 27 0.8 doc/gmid_tt_27.png
	$(MAKE) --no-print-directory macro-example
	klayout -zz -r scripts/plot_macro_example.py -rd def_file=$(BUILD)/macro-example/dac_example.def -rd lef=$(BUILD)/lef/$(TOP).lef -rd png=doc/macro_example.png

clean:
	rm -rf $(BUILD) tables

# leakage behind the reset-drift case of the second plan review
review-leakage:
	mkdir -p $(BUILD)/review
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit $(BUILD)/review/.spiceinit
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|' benches/review/reset_leakage.sp > $(BUILD)/review/reset_leakage.sp
	cd $(BUILD)/review && ngspice -b reset_leakage.sp | grep -E '^(leak|drift)'
