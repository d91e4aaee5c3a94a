# panramp: build, views and checks of the shared-ramp DAC

CHANNELS ?= 3
BITS ?= 10
BUILD ?= build
PANRAMP := target/release/panramp
SOURCES := Cargo.toml Cargo.lock $(shell find src -name '*.rs')
VIEWS := spice/holdcaps.spice lef/holdcaps.lef

.PHONY: all test unit-tests check-layout signoff views plots clean review-leakage

all: $(BUILD)/gds/holdcaps.gds

$(PANRAMP): $(SOURCES)
	cargo build --release --locked

$(BUILD)/gds/holdcaps.gds $(BUILD)/spice/holdcaps.spice $(BUILD)/lef/holdcaps.lef &: $(PANRAMP)
	$(PANRAMP) compile --channels $(CHANNELS) --bits $(BITS) --out $(BUILD)/

unit-tests:
	cargo test --release --locked

check-layout: $(BUILD)/gds/holdcaps.gds
	$(PANRAMP) check-layout $(BUILD)/gds/holdcaps.gds

signoff: all
	signoff run signoff/dac10.toml

test: unit-tests all check-layout signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# copy the freshly built views over the committed ones
views: all
	for view in $(VIEWS); do cp $(BUILD)/$$view views/$$view; done

# layout picture for the documentation
plots: all
	klayout -zz -r scripts/plot_layout.py -rd gds=$(BUILD)/gds/holdcaps.gds -rd png=doc/holdcaps.png

clean:
	rm -rf $(BUILD)

# leakage behind the reset-drift case of the second plan review
review-leakage:
	mkdir -p $(BUILD)/review
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit $(BUILD)/review/.spiceinit
	sed 's|@PDK_ROOT@|$(PDK_ROOT)|' benches/review/reset_leakage.sp > $(BUILD)/review/reset_leakage.sp
	cd $(BUILD)/review && ngspice -b reset_leakage.sp | grep -E '^(leak|drift)'
