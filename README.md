# hone-harmonic

hone-harmonic sizes millimetre-wave frequency multiplier cells on the IHP SG13G2 open process
kit from their equations, writes their SPICE, GDS and LEF views, and proves each sizing in
ngspice over corners, temperature and mismatch. The tool is a Rust program.

The first cell, `hh_tripler`, is the bias and core of a 25 to 28 GHz input frequency tripler.
A cascoded beta-helper mirror (Q1, Q1c, Q2) biases a core of four npn13G2 units (Q3) through
the base feeds R3 and R4 = R3 / 4, and the common-base device Q4 carries the collector current
to RFOUT. RFIN reaches the core through the MIM capacitor CIN. In this first cut the mirror's
reference current comes from an rppd resistor from VCC; the temperature-compensated reference
follows.

| pin | use |
|---|---|
| VCC | 2.5 V supply |
| VSS | ground and substrate; pins on a TopMetal1 sheet over the core, where the chip's ground lands, and on Metal5 at the left edge |
| RFIN | fundamental input, DC-blocked inside the cell |
| RFOUT | collector of the cascode Q4, fed with DC by the tank outside the cell |

## Getting started

    export RUSTUP_HOME=/root/.rustup CARGO_HOME=/root/.cargo
    export PATH="$CARGO_HOME/bin:$PATH"
    make
    make check

Rustup's toolchains and cargo's crates cache live under /root, and with another HOME (an
empty one, as in CI) cargo finds neither, so we export both and put cargo's folder on PATH
first. `make` builds the tool as target/release/hone-harmonic, sizes the cell, writes its
views and the angle plot, runs the op bench, picks the base bias and predicts the harmonic
bench. `make check` runs the tool's tests (cargo test) and the whole sign-off run. CI runs
this block as written, through tests/readme.sh.

The first `make` takes about 20 minutes on two cores of this machine: 1178 s at the median
of three runs from a clean clone with an empty HOME, each pinned to two cores with
`taskset -c`. Compiling the tool took 156 to 167 s of that, by cargo's own count, and the
picker about 800 s. Since then the release profile leaves the dependencies unoptimized,
and a from-scratch `cargo build --release --locked` takes 102 to 113 s on two cores.

Work from the repository root, on a machine with the tools listed under Tools. The tool reads
design/tripler.toml and the locked corners of signoff/tripler.limits.toml by paths relative
to it, and `drive` or `pick` run from another folder stop with `cannot read the limits file`.
The outputs:

| output | written by |
|---|---|
| build/design/tripler.json, build/design/devices.json | `hone-harmonic size`: the sizing and the request for the device GDS |
| build/pcells/devices.gds | pcells/devices.py: one cell for each distinct device |
| build/cells/hh_tripler.spice, build/cells/hh_tripler.cdl | `hone-harmonic netlist`: the simulation and LVS views |
| build/gds/hh_tripler.gds | `hone-harmonic layout` |
| build/lef/hh_tripler.lef | `hone-harmonic lef` |
| build/angle/i3_vs_angle.svg | `hone-harmonic angle`: I3/Imax against conduction angle |
| build/extracted/hh_tripler.spice | `signoff extract -D own=`: Magic's extraction, capacitance only, with the core's units merged |
| build/feeds/hh_tripler.spice, build/feeds/hh_tripler.toml | `hone-harmonic extract`: the cell's own extraction, which sign-off simulates, with the core's units apart and the drawn resistance of each RF feed, and the list of inserted elements with their estimated inductance |
| build/signoff/tripler.sim.op/ | `signoff sim`: the op bench on the own extraction |
| build/predict/prediction.toml, build/predict/pick.txt and the runs | `hone-harmonic pick`: the prediction and driven start of the harmonic bench at every corner, temperature and frequency that it studied, a copy of the tables that it prints, and in build/predict/held the harmonic bench with the core's base held at the picked upper edges |

Each step ends with a line `wrote PATH`. When all is well, the op bench prints two lines
`row iq, met: 2.526806 mA (at least 2.25, at most 2.75) at typ` and `row vce_quiescent, met:
...` and the note `Not a sign-off.`. The picker prints a line on standard error as it
finishes each corner and temperature and each held-base check, and `make` ends with its
tables and `wrote build/predict/prediction.toml and build/predict/pick.txt`. Only
`make check`, through `signoff run`, signs off.

The harmonic bench runs at any corner, any temperature from -40 to 125 C and any input
frequency from 25 to 28 GHz. Where the prediction file holds no point for the netlist that
it simulates, `bench harmonic` predicts the point first, in the run's folder under
predict/, and says so on standard error, for example:

    signoff sim signoff/tripler.toml harmonic --corner typ --at temp=60 --at fin=26.5e9

## Commands

    make predict    the picked base bias under drive and the prediction that the harmonic
                    bench starts from, in build/predict; part of `make`
    make convergence
                    the harmonic bench against a quarter of its step at reltol = 1e-5, at
                    the points of benches/convergence.toml

`make update-views` copies the rebuilt netlists and LEF over the committed ones in cells/ and
lef/ after a change of the design; the sign-off run checks that they agree. The cell has two
netlists: cells/hh_tripler.spice, which ngspice simulates, and cells/hh_tripler.cdl, the LVS
view that both sign-off's LVS and the kit's KLayout LVS deck read (doc/design.rst, The kit's
LVS deck). `drive` reads the built netlist in build/cells, so it follows the design before
`make update-views`. `pick`, `convergence` and `bench harmonic` read the own extraction with
its list and put each feed's inductance in series before they simulate.

