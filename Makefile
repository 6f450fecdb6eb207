# Size, draw and sign off hh_tripler
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CARGO ?= cargo
TOOL := target/release/hone-harmonic
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)

# a recipe that fails removes its target, so that the next make runs it again
.DELETE_ON_ERROR:

.PHONY: all tool views gds angle op predict check convergence update-views clean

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

build/angle/i3_vs_angle.png: $(TOOL)
	$(TOOL) angle --output $@

views: build/cells/hh_tripler.spice build/cells/hh_tripler.cdl build/gds/hh_tripler.gds build/lef/hh_tripler.lef

gds: build/gds/hh_tripler.gds

angle: build/angle/i3_vs_angle.png

# the cell as sign-off extracts it
build/extracted/hh_tripler.spice: build/gds/hh_tripler.gds build/cells/hh_tripler.cdl
	signoff extract signoff/tripler.toml hh_tripler

# the picked bias under drive and the prediction that the harmonic bench starts from and
# compares with; about 4 minutes on six cores
build/predict/prediction.toml: build/extracted/hh_tripler.spice design/tripler.toml signoff/tripler.limits.toml benches/op.sp benches/helper_loop.sp $(TOOL)
	$(TOOL) pick --design design/tripler.toml --netlist $< --output build/predict

predict: build/predict/prediction.toml

# quiescent point at the typical corner, on the extracted cell
op: views
	signoff sim signoff/tripler.toml op --corner typ

# sign-off's wires bench reads the GDS that views writes
check: views predict
	$(CARGO) test --release --locked
	signoff run signoff/tripler.toml

# harmonic bench against a quarter of its step, on the extracted cell
convergence: predict
	$(TOOL) convergence --netlist build/extracted/hh_tripler.spice --output build/convergence

# committed views follow the design only through this target
update-views: views
	cp build/cells/hh_tripler.spice cells/hh_tripler.spice
	cp build/cells/hh_tripler.cdl cells/hh_tripler.cdl
	cp build/lef/hh_tripler.lef lef/hh_tripler.lef

clean:
	rm -rf build
