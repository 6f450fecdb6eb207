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

Work from the repository root. The tool reads design/tripler.toml and the locked corners of
signoff/tripler.limits.toml by paths relative to it, and `drive` or `pick` run from another
folder stop with `cannot read the limits file`. On a machine with the tools listed under Tools:

    make            size the cell, write its views and the angle plot, run the op bench, and
                    pick the base bias and predict the harmonic bench
    make check      the tool's tests (cargo test) and the whole sign-off run, as CI runs them

The first `make` took 457 s on six cores of this machine, from a clean clone with an empty
HOME and the machine's cargo home, while a CI run took the other two cores. Compiling the
tool took 56 s of that, by cargo's own count, and the picker's ngspice runs most of the
rest. With a HOME other than the toolchain owner's (an empty one, as in CI), cargo needs
`export RUSTUP_HOME=/root/.rustup` first, which .ci/run also sets. The outputs:

| output | written by |
|---|---|
| build/design/tripler.json, build/design/devices.json | `hone-harmonic size`: the sizing and the request for the device GDS |
| build/pcells/devices.gds | pcells/devices.py: one cell for each distinct device |
| build/cells/hh_tripler.spice, build/cells/hh_tripler.cdl | `hone-harmonic netlist`: the simulation and LVS views |
| build/gds/hh_tripler.gds | `hone-harmonic layout` |
| build/lef/hh_tripler.lef | `hone-harmonic lef` |
| build/angle/i3_vs_angle.png | `hone-harmonic angle`: I3/Imax against conduction angle |
| build/extracted/hh_tripler.spice | `signoff extract -D own=`: Magic's extraction, capacitance only, with the core's units merged |
| build/feeds/hh_tripler.spice, build/feeds/hh_tripler.toml | `hone-harmonic extract`: the cell's own extraction, which sign-off simulates, with the core's units apart and the drawn resistance of each RF feed, and the list of inserted elements with their estimated inductance |
| build/signoff/tripler.sim.op/ | `signoff sim`: the op bench on the own extraction |
| build/predict/prediction.toml and its runs | `hone-harmonic pick`: the picked bias, the prediction and the driven start of the harmonic bench, and in build/predict/held the harmonic bench with the core's base held at the picked upper edges |

Each step ends with a line `wrote PATH`. When all is well, the op bench prints two lines
`row iq, met: 2.526806 mA (at least 2.25, at most 2.75) at typ` and `row vce_quiescent, met:
...` and the note `Not a sign-off.`, and `make` ends with the picker's tables and `wrote
build/predict/prediction.toml`. Only `make check`, through `signoff run`, signs off.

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

The tool's commands are `hone-harmonic size`, `netlist` (with `--form lvs` for the LVS
view), `layout`, `lef`, `wires` (the drawn resistance and estimated inductance of the RF
feeds, as a table), `extract` (the own extraction, and with `--at-budget` a copy with every
feed at its budget at the kit's high values), `angle` (the third-harmonic table and the optimum conduction angle),
`drive` (the base amplitude from an AC run of the cell), `pick` (the base bias under drive, its upper edges held in the harmonic bench, and
the prediction of the bench), `convergence` (the bench's convergence record), `bench
op`, `bench harmonic` and `bench wires` (the three command benches as sign-off runs them; the
wires bench checks that build/gds/hh_tripler.gds is its drawing) and `measure harmonic FOLDER`
(the harmonic bench's post step on a finished run). Each takes its input as `--design` and its output as `--output`, with
the defaults that the Makefile uses; `hone-harmonic help COMMAND` lists the options.

## Tools

The build needs Rust (cargo), KLayout with its Python module, ngspice 45, Magic, Netgen and the
IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). The sign-off command `signoff` is also
needed. It is the project's only sign-off: a run is signed off only when its last line is
`SIGNOFF PASS`. `SIGNOFF OPEN` means that every failure is an open item listed in
`signoff/pending`, which CI prints.

The crates are the ones named in Cargo.toml: clap, serde, toml and serde_json for the command
line and inputs, gds21 and lef21 for the layout views, chrono for the fixed GDS dates,
num-complex for the drive's impedances, and plotters with the
DejaVu font for the angle plot (plotters-backend and plotters-bitmap name its error types).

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
| tests/ | test inputs (cases/) and deliberate faults (faults/) |