The tool's commands and their options follow. `hone-harmonic help COMMAND` gives the meaning
of each option.

| command | does | options, with the defaults that the Makefile uses |
|---|---|---|
| `size` | sizes the cell and writes tripler.json and devices.json | `--design`, `--output FOLDER` (build/design) |
| `netlist` | writes the cell's subcircuit | `--design`, `--output FILE` (build/cells/hh_tripler.spice), `--form simulation` (the default) or `--form lvs` |
| `layout` | places and routes the cell and writes its GDS | `--design`, `--devices`, `--output FILE` (build/gds/hh_tripler.gds) |
| `lef` | writes the cell's LEF abstract | `--design`, `--devices`, `--output FILE` (build/lef/hh_tripler.lef) |
| `wires` | prints the drawn resistance and estimated inductance of the RF feeds as a table | `--design`, `--devices` |
| `extract` | writes the own extraction and its list of inserted elements | `--design`, `--devices`, `--gds`, `--extracted FILE` (build/extracted/hh_tripler.spice), `--output FOLDER` (build/feeds), and `--at-budget` for a copy with every feed at its budget at the kit's high values |
| `angle` | prints the third-harmonic table and the optimum conduction angle, and plots I3/Imax | `--output FILE` (build/angle/i3_vs_angle.svg) |
| `drive` | finds the base amplitude and RFIN impedance from an AC run of the cell | `--design`, `--netlist FILE` (build/cells/hh_tripler.spice), `--output FOLDER` (build/design) |
| `pick` | picks the base bias under drive, holds its upper edges in the harmonic bench, and predicts the bench | `--design`, `--netlist FILE` (build/feeds/hh_tripler.spice), `--feeds`, `--output FOLDER` (build/predict), `--corner NAME`, `--temp C`, `--fin HZ` |
| `convergence` | runs the bench against a quarter of its step and writes the convergence record | `--bench FILE` (benches/harmonic.sp), `--points FILE` (benches/convergence.toml), `--netlist FILE` (build/feeds/hh_tripler.spice), `--feeds`, `--prediction`, `--output FOLDER` (build/convergence) |
| `measure harmonic FOLDER` | the harmonic bench's post step on a finished run in FOLDER | `--corner NAME` and `--temp C` of the run, which have no default, and `--prediction` |
| `bench op` | the op bench as sign-off runs it | `--body FILE` (benches/op.sp), `--feeds` |
| `bench harmonic` | the harmonic bench as sign-off runs it | `--body FILE` (benches/harmonic.sp), `--prediction`, `--feeds`, `--design` |
| `bench wires` | the wires bench, which also checks that the GDS is its drawing | `--design`, `--devices`, `--gds` |

The shared options default to the same files everywhere.

| option | default |
|---|---|
| `--design FILE` | design/tripler.toml |
| `--devices FILE` | build/pcells/devices.gds |
| `--gds FILE` | build/gds/hh_tripler.gds |
| `--feeds FILE` | build/feeds/hh_tripler.toml |
| `--prediction FILE` | build/predict/prediction.toml |

`pick --corner`, `--temp` and `--fin` predict one corner, temperature or input frequency,
and any of them left out means all of them. `bench harmonic` reads `--design` only when it
has to predict a point that the prediction file lacks. The `bench` commands take no `--output`
and take their point and run folder from sign-off's environment.

| variable | holds | read by |
|---|---|---|
| SIGNOFF_DIR | the run folder | `bench op`, `bench harmonic` |
| SIGNOFF_HEADER | the deck's header for the corner and temperature | `bench op`, `bench harmonic` |
| SIGNOFF_NETLIST | sign-off's extraction of the cell | all three |
| SIGNOFF_CORNER | the corner's name | `bench op`, `bench harmonic` |
| SIGNOFF_TEMP | the temperature in degrees Celsius | `bench op`, `bench harmonic` |
| SIGNOFF_FIN | the input frequency in Hz | `bench harmonic` |

## Tools

The build needs Rust (cargo), KLayout with its Python module, ngspice 45, Magic, Netgen and the
IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). The sign-off command `signoff` is also
needed. It is the project's only sign-off: a run is signed off only when its last line is
`SIGNOFF PASS`. `SIGNOFF OPEN` means that every failure is an open item listed in
`signoff/pending`, which CI prints.

The crates are the ones named in Cargo.toml: clap, serde, toml and serde_json for the command
line and inputs, gds21 and lef21 for the layout views, chrono for the fixed GDS dates,
num-complex for the drive's impedances, and plotters with its SVG backend for the angle plot
(plotters-backend names its error types). The SVG names the generic sans-serif family and
leaves the glyphs to the viewer, so the build carries no font and no image encoder.

## Layout of the repository

| folder | holds |
|---|---|
| design/ | targets and first-cut sizes (tripler.toml) |
| src/ | the tool: the cell's schematic, floorplan and probe names in tripler/, placement and routing in layout/, ngspice decks and bench post steps in sim/, and the subcommands in commands.rs |
| pcells/ | devices.py, which draws the kit's PCells into one device GDS |
| cells/, lef/ | committed netlists (simulation and LVS views) and LEF, written by the tool |
| benches/ | ngspice decks that sign-off runs on the extracted cell, and the points of the convergence record |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design notes and the design review table |
| tests/ | test inputs (cases/), deliberate faults (faults/) and readme.sh, which runs the getting-started block |
