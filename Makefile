# Size, draw and sign off hh_tripler
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CARGO ?= cargo
TOOL := target/release/hone-harmonic
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)

# a recipe that fails removes its target, so that the next make runs it again
.DELETE_ON_ERROR:

.PHONY: all tool views gds feeds angle op predict check convergence update-views clean

all: views angle op predict

tool: $(TOOL)

$(TOOL): $(SOURCES)
	$(CARGO) build --release --locked

build/design/devices.json: design/tripler.toml $(TOOL)
	$(TOOL) size --design design/tripler.toml --output build/design

# The kit's PCell library writes a fixed file name in the temporary folder, so two runs
# side by side (the fault builds) need folders of their own.
build/pcells/devices.gds: build/design/devices.json pcells/devices.py
	mkdir -p build/pcells/tmp
	TMPDIR=$(CURDIR)/build/pcells/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r pcells/devices.py -rd input=$< -rd output=$@

build/cells/hh_tripler.spice: design/tripler.toml $(TOOL)
	$(TOOL) netlist --design design/tripler.toml --output $@

build/cells/hh_tripler.cdl: design/tripler.toml $(TOOL)
	$(TOOL) netlist --design design/tripler.toml --form lvs --output $@

build/gds/hh_tripler.gds: build/pcells/devices.gds design/tripler.toml $(TOOL)
	$(TOOL) layout --design design/tripler.toml --devices $< --output $@

build/lef/hh_tripler.lef: build/pcells/devices.gds design/tripler.toml $(TOOL)
	$(TOOL) lef --design design/tripler.toml --devices $< --output $@

build/angle/i3_vs_angle.svg: $(TOOL)
	$(TOOL) angle --output $@

views: build/cells/hh_tripler.spice build/cells/hh_tripler.cdl build/gds/hh_tripler.gds build/lef/hh_tripler.lef

gds: build/gds/hh_tripler.gds

angle: build/angle/i3_vs_angle.svg

# Magic's extraction of the cell, with the own extraction left out
build/extracted/hh_tripler.spice: build/gds/hh_tripler.gds build/cells/hh_tripler.cdl
	signoff extract -D own= signoff/tripler.toml hh_tripler

# The cell's own extraction, which sign-off simulates: its units apart and the drawn
# resistance of the RF feeds, with the list of inserted elements and their inductance. It
# follows the GDS, so a fault's build that draws another cell writes another extraction.
build/feeds/hh_tripler.spice build/feeds/hh_tripler.toml &: build/extracted/hh_tripler.spice build/gds/hh_tripler.gds build/pcells/devices.gds design/tripler.toml $(TOOL)
	$(TOOL) extract --extracted $< --gds build/gds/hh_tripler.gds --output build/feeds

feeds: build/feeds/hh_tripler.spice

# the picked bias under drive and the prediction that the harmonic bench starts from and
# compares with; about 4 minutes on six cores
build/predict/prediction.toml: build/feeds/hh_tripler.spice build/feeds/hh_tripler.toml design/tripler.toml signoff/tripler.limits.toml benches/op.sp benches/helper_loop.sp $(TOOL)
	$(TOOL) pick --design design/tripler.toml --netlist $< --feeds build/feeds/hh_tripler.toml --output build/predict

predict: build/predict/prediction.toml

# quiescent point at the typical corner, on the own extraction
op: views feeds
	signoff sim signoff/tripler.toml op --corner typ

# sign-off's wires bench reads the GDS that views writes
check: views feeds predict
	$(CARGO) test --release --locked
	signoff run signoff/tripler.toml

# harmonic bench against a quarter of its step, on the own extraction with its feeds
convergence: predict
	$(TOOL) convergence --netlist build/feeds/hh_tripler.spice --feeds build/feeds/hh_tripler.toml --output build/convergence

# committed views follow the design only through this target
update-views: views
	cp build/cells/hh_tripler.spice cells/hh_tripler.spice
	cp build/cells/hh_tripler.cdl cells/hh_tripler.cdl
	cp build/lef/hh_tripler.lef lef/hh_tripler.lef

clean:
	rm -rf build
