hh_tripler design
=================

The cell
--------

``hh_tripler`` is the bias and core of a frequency tripler for a 25 to 28 GHz
fundamental. Four npn13G2 units (Q3A to Q3D, Nx = 1 each) form the common-emitter
core that generates the third harmonic. The common-base device Q4 (Nx = 4) passes
their collector current to RFOUT, where the bench's tank tuned to 3 f0 takes it.
RFIN reaches the shared base node B3 through the MIM capacitor CIN.

The core is biased by a beta-helper mirror. Q1, a copy of one core unit, is the
mirror reference, and Q1c cascodes it from the same VB4 as Q4, so that Q1 and every
Q3 unit run at the same collector-emitter voltage, current density and temperature
rise. Q2 drives the shared node NB from the helper node, and the base feeds R4 (to
the core) and R3 = 4 R4 (to Q1) cancel the base-current drops. Q1 sits in the middle
of the row of Q3 units, and Q1c closes the row.

In this first cut the reference current I_R comes from one rppd resistor, RREF,
from VCC into the helper node. The temperature-compensated reference replaces it in
a later release, and until then the cell fails the drift row.

.. list-table:: Ports
   :header-rows: 1

   * - Pin
     - Use
   * - VCC
     - 2.5 V supply
   * - VSS
     - ground, and the one substrate net that every ptap1 ties to
   * - RFIN
     - fundamental input, DC-blocked by CIN
   * - RFOUT
     - collector of Q4, fed with DC through the bench's tank inductor

Sizes
-----

``hone-harmonic size`` turns the values of ``design/tripler.toml`` into kit
geometry, with the rppd and cap_cmim expressions of the kit's typical models. The
rppd expression agrees with ngspice within 0.1 % for the three geometries that the
unit test ``rppd_matches_ngspice`` holds.

.. list-table:: First-cut devices
   :header-rows: 1

   * - Device
     - Kit device
     - Value
     - Drawn as
   * - Q3A to Q3D
     - npn13G2
     - core units
     - Nx = 1 each, m = 4
   * - Q4
     - npn13G2
     - cascode
     - Nx = 4
   * - Q1, Q1c, Q2
     - npn13G2
     - mirror reference, its cascode, beta helper
     - Nx = 1 each
   * - R4
     - rppd
     - 115.0 kOhm
     - w = 0.5 um, 8 segments of 27.635 um
   * - R3
     - rppd
     - 460.0 kOhm
     - w = 0.5 um, 32 segments of 27.595 um
   * - RREF
     - rppd
     - 830 Ohm
     - w = 2 um, l = 6.15 um
   * - RVB, RVS
     - rppd
     - 10.4 kOhm, 7.28 kOhm
     - w = 1 um, folded
   * - QD1, QD2
     - npn13G2
     - VB4 stack diodes
     - Nx = 1 each
   * - CIN
     - cap_cmim
     - 0.50 pF
     - 18.205 um square
   * - CB4, CDEC
     - cap_cmim
     - 2.0 pF each
     - 36.46 um square

The netlist writes the four core units as one instance, XQ3 with m = 4, the usual
form for identical units in parallel, and the layout draws them one by one. Written
as four instances, the units came out of extraction merged into one renamed device,
so no bench could probe the core's collector current by name. Written with m = 4,
the extracted device keeps the name XQ3 for this layout. Sign-off does not promise
that name for a device drawn as several units, and in study copies with other
layouts it left the units unnamed (X10 to X13) or merged them under a new name. The
op and harmonic benches therefore take the units that the tool finds in the netlist by
their place in the circuit (The harmonic bench, below) and name none. The netlist that
sign-off simulates is the tool's own extraction, which writes the units apart again as
XQ3A to XQ3D, each behind its own feeds (The own extraction, below).

R3 and R4 use the same width and nearly the same segment length, so their ratio
holds over the resistor corners. The VB4 stack puts two diode-connected units under
RVS and RVB. It gives about 1.92 V at 25 C and falls with temperature, so that the
collector-emitter voltage of Q3 and Q1 stays near 1.05 V. RREF was set to 830 Ohm
to put the quiescent core current at 2.5 mA on the extracted cell.

Layout
------

``pcells/devices.py`` draws each distinct device from the kit's SG13_dev PCells into
one device GDS and marks every terminal. ``hone-harmonic layout`` places the devices,
draws the RF feeds and routes the rest of the cell with gds21.

The RF core runs up one short vertical axis at the left of the cell. RFIN enters at
the bottom edge on CIN's bottom plate, the row of core units sits just above CIN, Q4
sits above the middle of the row with its emitter on the axis, and RFOUT leaves at the
top edge straight above Q4's collector. The row holds Q3A and Q3B, then Q1, then Q3C
and Q3D, so that the mirror reference has core units on both sides, and Q1c closes the
row on the right. The plan had Q1c beside Q1, where it would break the symmetry of the
base tree. Q1c's place matters only through its Vbe, which sets Q1's Vce, and the review
of this floorplan found its tracking sound. The resistors, the VB4 stack, Q2 and two substrate ties form a field
to the right of the core, and CB4 and CDEC lie over that field on Metal5 and
TopMetal1. One more tie sits at each end of the row.

The bias nets and supplies are routed on Metal2 to Metal4 on a 0.6 um track grid. The
pitch, wire width, cut and pad sizes come from one rule table in ``src/rules.rs`` that
cites the SG13G2 Layout Rules by section, so wires on neighbouring tracks keep their
spacing by construction. Each terminal is lifted to the grid by a stack of its own. A
Metal1 strip takes as many Via1 cuts as fit along it under a Metal2 bar that stays
over the strip where the strip is long enough, an emitter's Metal2 plate takes a Via2
on every free track node over it, and each MIM plate of CB4 and CDEC gets a feed to a
Metal4 node outside the capacitor, through TopVia1 for the top plate. VSS and VCC are
widened to three tracks wherever the band is free. The router keeps 0.24 um from a
strap wider than 0.39 um and 0.6 um from one wider than 10 um (rules Mn.e and Mn.f),
which the track grid alone does not know. VCC is labelled on Metal3 at the top edge.
VSS is labelled on a TopMetal1 sheet over the core, where the chip's ground plane must
land as on any RF block, and on Metal5 at the left edge.

RF feeds
~~~~~~~~

The floorplan draws the four RF feeds itself, as wide straps with a via array at every
layer change (``src/tripler/feeds.rs``), and hands the router only the places where a
bias net meets them. An array of more than three rows and three columns keeps 0.29 um
between its cuts in one direction (V1.b1 and Vn.b1 of the layout rules).

Each core unit has a stack of via arrays under its base strip and another over its
collector strip. We draw Metal1 past each strip, away from the emitter, so that a base
stack takes 20 Via1 cuts and a collector stack 16, where the strip alone holds five and
four. The base stacks rise to Metal5, and a balanced tree joins them to CIN's top
plate. A TopMetal1 stem and bar run from the plate to the middle of each half of the
row, six TopVia1 cuts drop there to Metal5, and a Metal5 bar runs from that node to
the two units of the half. Every unit's base feed thus has the same drawn length and
the same squares. The collector stacks end on Metal3, which runs over each half of the
row. A Metal4 trunk over the whole row, stitched to the Metal3 by Via3 arrays, rises on
the axis to Q4's emitter plate, where 72 Via2 cuts land. Q4's collector takes 72 Via1
cuts into a Metal2 strap that runs straight up to the RFOUT pin, and CIN's bottom plate
meets an 8 um wide Metal5 strap down to the RFIN pin, so neither of these feeds changes
layer. Q4's base has its own Via1 array under a Metal2 bar, where the router takes VB4
on, and the router joins R4 to the base tree beside Q3D. Q1's base and collector get
Metal2 pads over Via1 arrays of the same size as the units', where the router takes B1
and C1 on. No other net may run under CIN or under the Metal5 of the base tree.

The core's emitter return is drawn the same way. Metal2 runs along the row over the
emitter plates of the four units and of Q1 and across the gaps between them, with
arrays of Via2, Via3 and Via4 all along, under a bar of Metal3 and Metal4. Metal5 covers
the row's upper half from the emitter band up to the collector trunk, and a TopMetal1
sheet over it, 1.64 um clear of the base tree, takes TopVia1 arrays over its whole area
and carries the VSS pin. Each unit's return thus rises through its own column of via
arrays to the chip's ground. Past the row's left end the metals widen into a stub over
the tie there, with a second VSS pin on the left edge, and the router joins the rest of
VSS beside Q3D. The straps keep 0.24 um from the devices' emitter plates, the
wide-metal space of rule Mn.e.

The wires bench, ``hone-harmonic bench wires``, gives each feed's drawn resistance at
the kit's typical and high sheet and cut values and its estimated inductance, and each
unit's own base, collector and emitter feed. Sign-off runs it at the typical corner
only, since no corner bears on it. The bench first checks that build/gds/hh_tripler.gds
is the drawing it measures, that its sheet, cut and thickness values are the kit's,
and that the netlist sign-off simulates holds the drawn core on B3 and C3. The emitter
return is solved on the VSS metal within 3 um of its ends, since the rest of VSS hangs
off it and carries none of its current. The project rows rfin_feed,
base_feed, base_feed_spread, base_length_spread, collector_feed and rfout_feed bind
the budgets.

.. list-table:: Drawn RF feeds, first cut and this release
   :header-rows: 1

   * - Feed
     - First cut
     - This release, typical
     - This release, high
     - Estimated inductance, first cut and this release
     - Budget, typical
   * - RFIN pin to CIN's bottom plate
     - 18.4 Ohm
     - 0.036 Ohm
     - 0.042 Ohm
     - 1.3 pH, 0.80 pH
     - 1 Ohm
   * - CIN's top plate to the four bases joined
     - 16.2 Ohm
     - 0.73 Ohm
     - 1.45 Ohm
     - 11 to 16 pH to one unit, 4.4 pH
     - 1.5 Ohm
   * - Core collectors joined to Q4's emitter
     - 24.6 Ohm
     - 0.78 Ohm
     - 1.58 Ohm
     - 36 pH from Q3A, 3.4 pH
     - 1 Ohm
   * - Q4's collector to the RFOUT pin
     - 38.8 Ohm
     - 0.19 Ohm
     - 0.35 Ohm
     - 53 pH, 1.3 pH
     - 3 Ohm
   * - Core emitters joined to the VSS pins
     - not reported
     - 0.10 Ohm
     - 0.21 Ohm
     - 0.51 pH
     - none in the specification
   * - CIN's top plate to R4, a bias wire
     - 44.6 Ohm
     - 65.7 Ohm
     - 126 Ohm
     -
     -

Each unit's own base feed, with the other units' bases left open, is 2.45 Ohm, 21.64 um
long and 8.6 pH, and the four differ by 0.04 % in resistance and not at all in length.
The collector feeds are 1.85 Ohm for Q3B and Q3C and 1.90 Ohm for Q3A and Q3D, 14.5 and
23.2 um long, 4.7 and 10.1 pH. The emitter feeds are 0.19 Ohm for Q3B, 0.21 Ohm for
Q3C, 0.27 Ohm for Q3A and 0.34 Ohm for Q3D, the outer units furthest from the middle of
the sheet, and 2.1 pH each. The
figures of this release come from ``hone-harmonic wires`` on this release's build,
which the sign-off run repeats through the bench. Those of the first cut come from
``hone-harmonic wires`` on the first cut's layout. Most of the resistance is now in the
via arrays of the unit stacks. The kit's high values nearly double every feed that
changes layer, since the high cut value is 20 Ohm against 9 Ohm.

We estimate a feed's inductance as the partial self-inductance of the straight bars
that the floorplan drew for it, by the closed form for a straight bar of rectangular
section of Rosa and Grover (F. W. Grover, Inductance Calculations, the chapter on
straight conductors, bar of rectangular cross section), L = (mu0 l / 2 pi) [ln(2 l /
(w + t)) + 1/2 + 0.2235 (w + t) / l], with the kit's metal thickness t. For a feed with
several ends, each bar counts with the square of its share of the current when all ends
are joined, which is the stored energy's weighting. A unit's own feed is the sum of its
bars. We leave out the mutual terms between bars and the vertical via stacks. The form
is made for bars longer than their width plus thickness. Most of our bars are shorter,
and there the form reads high, by about 20 % at a quarter of that length against a
direct integration over the bar's volume, so we take it as an upper estimate. The first
cut's inductances add up the straight runs along each feed's main path, read from its
drawing, by the same form. A unit's emitter return is a column of stacked via arrays,
which we count as one bar 8.2 um long, the height from Metal2 to TopMetal1 through the
kit's oxides and metals (its typical interconnect description) and the Metal5 run up to
the sheet, with the unit pitch by the emitter band as its section. Only the path to the
TopMetal1 sheet counts, not the one to the pin on the edge.

The own extraction
~~~~~~~~~~~~~~~~~~

Sign-off extracts the cell's capacitance with Magic. With wire resistance on
(``parasitics = "rc"``), Magic joins each npn13G2 terminal to its net at one point
and gives the wire to it no resistance. On the first cut's B3 it put the core's base at
R4's far end, so the 59.5 Ohm of the R4 feed sat in series with the drive, and on C3
and RFOUT, whose every device terminal is an HBT, it gave none. The harmonic bench on
that netlist read 57.6 % of the optimum at typ, 25 C and 25 GHz, against 80.8 % on the
capacitance-only netlist (``signoff extract`` with a scratch copy of
``signoff/tripler.toml`` set to "rc", then the bench deck at T/64 and T/256 with
reltol = 1e-5). Magic also writes the four core units as one XQ3 with nx = 4, and the
model does not scale in proportion with Nx, so such a device carries 2.1 % more than
four Nx = 1 units at the same bias.

We therefore keep Magic at "c" and sign off on our own extraction, which sign-off
takes through ``extracted =`` in ``signoff/tripler.toml``. ``make`` runs ``signoff
extract -D own=`` for Magic's netlist with the own extraction left out, then
``hone-harmonic extract``, which checks that build/gds/hh_tripler.gds is its drawing,
solves the RF feeds on it at the kit's typical values as the wires bench does, and
writes build/feeds/hh_tripler.spice and the list of what it inserted,
build/feeds/hh_tripler.toml. Neither file is committed. The own extraction is Magic's
netlist with these changes.

- The core's device, or each of them where Magic keeps some units apart, becomes the
  drawn units it stands for, XQ3A to XQ3D with nx = 1.
- RFIN, RFOUT and the bias wire to R4 each become one resistor of the drawn value
  between the pin (or CIN's top plate for R4) and the device terminal, which moves onto
  a node of its own.
- The base, collector and emitter feeds each become a star, a trunk from the common end
  to a star node and one branch to each unit's terminal. The trunk and branches are
  fitted so that the feed with every unit joined and each unit's own feed, the other
  units left open, give the solver's figures exactly.
- Every wiring capacitor stays on the node that keeps Magic's net name, the pin, CIN's
  top plate for B3 and Q4's emitter for C3.

.. list-table:: The feeds of the own extraction (``hone-harmonic extract`` on this release)
   :header-rows: 1

   * - Feed
     - Trunk
     - Branch to each unit, Q3A to Q3D
     - Joined
   * - CIN's top plate to the bases
     - 0.156 Ohm
     - 2.293, 2.292, 2.293, 2.292 Ohm
     - 0.729 Ohm, 4.37 pH
   * - Collectors to Q4's emitter
     - 0.419 Ohm
     - 1.483, 1.434, 1.433, 1.483 Ohm
     - 0.783 Ohm, 3.43 pH
   * - Emitters to VSS
     - 0.060 Ohm
     - 0.209, 0.130, 0.153, 0.276 Ohm
     - 0.104 Ohm, 0.51 pH

The tool checks its own extraction before it writes it. With the inserted resistors
shorted and the units merged again, it must be Magic's netlist node for node, and the
nodal resistance of each feed in the written netlist, joined and to each unit, must
agree with the solver within 1e-6. Sign-off's pex and LVS take the file, 266 fF and 23
resistors of wiring, of which 5 are sign-off's own ties of floating nets.

Sign-off's pex takes no inductor, so the harmonic and op benches add the estimated
inductances themselves. The list gives each inserted resistor its inductance, split
over trunk and branches by the same fit. Where the joined inductance lies below the
units' own in parallel, as for the emitter return (0.51 pH against 2.05 pH a unit, or
0.5125 pH for the four in parallel), the
branches are scaled down together and the trunk has none. The bench puts each inductor
in series between the resistor and the device terminal, and checks that with the
inductors shorted the netlist is sign-off's node for node. A list that does not come
from the GDS in build/gds, by a fingerprint of its bytes, is refused, so a build that
draws another cell cannot simulate the old extraction. The picker and the convergence
record use the same netlist with the same inductors. The units are found through the
feeds, the wiring of plain resistors under 1 kOhm and inductors between their
collectors and Q4's emitter, so the tool finds the same four units with and without the
feeds.

Where ``make`` builds the cell, the fault builds do too. The q3_units_halved fault runs
``make -B views update-views feeds``, so its two-unit cell gets its own extraction. The
two LVS faults draw a cell that no longer matches its schematic, and ``signoff
extract`` writes no netlist for it, so their builds stop at the GDS. LVS extracts the
faulty GDS itself, and the fingerprint keeps the benches off any older extraction. Two
faults of our own, feed_on_wrong_unit and inductor_on_wrong_unit, hang one unit's feed
on the next unit's terminal in the extraction and in the inductance step, and the tests
of tests/feeds.rs must fail on them.

To see what the first cut's feeds cost, we made a what-if on a copy of the
capacitance-only netlist of ``signoff extract``. In the copy one device terminal of
each RF feed moves onto a node of its own, and a resistor of the drawn typical value
joins that node to its net: 18.4 Ohm at CIN's port side, 16.2 Ohm at the core's base,
24.6 Ohm at Q4's emitter and 38.8 Ohm at Q4's collector. The nets keep all their wiring
capacitance, and the resistors do not change with corner or temperature.
``hone-harmonic convergence`` of that release refused this netlist ("no npn13G2 of
hh_tripler has its collector on RFOUT"), because it found the core by its place in the
circuit and did not yet follow the feeds. We
therefore wrote the bench deck with the tool's own functions from a scratch program
outside the repository. It is the deck of the unchanged netlist except for the netlist
it includes and a lead of 50 ns, and it keeps the bench's options, its step of T/64,
the driven start of the prediction file and the probe on the transport current of
XQ3, which holds the four units after extraction. At typ, 25 C and 25 GHz i3 fell from
2.417 to 1.593 mA and i3_opt_pct from 80.8 to 64.0 %, and a copy at T/256 agreed within
0.2 %. At fast, -40 C and 28 GHz i3 fell from 3.565 to 0.718 mA but still moved 1.5 %
between the windows, and a lead of 200 ns settled it at 0.711 mA, 21.6 % of the
optimum. With the bench's own lead of 8 ns the typical point moved 2.1 % between the
windows, so the bench as written does not settle once the feeds are in. An earlier
version of these notes gave 1.586 mA and 64.2 % for the typical point and named
``hone-harmonic convergence`` as the route. That command refused the netlist then, and
we could not trace those two figures.

The kit's LVS deck
~~~~~~~~~~~~~~~~~~

Besides sign-off's checks, the cell passes the kit's own KLayout DRC deck without its
density rules (``run_drc.py --no_density``, no violation, 81 s on two parts), and we
run the kit's KLayout LVS deck as a second opinion, outside CI::

    python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
        --layout=build/gds/hh_tripler.gds --netlist=cells/hh_tripler.cdl \
        --topcell=hh_tripler --run_dir=build/kit_lvs

The deck's netlist reader takes devices only as Q, R and C lines and reads an X line
as a call of an unknown subcircuit, so with the simulation netlist its reference side
came out empty. ngspice, on the other hand, needs the X form, because the kit models
npn13G2, rppd and cap_cmim as subcircuits. ``hone-harmonic netlist --form lvs``
therefore writes a second view, ``cells/hh_tripler.cdl``, in the form of the kit's
xschem LVS symbols, and sign-off's LVS reads the same file. It differs from the
simulation netlist in three ways. The deck extracts the substrate as a net of its own
that reaches VSS only through the ptap1 ties, so every substrate terminal goes to
SUBSTRATE and each tie is written as a ptap1. The deck compares every parameter it
extracts and takes a missing one as zero, so the npn13G2 lines carry the PCell's fixed
emitter (we = 0.07 um, le = 0.9 um) and the bent rppd lines carry ps = 0.18 um.
Instance names keep their element letter once, so that sign-off's extracted netlist
keeps names such as XQ3 and XQ4, though no bench relies on them.

With this view the deck pairs every device and net. What remains is a property of the
deck. It reports the length of each bent rppd as the outer edge of its first stripe
plus one width, so the four bent resistors come out 1.0 to 1.4 um longer than the
PCell's l, and the seven nets on them are flagged with them. The same PCells placed
alone, fresh from the kit's library, give the same four lengths, and sign-off's own
help names the same excess.

.. list-table:: Bent rppd lengths in the kit's LVS deck
   :header-rows: 1

   * - Resistor
     - Bends
     - PCell l
     - Deck's l
   * - R4
     - 7
     - 27.635 um
     - 28.655 um
   * - R3
     - 31
     - 27.595 um
     - 28.75 um
   * - RVB
     - 2
     - 12.555 um
     - 13.95 um
   * - RVS
     - 1
     - 13.4 um
     - 14.4 um

Results
-------

.. list-table:: Sign-off of this release
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Run
   * - iq, typ, 25 C
     - 2.527 mA
     - 2.25 to 2.75 mA
     - ``signoff run signoff/tripler.toml``, row iq
   * - Width by height
     - 143.6 um by 46.4 um
     - 150 um each
     - same run, rows width and height
   * - Largest HBT Vce, no drive
     - 1.545 V, Q4 at fast and 125 C
     - 1.6 V
     - same run, project row vce_quiescent
   * - Helper-loop margin, least distance from -1
     - 0.896, hbt_bcs_res_wcs at -40 C
     - at least 0.77
     - same run, project row helper_loop_margin
   * - Largest HBT Vce under drive
     - 2.150 V, fast, -40 C, 25 GHz
     - 2.0 V, open
     - same run, project row vce_driven
   * - i3_dev_pct, worst of 66 points
     - -1.67 %, hbt_bcs_res_bcs, -40 C, 25 GHz
     - within 20 %
     - same run, row i3_prediction
   * - i3_opt_pct, worst of 66 points
     - 72.69 %, fast, -40 C, 28 GHz, 42 of 66 points at 80 % or more
     - at least 80 %, open
     - same run, row i3_optimum
   * - Drawn feeds, RFIN, base, collector and RFOUT, typical values
     - 0.036, 0.729, 0.783 and 0.189 Ohm
     - 1, 1.5, 1 and 3 Ohm
     - same run, project rows rfin_feed, base_feed, collector_feed and rfout_feed
   * - Spread of the units' base feeds, resistance and length
     - 0.041 % and 0 %
     - 10 % each
     - same run, project rows base_feed_spread and base_length_spread
   * - DRC, LVS, extraction, LEF
     - pass
     -
     - same run

With a plain resistor for I_R the core current follows the supply, the resistor
corner and Vbe. The op bench gave 2.743 mA at -40 C and 2.304 mA at 125 C at the
typical corner, 1.551 mA at slow and 3.841 mA at fast (``signoff sim
signoff/tripler.toml op`` at those corners and temperatures). The compensated
reference is there to remove this spread.

Drive
-----

The port offers 2 dBm from 50 Ohm, an open-circuit amplitude of 0.7962 V. CIN and
the cell's input divide it down to the core's base. ``hone-harmonic drive`` runs an
ngspice AC analysis of a netlist of the cell at its quiescent point (typical corner,
25 C) with the port's 50 Ohm on RFIN, and prints the impedance at RFIN and the base
amplitude. The unit test ``ngspice_division_matches_the_hand_value`` holds the same
run on a known divider to its hand value within 1 %. The tool's DC and AC decks set
reltol = 1e-5, as the harmonic bench does. At typ and 25 C the operating point and
the division agree to every printed digit with runs of the same decks at reltol =
1e-6 and at ngspice's defaults, and the unit's DC sweep moves by at most 0.1 % at the
defaults.

.. list-table:: Small-signal drive of the first cut
   :header-rows: 1

   * - fin
     - RFIN, schematic
     - Base amplitude, schematic
     - RFIN, extracted
     - Base amplitude, extracted
   * - 25.0 GHz
     - 15.9 - j144.4 Ohm
     - 0.665 V
     - 8.6 - j101.1 Ohm
     - 0.613 V
   * - 26.5 GHz
     - 15.7 - j136.3 Ohm
     - 0.659 V
     - 8.5 - j95.4 Ohm
     - 0.604 V
   * - 28.0 GHz
     - 15.6 - j129.0 Ohm
     - 0.653 V
     - 8.4 - j90.4 Ohm
     - 0.595 V

The schematic figures come from ``hone-harmonic drive`` on cells/hh_tripler.spice,
the extracted ones from the same command on the netlist of ``signoff extract
signoff/tripler.toml hh_tripler``. The extracted cell loads the base with its wiring
capacitance, so it divides about 9 % more.

Base bias under drive and the I3 prediction
-------------------------------------------

``hone-harmonic pick`` works on the netlist that sign-off extracts. At each of the 33
corner and temperature points it runs the cell's operating point, the drawn R4 alone, a
DC sweep of the core's device, the drive's AC runs and a driven grid, each in its own
folder under build/predict. From the operating point and the sweep it takes Vnb, the
quiescent base VBq, R4 and the quiescent base current. ``make`` runs it, and it prints a
line on standard error as each point and each held-base check below ends. Its run time
is under Run time of the picker, below. ``pick --corner``, ``--temp`` and ``--fin``
study one corner, temperature or frequency, at any temperature and frequency inside the
ranges, and print the same digits there as the whole run (tests/predict_subset.rs). A
subset leaves out what needs every corner, the held-base checks and the R4 for the
band.

The driven grid is one ngspice transient of up to 51 copies of the core as the netlist holds
it, each under its own cascode and the bench's tank, with the cascode's base held at the
cell's VB4. Each copy carries the cell around the core. Every element of the netlist
that touches the core's input, base, collector or output net is copied into it, except
the core, its cascode and the feeds that the copy lumps. That is CIN, the RFIN feed, R4
with its feed and the wiring capacitance on those nets. A node that the copy does not
hold becomes ground for a capacitor. For any other element it becomes a source at the
node's quiescent voltage, which for this cell is NB at R4's far end. The port drives
each copy as it drives the bench, 0.796 V open circuit through 50 Ohm. Each copy's base
starts at one level of the grid, and an ideal current source holds it there with the
rectified base current less what R4 carries. Each copy runs four periods to settle and
keeps two, at 128 points a period, and its self-heating is held at the rise of its own
average power.

The levels run in 10 mV steps from 0.15 V up to 0.1 V above the self-bias that the DC
law gives, VB = Vnb - R4 Ib(VB) with the law's base current averaged over the drive's
small-signal base amplitude, and at most to 0.65 V. The copies above that sit deep in
saturation, where they run slowest and settle last. On this release the grid's top lies
117 to 134 mV above the grid's own landing, and the window's upper edges lie from 29 mV
below to 44 mV above the landing, so every upper edge has at least 73 mV of grid above
it. The grid stops at 0.43 to 0.49 V at 125 C, 0.53 to 0.59 V at 25 C and 0.61 to
0.65 V at -40 C. Where the largest Vce stays under 2.0 V up to the top, the picker
prints the top as a bound, and the Vce edge then lies above the window's edge and does
not set the target.

Each copy carries the cell's base, collector, emitter and RFOUT feeds in series at its
device terminals, each as its resistance and inductance with the units joined, since a
copy holds the four units as one device with m = 4. The base's DC level, amplitude and
current are read on the CIN side of the base feed, where the bench reads the base, and
each device's power and Vce on its own collector and emitter behind the feeds.

Two or three passes set each copy's hold and rise. The first takes the base current and
the power of the DC law averaged over the small-signal base amplitude, and runs every
other level only, since it serves only as the next pass's start. Each later pass runs
every level with what the pass before it measured, read linearly between the levels that
it ran. The base's DC moves with the hold by a few mV between passes, so the passes are
judged on the base fundamental against the base DC. The grid is taken from the second
pass where that moved by less than 0.5 %, and from the third otherwise, which must then
have moved by less than 0.5 %. On the full range the copies deep in saturation moved
0.67 % into the second pass at typ, 125 C and 25 GHz, and with the grid stopped above
the landing every grid of this release settled in two passes.

The grid's transient sets reltol = 1e-5, as the bench does. We ran a copy of the deck of
the last pass at typ, 25 C and 25 GHz (build/predict/typ_25/grid_25/pass1) with a
quarter of its step (T/512). At the copies at 0.25, 0.40 and 0.50 V, i3 moved by at most
0.04 %, Imax by 0.09 %, the base's fundamental by 0.01 %, the mean collector current by
0.04 % and the base DC by 0.04 mV. The rectified base current, a small mean of large
charging currents, moved by 1.1, 0.2 and 0.7 % (0.007, 0.013 and 0.11 uA). A grid at
reltol = 1e-4 and T/128 ran twice as fast at typ and 25 C. But at typ, 125 C the copies
from 0.15 to 0.45 V moved 0.15 to 0.17 % in i3 between their two kept periods, where the
copy at 0.33 V moved 0.005 % at reltol = 1e-5, so we kept the tighter tolerance.

The coherent DFT of each copy gives i3, Imax, the mean collector current and the
rectified base current against the DC base voltage. The self-bias under drive is
VB = Vnb - R4 Ib,drive(VB), with the rectified base current of the grid, and the
prediction is the grid read at that point. Equation 2 at the predicted Imax and angle
is printed beside it.

The conduction angle of a pulse that is not a cosine pulse is the angle of the cosine
pulse train with the same peak and the same mean, 180 pi I0 / Imax degrees. The bench's
post step prints the angle of its later window by the same rule. At typ, 25 C and
25 GHz the picker's release, before the feeds were in the netlist, gave 108.5 degrees
by the prediction and 110.4 degrees by the bench.

The grid against the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~

Before this release each copy was driven through the port's 50 Ohm alone, with only the
base's wiring capacitance, by a source whose amplitude three passes set from a Thevenin
model of the cell's input. The drive's AC runs gave that model, the cell's impedance at
the base with the copy's small-signal input admittance taken out. That grid read the
base's fundamental low and the harmonics at the base high. At fast, -40 C and 28 GHz,
read at the free bench's own mean base of 0.5347 V, it gave 0.6106 V of fundamental
against the bench's 0.6143 V (-0.6 %), and 36.8 and 19.7 mV at 2 f0 and 3 f0 against
29.3 and 17.1 mV. Its Imax was 1.9 % low, its mean collector current 5 % low and its i3
1.1 % high.

Two parts of the cell were missing from the copies, and we found each by putting it in
a copy of that grid's deck by hand.

- The core's collector net carries about 37 fF of wiring. Through the core's
  base-collector capacitance it raises the real part of the core's input admittance at
  28 GHz from 0.58 to 0.69 mS, as an AC run of the cell with a zero-volt source in its
  base feed showed. The Thevenin model took out the copy's admittance, without that
  capacitance, so it put the rest of the cell wrong and the fundamental came out 0.6 %
  low.
- R4's rppd has about 14 fF of its own capacitance at its end, on the base through its
  66 Ohm feed, and CIN sits between the base and the port. At 2 f0 the cell's network
  at the base is about 37 Ohm against the copies' 44 Ohm of 50 Ohm and wiring
  capacitance, so the copies' base carried 25 % more second harmonic.

A copy with the port, the RFIN feed, CIN, R4 with its feed, the base's and the
collector's wiring, and its base held through a choke, read 0.6154 V, 29.0 and 17.0 mV,
an Imax 0.8 % high, a mean 0.2 % high and an i3 1.2 % high against the bench. The
copies of this release carry the cell in that way (above). This release's grid
(build/predict/fast_-40/grid_28) read at 0.5347 V gives 0.6148 V of fundamental
(+0.08 %), 29.0 and 16.9 mV at 2 f0 and 3 f0, Imax 26.68 against 26.52 mA (+0.6 %), a
mean of 5.995 against 6.000 mA (-0.1 %) and i3 3.527 against 3.490 mA (+1.1 %), so
72.63 % of the optimum against the bench's 72.28 %. The bench here is the free run of
``signoff run signoff/tripler.toml`` on the RF-feed release, whose netlist this
release keeps. The rest of the difference in i3 comes from parts that a copy lumps,
such as the four units' own feeds and the self-heating held at its mean.

Run time of the picker
~~~~~~~~~~~~~~~~~~~~~~

We timed each ngspice run of the picker from the moment its deck was written to the
moment its log was, and summed them by part. The release before ran in the CI run of its
own commit (4b3523d) on a fresh clone with two cores, while other jobs kept the
machine's other six cores busy. This release ran in the first of the benchmark runs
below, on two cores, while sign-off kept four others busy.

.. list-table:: Where the picker's time went, summed over its ngspice runs
   :header-rows: 1

   * - Part
     - Release before
     - This release
   * - Driven grids
     - 3485 s, 297 runs of 11.7 s
     - 1033 s, 99 first passes of 3.1 s and 99 second passes of 7.3 s
   * - Held-base checks
     - 233 s, 10 runs
     - 301 s, 10 runs
   * - Schematic checks of the R4 for the band and for every point
     - 247 s, 264 runs
     - 276 s, 264 runs
   * - Operating point, drawn R4, DC sweep and drive
     - 28 s
     - 25 s
   * - All parts
     - 3992 s
     - 1635 s
   * - ``pick`` from start to end on two cores
     - 2042 s
     - 833 s

The grids took 87 % of the time. Three changes cut them by 3.4 times. Against the
release before they moved the landings, the 82 degree bases and the window's upper edges
by at most 1.1 mV, i3_opt_pct at the landings by at most 0.3 points, the R4 for the upper
edges by at most 2.5 kOhm and the held bench at the edges by at most 0.11 points.

- The grid stops 0.1 V above the DC law's landing (above). The copies deep in
  saturation had cost most, up to 10 s of a hot grid's pass alone, and they were also
  what moved 0.67 % into the second pass hot.
- Two passes where the fundamental has settled, in place of three always. Every grid of
  this release settled in two.
- The first pass runs every other level, which costs less than half of a full pass.

A step of T/128 in place of T/256 saved about 15 %. Looser tolerances would have saved
more, but failed hot (the grid's tolerances, above). The held-base checks now take 18 % of the
picker's time, ten runs of the harmonic bench itself, and we left them as they are.

``make`` on a fresh clone with an empty HOME, the README's set-up followed by ``make``
on two cores (``taskset -c``), took 1178 s at the median of three runs of commit 92ca352
(1204, 1178 and 1165 s). Compiling the tool took 156 to 167 s of each, by cargo's own
count, against 233 s on the release before, since the angle plot is now an SVG and needs
no image or font crates. In the first run the picker took 833 s, and the views, the two
extractions and the op bench the other 204 s. The first run had cores 0 and 1 while
sign-off ran on four other cores, and the other two ran side by side on cores 2 and 3
and 4 and 5, where their pickers took 799 and 795 s. The target was 5 minutes, and we
are four times over it. The picker is still most of it. After these runs we also build
the dependencies without optimization, since the run time is in ngspice and in the tool's
own resistance solver. Three from-scratch builds of that on two cores took 102, 109 and 113 s, and the
wires bench printed the same figures in the same time as with optimized dependencies.

Picked bias
~~~~~~~~~~~

The picker reads off each grid the DC base voltage under drive for the optimum angle of
82.03 degrees at 26.5 GHz, and the window of base voltages where i3 is at least 80 % of
the optimum at 25 and 28 GHz. An exponential pulse of small angle has a high I3/Imax,
so the window runs from below the grid up to an upper edge, where i3 is largest. The
82 degree angle lies at 0.296 V at typ and 25 C, and between 0.186 and 0.212 V at 125 C.
The figures of this part come from ``hone-harmonic pick`` on this release, runs in
build/predict.

.. list-table:: Picked bias and today's R4 feed at the typical corner (runs in build/predict/typ_TEMP)
   :header-rows: 1

   * - Temperature
     - VB for 82 degrees, 26.5 GHz
     - Upper edge, 25 and 28 GHz
     - R4 lands, 26.5 GHz
     - Drawn R4 for the upper edges
   * - -40 C
     - 0.354 V
     - 0.504 and 0.509 V
     - 0.512 V
     - 135.5 kOhm
   * - 25 C
     - 0.296 V
     - 0.444 and 0.449 V
     - 0.434 V
     - 94.4 kOhm
   * - 125 C
     - 0.197 V
     - 0.343 and 0.348 V
     - 0.335 V
     - 96.0 kOhm

Every R4 that the picker prints is the drawn value. Each study runs the drawn R4 alone
at its corner and temperature and at typ and 27 C, where the tool's drawn value holds
(RUN/resistor). The ratio runs from 0.892 at res_bcs and -40 C to 1.122 at res_wcs and
125 C. The R4 that the quiescent point gives, (Vnb - VB3) / Ib,q with the base current
of the core's DC law, reads 0.2 to 2.4 % under the device's own run, most at fast and
-40 C.

R4 fixes the quiescent base through the mirror, so the base under drive is VBq - R4
(Ib,drive - Ib,q), and R4 can lower the base only while the rectified base current
exceeds the quiescent one. No R4 reaches the 82 degree angle at typ and 25 C, where the
core draws 1.19 uA of base current under drive against 3.62 uA at rest. The picker
therefore sizes R4 for the band, as the least R4 that keeps both 25 and 28 GHz at or
under the window's upper edge at typ and 25 C. That is 94.4 kOhm drawn, and its check
on the schematic with R3 = 4 R4 keeps iq, vce_quiescent and helper_loop_margin
(build/predict/sized_band).

A landing with another R4 takes the quiescent point of the schematic with that R4 and
R3 = 4 R4 at each corner and temperature, and puts the R4 of the corner in the
self-bias. We call the mirror starved where the core current falls more than 10 %
below the drawn cell's at the same point, half the width of the iq row. At 94.4 kOhm
no point starves, and the core current rises 3 to 12 % over the drawn cell's. The R4
that each point needs runs from 46.2 kOhm (slow, 125 C) to 201.6 kOhm (fast, 125 C),
and the fast and hbt_bcs corners need the most. The largest, 201.6 kOhm, would put
every point at or under its window's upper edge by the grids, but the picker refuses
it: iq falls to 1.98 mA at typ and 25 C (build/predict/sized_every/op_typ_25) and the
mirror starves at all 33 points. The cell keeps 115 kOhm in this release, since the
compensated reference resizes R4 for headroom and the driven bias replaces the feed
under drive.

Upper edges against the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The driven bias will be sized from the upper edges, so the picker gives each edge
beside the base where the largest Vce of the core or its cascode reaches the 2.0 V of
the row vce_driven, and takes the lower of the two as the target's upper edge. The grid
reads the Vce of each device behind its feeds, as the bench does.

.. list-table:: Upper edges at the worst points (``hone-harmonic pick``, runs in build/predict)
   :header-rows: 1

   * - Point
     - 80 % edge, 25 and 28 GHz
     - Vce reaches 2.0 V, 25 and 28 GHz
     - Target's upper edge, 25 and 28 GHz
   * - fast, -40 C
     - 0.500 and 0.504 V
     - 0.475 and 0.492 V
     - 0.475 and 0.492 V
   * - hbt_bcs, -40 C
     - 0.498 and 0.502 V
     - 0.491 and 0.508 V
     - 0.491 and 0.502 V
   * - typ, 25 C
     - 0.444 and 0.449 V
     - 0.536 and 0.550 V
     - 0.444 and 0.449 V
   * - slow, 125 C
     - 0.349 and 0.357 V
     - under 2.0 V up to the grid's top, 0.423 and 0.443 V
     - 0.349 and 0.357 V
   * - hbt_wcs, 125 C
     - 0.352 and 0.360 V
     - under 2.0 V up to the grid's top, 0.442 and 0.462 V
     - 0.352 and 0.360 V

The picker then holds the base at each 80 % edge in the harmonic bench, at fast and
hbt_bcs at -40 C, slow and hbt_wcs at 125 C and typ at 25 C, each at 25 and 28 GHz.
The bench is the command bench of sign-off, on the same netlist and header, with a
choke of 200 nH from the core's base B3 to a source at the edge. ngspice takes an
inductor's initial current only with ``uic``, which would throw away the bench's
operating-point start, so the choke is a gyrator and capacitor whose state takes an
.ic. It starts with R4's current less the grid's base current under drive at the edge,
and the run starts from the grid's point there. The choke rings with the base node
near 0.6 GHz and decays over about 5 ns, so a held run's later window can average a mV
or so off the edge. Each run counts at the base it averaged, and a run more than 2 mV
off fails. An edge holds when the bench reads 80 % within 1 point there. One that does
not is refused, and the picker searches the bench's own crossing with up to five held
runs.

.. list-table:: The picked edges in the held bench (``hone-harmonic pick``, runs in build/predict/held)
   :header-rows: 1

   * - Point
     - Picked edge
     - Bench's base
     - i3_opt_pct, bench
     - vce_peak_v, bench
     - i3 and Imax, bench against grid
     - Crossing by the grid's slope
   * - fast, -40 C, 25 GHz
     - 0.4996 V
     - 0.4988 V
     - 79.58 %
     - 2.085 V
     - -0.35 and +0.17 %
     - 0.4968 V (-2.75 mV)
   * - fast, -40 C, 28 GHz
     - 0.5045 V
     - 0.5040 V
     - 79.39 %
     - 2.048 V
     - -0.35 and +0.42 %
     - 0.5014 V (-3.08 mV)
   * - hbt_bcs, -40 C, 25 GHz
     - 0.4977 V
     - 0.4989 V
     - 79.56 %
     - 2.030 V
     - -0.61 and -0.06 %
     - 0.4968 V (-0.96 mV)
   * - hbt_bcs, -40 C, 28 GHz
     - 0.5018 V
     - 0.5029 V
     - 79.45 %
     - 1.989 V
     - -0.15 and +0.55 %
     - 0.5003 V (-1.48 mV)
   * - hbt_wcs, 125 C, 25 GHz
     - 0.3522 V
     - 0.3525 V
     - 79.85 %
     - 1.709 V
     - -0.57 and -0.39 %
     - 0.3517 V (-0.50 mV)
   * - hbt_wcs, 125 C, 28 GHz
     - 0.3600 V
     - 0.3603 V
     - 79.91 %
     - 1.681 V
     - -0.42 and -0.31 %
     - 0.3599 V (-0.12 mV)
   * - slow, 125 C, 25 GHz
     - 0.3487 V
     - 0.3484 V
     - 79.75 %
     - 1.646 V
     - -0.92 and -0.60 %
     - 0.3472 V (-1.50 mV)
   * - slow, 125 C, 28 GHz
     - 0.3570 V
     - 0.3567 V
     - 79.90 %
     - 1.617 V
     - -0.81 and -0.69 %
     - 0.3562 V (-0.75 mV)
   * - typ, 25 C, 25 GHz
     - 0.4441 V
     - 0.4448 V
     - 79.91 %
     - 1.840 V
     - -0.27 and -0.16 %
     - 0.4444 V (+0.25 mV)
   * - typ, 25 C, 28 GHz
     - 0.4489 V
     - 0.4495 V
     - 79.65 %
     - 1.801 V
     - -0.20 and +0.25 %
     - 0.4477 V (-1.14 mV)

All ten edges hold. For an edge that holds, the picker places the bench's crossing by
the grid's slope of i3_opt_pct at the edge. The furthest lies 3.1 mV below its edge, at
fast, -40 C and 28 GHz. On the release before, whose bench and netlist this release keeps,
two more held runs there by hand, asked for 0.5013 and 0.4993 V (copies of the picker's
run with only the held voltage changed), averaged 0.5008 and 0.4988 V and read 80.06 and
80.50 %. With the held run at that release's edge of 0.5044 V, 79.36 %, that puts the
bench's crossing at 0.5011 V, 3.4 mV below this release's edge of 0.5045 V. The
test tests/held_base.rs holds the base at the free bench's own mean base at typ, 25 C,
25 GHz, with the choke starting at zero, and reads within 0.5 points of the free run.

I3 prediction
~~~~~~~~~~~~~

``make`` writes the prediction for every corner and temperature of the specification, at
25, 26.5 and 28 GHz, to build/predict/prediction.toml, with the driven start of each
point.
The harmonic bench prints i3_dev_pct = 100 (i3 / predicted i3 - 1) against it. The row
i3_prediction is met at all 66 points, from -1.67 % (hbt_bcs_res_bcs, -40 C, 25 GHz)
to -0.20 % (hbt_wcs_res_wcs, -40 C, 28 GHz), and the predicted base under drive lies
within -1.3 to +1.5 mV of the bench's at every point (``hone-harmonic pick`` and
``signoff run signoff/tripler.toml`` on this release). The grid of the release before,
driven through a Thevenin model of the cell, read -2.17 to +7.87 % and the base 4 to
13 mV high, mostly from its low fundamental (The grid against the bench, above).

.. list-table:: Prediction against the bench (``hone-harmonic pick`` and ``signoff run signoff/tripler.toml`` on this release)
   :header-rows: 1

   * - Point
     - Base DC, predicted and bench
     - i3, predicted and bench
     - Equation 2
     - i3_dev_pct
   * - hbt_bcs_res_bcs, -40 C, 25 GHz, worst i3_dev_pct
     - 0.5115 and 0.5128 V
     - 3.616 and 3.556 mA
     - 3.374 mA
     - -1.67 %
   * - fast, -40 C, 28 GHz, worst i3_opt_pct
     - 0.5331 and 0.5335 V
     - 3.540 and 3.500 mA
     - 3.417 mA
     - -1.13 %
   * - typ, 25 C, 25 GHz
     - 0.4272 and 0.4264 V
     - 2.462 and 2.444 mA
     - 2.569 mA
     - -0.72 %
   * - hbt_wcs_res_wcs, -40 C, 28 GHz, least i3_dev_pct
     - 0.5082 and 0.5083 V
     - 2.117 and 2.112 mA
     - 2.170 mA
     - -0.20 %

The quasi-static prediction of an earlier release read 3.00 mA at typ, 25 C and 25 GHz
against the bench's 2.42 mA.

The harmonic bench
------------------

``benches/harmonic.sp`` drives RFIN with 2 dBm from an ideal 50 Ohm port and
loads RFOUT with an ideal tank at 3 fin (150 pH) in parallel with 50 Ohm. Sign-off
runs it as a command, ``hone-harmonic bench harmonic``, as it runs the op bench through
``hone-harmonic bench op``. The tool finds the core's units
in the netlist by their place in the circuit, every npn13G2 whose collector reaches the
emitter of the npn13G2 on RFOUT through the feeds, so no bench names a device. It puts
the feeds' inductances in series (The own extraction, above) and writes the deck from
the bench's body with the units' collector currents and the driven start of the
prediction file, an .ic on the base, on CIN's port side and on the thermal node of every
core unit and of the cascode. The figures are taken on the units' transport current,
@q[ic] of each VBIC device without its charge currents, which is what the pulse train of
equation 2 models.

The run writes two windows of 20 periods at 64 points, the first 8 ns after the start
and the second 7 ns after the first ends. The post step takes the coherent DFT of each
window and prints i3_ma, imax_ma, i3_opt_pct, settle_pct, angle_deg, predicted_i3_ma
and i3_dev_pct, and the deck prints vce_peak_v, the largest Vce of every HBT over the
later window, and the mean base voltage and core current under drive. From the driven
start i3 settles with about 6 ns, as the self-heating does (rth cth is 5.2 ns). At slow,
125 C and 28 GHz, where the start's base is furthest off, i3 was 2.4 % off its settled
value at 2 ns, 0.8 % at 8.6 ns and 0.1 % at 20 ns, in a run to 34 ns of the release
before, on its capacitance-only extraction.
With the feeds in the netlist and this release's driven start the worst settle_pct over
the 66 points is 0.91 %, at hbt_bcs_res_bcs, -40 C and 25 GHz, and no run needed the extension below (``signoff run
signoff/tripler.toml`` on this release). One run at slow, -40 C and 25 GHz took 13.1,
14.0 and 15.9 s on one core of this machine, three runs one after another, against
10.7 s at the median on the capacitance-only netlist of the release before.

A run whose i3 moves more than 1 % between its windows runs once more from the same
start, with both windows two spacings later, a spacing being 20 periods and the settling
time constant rounded up to whole periods. Settle is then judged between the third and
fourth windows, and the run fails if it has not settled there either, so only unsettled
runs pay for the longer stop. The bench prints skipped_windows, 0 or 2, so the report
shows which runs went on. The tool lists the collector and emitter node of every npn13G2
in the netlist, and both the op and the harmonic bench take their largest Vce over that
list.

The bench runs at any corner, temperature and frequency inside the specification's
ranges, -40 to 125 C and 25 to 28 GHz, not only at the 66 points of the rows. The
prediction file records a fingerprint of the netlist that the picker simulated, its
lines without the comments, and the bench takes a point from the file only where the
file holds that point for the netlist that the bench itself simulates. Otherwise the
bench predicts the point first, in predict/ of its run folder, by the picker's own study
at that corner, temperature and frequency alone, and says why on standard error. A point
outside the ranges fails before any run. ``make`` keeps the picker's predictions at
26.5 GHz in the file too. At typ, 60 C and 26.5 GHz (``signoff sim
signoff/tripler.toml harmonic --corner typ --at temp=60 --at fin=26.5e9`` on this
release) the prediction took 8.4 s and the bench 18.8 s on one core. The bench read
i3_opt_pct 82.84 %, i3 2.196 mA against the predicted 2.215 mA (i3_dev_pct -0.84 %),
settle_pct 0.36 % with no extension and vce_peak_v 1.756 V. The bench no longer starts
from a neighbouring point's values, which had moved i3 by 2.8 % between the windows, and a
start that is still off runs on through the extension above.

Tolerances
~~~~~~~~~~

The bench sets its tolerances on purpose: reltol = 1e-5, with abstol = 1e-12, vntol =
1e-6 and trtol = 7 written out at ngspice's defaults. With the default reltol of
1e-3, Newton's current error at each step on the base node behind R4's 115 kOhm
builds up into a false DC shift, so a finer step made the answer worse. At typ, 25 C
and 25 GHz the first release's deck gave 80.4 % of the optimum at T/64 and 70.1 % at
T/256, with the mean core current rising from 3.23 to 4.83 mA. At reltol = 1e-5 the
same point gives 80.8 to 80.9 % at T/64, T/128 and T/256. A looser trtol of 50 saved
about 40 % of the time but moved i3 by -0.5 to -0.7 % against the reference at the
three points of the record below, so trtol stays at its default.

``make convergence`` keeps the record. It takes the own extraction with its feeds'
inductances and the prediction file, runs the bench deck as written and a reference copy with a quarter of its step
(T/256) at reltol = 1e-5, both on the same header of models, temperature and
parameters, and fails when i3 or Imax differ by more than 1 % or the mean base
voltage by more than 2 mV. Its points are in ``benches/convergence.toml``: the
review's point and the worst cold and hot points of the first release's sign-off run.

.. list-table:: Convergence record of the bench (``make convergence`` on this release)
   :header-rows: 1

   * - Point
     - i3, bench
     - i3, reference
     - Imax, bench
     - Imax, reference
     - Base DC, bench
     - Base DC, reference
   * - typ, 25 C, 25 GHz
     - 2.4445 mA
     - 2.4476 mA (-0.13 %)
     - 16.126 mA
     - 16.158 mA (-0.20 %)
     - 0.42646 V
     - 0.42644 V (+0.02 mV)
   * - fast, -40 C, 28 GHz
     - 3.5003 mA
     - 3.4999 mA (+0.01 %)
     - 26.459 mA
     - 26.480 mA (-0.08 %)
     - 0.53354 V
     - 0.53382 V (-0.28 mV)
   * - fast, 125 C, 28 GHz
     - 2.5917 mA
     - 2.5962 mA (-0.17 %)
     - 18.563 mA
     - 18.565 mA (-0.01 %)
     - 0.36312 V
     - 0.36308 V (+0.04 mV)

The record's runs start from the same driven point as sign-off's. Sign-off's header
also loads the kit's MOS and diode libraries, which the cell does not use.

Figures on the drawn feeds
~~~~~~~~~~~~~~~~~~~~~~~~~~

The signed-off harmonic figures carry the drawn feeds, each as its resistance from the
own extraction and its estimated inductance from the bench, with the four units apart.
The table sets the release that put them in (commit b0fea51) beside the
capacitance-only extraction of the release before it, which has the same layout. The base node carries 30.2 fF of wiring
against about 10 fF on the first cut, most of it the base tree.

.. list-table:: Harmonic figures with and without the drawn feeds
   :header-rows: 1

   * - Figure
     - Capacitance only, units merged
     - With the feeds, units apart
   * - i3_opt_pct at typ, 25 C, 25 GHz
     - 83.34 %
     - 83.13 %
   * - i3_opt_pct at its worst point, fast, -40 C, 28 GHz
     - 73.29 %
     - 72.28 %
   * - Points at 80 % or more, of 66
     - 42
     - 41
   * - i3_dev_pct
     - -2.12 to +7.72 %
     - -2.17 to +7.87 %
   * - vce_peak_v at its worst point, fast, -40 C, 25 GHz
     - 2.146 V, over 2.0 V at 9 points
     - 2.153 V, over 2.0 V at 10 points
   * - iq at typ, 25 C
     - 2.517 mA
     - 2.527 mA

The figures with the feeds come from ``signoff run signoff/tripler.toml`` on commit
b0fea51. Those without come from the same command on the release before it (commit
1e1e9b3), except the typical point, which ``signoff sim signoff/tripler.toml harmonic
--corner typ`` gave in a work tree of that commit. i3_dev_pct is worst low at
hbt_bcs_res_bcs, -40 C, 25 GHz and worst high at slow, 125 C, 28 GHz. At the worst point
the feeds cost 1.0 point, 2.1 % of i3, about what the what-if of the release before
gave with the emitter return lumped (72.28 %, below). The later releases keep the
netlist and the bench but start each run from their own grid's prediction, which moves
the settled figures a little: 83.29 % at the typical point, 72.69 % at the worst, 42
points at 80 % or more and 2.150 V at 9 points over 2.0 V (``signoff run
signoff/tripler.toml`` on this release).

With every feed at its budget at the kit's high values, the worst point reads 70.72 %
(i3 3.316 mA, Imax 25.76 mA, vce_peak_v 2.122 V, settle_pct 0.78 %). ``hone-harmonic
extract --at-budget --output build/feeds_budget`` wrote that netlist: each feed with a
budget is scaled so that its typical value is the budget and then by its own ratio of
high to typical values, 1.17, 2.97, 2.02 and 5.60 Ohm for RFIN, the base, the collector
and RFOUT, and the emitter return and the R4 wire take their high values, 0.21 and
126 Ohm. The inductances are the drawn ones. We ran ``hone-harmonic bench harmonic
--feeds build/feeds_budget/hh_tripler.toml`` by hand with sign-off's header of fast,
-40 C and 28 GHz from this release's run and the prediction of the drawn feeds.
``hone-harmonic convergence`` on the same netlist and list put the bench within 0.05 % in
i3 and 0.14 % in Imax of its quarter-step reference at that point. So the
budgets hold the feeds' cost at that point to 2.6 points against the capacitance-only
netlist, 1.6 points more than the drawn feeds cost.

Before the own extraction existed, a what-if put each drawn feed in series at its device
terminal of the capacitance-only netlist as its resistance and its estimated inductance
from the wires bench, with the bench's deck, step and driven start and a lead of 50 ns
(commit 133b2db). The emitter return went in series with the emitter of the merged XQ3,
as one lumped 0.10 Ohm and 0.51 pH. Every run settled within 0.01 %, and a copy of the
high-value run at fast, -40 C and 28 GHz at T/256 agreed within 0.2 % in i3 and Imax.

.. list-table:: What-if of the drawn feeds on the capacitance-only netlist, i3_opt_pct
   :header-rows: 1

   * - Feeds in series
     - fast, -40 C, 28 GHz
     - typ, 25 C, 25 GHz
   * - none
     - 73.24 %
     - 83.34 %
   * - the four RF feeds, typical values
     - 72.83 %
     - 83.26 %
   * - the four RF feeds and the emitter return, typical values
     - 72.28 %
     - 82.99 %
   * - the four RF feeds and the emitter return, high values
     - 71.23 %
     - 82.58 %
   * - the four RF feeds at their budgets, the emitter return at its high value
     - 71.42 %
     -

A first version of the emitter return, a bar along the emitters to a pin at the row's
left end (0.48 Ohm and 9.0 pH lumped, commit 787e514), cost 12.3 % of i3 at the fast
point on its own and raised the base DC by about 15 mV, which is why the ground now lies
over the core. These what-if runs were scratch decks outside the repository, written
with the tool's own functions from a scratch program.

Figures of the first cut
~~~~~~~~~~~~~~~~~~~~~~~~

On the extracted first cut the settled bench gives i3_opt_pct from 72.8 % (fast,
-40 C, 28 GHz) to 83.0 % (slow, 25 C, 25 GHz) over the 66 points of the
specification, with 20 points at 80 % or more, and vce_peak_v up to 2.165 V (fast,
-40 C, 25 GHz), over 2.0 V at 10 points. The earlier release's bench, started at rest
and run to 60 ns, gave 72.6 % and 2.168 V at the same points. With the default options the same release had read 67.9 % at worst,
16 points at 80 % or more and 2.18 V. Cold and at the fast corners the core is
overdriven: at fast, -40 C and 28 GHz the mean core current under drive is 6.04 mA
against 2.5 mA quiescent (bench run of the convergence record). These figures come from ``signoff run
signoff/tripler.toml`` on the picker's release, and they are on the capacitance-only
extraction (The own extraction, above). The rows i3_optimum and vce_driven stay open for
the driven bias.

Core study
----------

The row i3_optimum is not met yet. Cold and at the fast corners the core draws too
much mean current under drive, and its pulses flatten. Our own runs and two schematic
probes point the same way: the figure falls as the mean core current under drive
rises, at every corner.

The candidates below were first run with ngspice's default tolerances, and the table
gives those figures. The worst points were then run again with the settled bench, as
the next part says.

.. list-table:: Candidates so far
   :header-rows: 1
   :widths: 22 26 14 14 24

   * - Candidate
     - Change
     - Worst i3_opt_pct
     - Points at 80 % or more
     - Other rows
   * - 1, first cut
     - R4 115 kOhm, CIN 0.5 pF, VB4 1.92 V, RREF 830 Ohm
     - 67.9 % (fast, -40 C, 28 GHz)
     - 16 of 66
     - vce_driven 2.18 V, over 2.0 V
   * - 2
     - R4 180 kOhm, CIN 0.3 pF, VB4 about 2.2 V (RVB 5.9 kOhm), RREF 470 Ohm
     - 74.0 % (fast, -40 C, 28 GHz)
     - 37 of 66
     - vce_driven 1.955 V; but the helper node sits at 2.21 V at typ and 25 C,
       over the 2.0 V that the compensated reference needs, and iq moves from
       3.07 to 2.07 mA between -40 and 125 C
   * - 3
     - as 2 with CIN 0.25 pF
     - 73.1 % (fast, -40 C, 28 GHz)
     - 32 of 66
     - as 2
   * - 4
     - Q4 as two Nx = 8 units, CIN 1.0 pF, R4 110 kOhm, VB4 2.0 V (RVB 7.77 kOhm,
       RVS 7.39 kOhm), RREF 1.0 kOhm for iq 2.34 mA
     - 73.6 % (hbt_bcs_res_bcs, -40 C, 28 GHz)
     - 52 of 66, every typ point at 80.0 to 85.0 %
     - vce_driven 2.031 V at fast and -40 C, 31 mV over; vce_quiescent 1.562 V;
       helper_loop_margin 0.847; iq 2.336 mA, 86 uA above its floor

Candidates 1 to 4 are the extracted cell through ``signoff run signoff/tripler.toml
--only spec``, each in a scratch copy of an earlier release, on its capacitance-only
extraction, with only design/tripler.toml changed. Candidate 4 needed two more changes in its copy: with its CIN the core
settles more slowly, so the bench ran to 100 ns with its windows 20 ns apart, and
extraction left its Q3 and Q4 units unnamed, so the op bench read the core current at
RFOUT and the harmonic bench probed the units by their extracted names. Candidate 4
follows a schematic probe of the base feed (ideal I_R), whose best point reached
80.6 % or more at all 66 points but put the helper node above the reference's 2.0 V
headroom at 13 of 33 corner and temperature points. That probe also found the first
cut's cold failure, with an ideal I_R, to be a collapse of the bias loop under drive,
which a 1 pF MIM from the helper node to VSS removed; the first cut's RREF keeps the
helper node low-impedance, and its runs settle. Candidate 2 fails the row at 29 points, nearly all at 28 GHz and -40 C or at
the corners that raise the core current (fast, res_bcs, hbt_bcs and
hbt_bcs_res_bcs, whose mean core current under drive is 4 to 5.5 mA). At typ it
reaches 80.0, 82.5 and 80.8 % at -40, 25 and 125 C and 25 GHz, and 78.0, 80.4 and
78.9 % at 28 GHz. A CIN of 0.4 pF did not route in that floorplan.

A schematic probe of other self-bias mechanisms (ideal I_R and tank, 12 of the 66
points) gave these results. Emitter degeneration with a MIM bypass and a rectifying
diode at the base left the cold runs unsettled after 300 ns. An average-current servo,
with Q1's base on the core's base node so that the mirror loop holds the core's mean
current under drive at m I_R, reached 86 to 92 % cold. It fell to 75.4 % at slow,
125 C and 28 GHz, and its mirror ratio erred by 2.19 to 2.34 % at three cold or fast
points, past the 2 % of the mirror row. With such a servo the mean current under drive equals the quiescent current,
which the iq row holds at 2.25 mA or more. At 125 C and 28 GHz the same probe gave
72.0 % at 2.5 mA mean, 75.5 % at 2.0 mA and 88.4 % at 1.28 mA. So the core needs a
mean current under drive below its quiescent current at the hot end, and a self-bias
whose shift does not collapse cold. We keep the first cut in the cell until a
candidate meets every row. Candidate 2 meets vce_driven, but it would give up the
reference's headroom. Candidate 4 is the best so far and the next step. Its failures
are the -40 C points of the corners that raise the core current through the
uncompensated RREF, so it needs the compensated reference, a bench that finds the
core units in the extracted netlist, and a longer or better-started transient.

Worst points with the settled bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran each candidate's worst point again with the bench's settled tolerances, each
in a scratch copy of that earlier release with the candidate's design file, through
``hone-harmonic convergence`` on the candidate's extracted netlist, so that each figure
also has its quarter-step reference. Candidate 4's copy kept the changes of its first
run (windows 20 ns apart ending near 100 ns, the units probed by their extracted
names). Every bench figure here agreed with its reference within 0.45 % in i3 and
Imax and 0.2 mV in the base DC.

.. list-table:: Worst points, default and settled tolerances
   :header-rows: 1
   :widths: 14 30 18 18 20

   * - Candidate
     - Point
     - Default tolerances
     - Settled
     - vce_peak_v, settled
   * - 1, first cut
     - fast, -40 C, 28 GHz
     - 67.9 %
     - 72.6 %
     - 2.158 V
   * - 3
     - fast, -40 C, 28 GHz
     - 73.1 %
     - 73.7 %
     - 1.933 V
   * - 4
     - hbt_bcs_res_bcs, -40 C, 28 GHz
     - 73.6 %
     - 77.2 %
     - 1.907 V
   * - 4
     - fast, -40 C, 28 GHz
     -
     - 76.4 %
     - 1.978 V
   * - 4
     - typ, 25 C, 25 GHz
     -
     - 85.5 %
     - 1.623 V

Candidate 4 also ran at all 66 points with the settled bench (``signoff sim
signoff/tripler.toml harmonic`` in its copy). It reached 80 % or more at 60 of them,
against 52 with the default options. The six misses are all at -40 C, at fast,
hbt_bcs_res_bcs, res_bcs and hbt_bcs, from 76.4 % (fast, 28 GHz) to 79.5 % (hbt_bcs,
28 GHz). Every point at 25 and 125 C reached 80 %, the least 80.1 % at fast, 125 C and
28 GHz. vce_peak_v reached 2.008 V at fast, -40 C and 25 GHz, 8 mV over the 2.0 V
row, and stayed under it everywhere else.

Candidate 2 could not be rerun. With today's router its layout no longer matches its
schematic (the layout has one net and one rppd fewer, around VB4, HELPER and VBS), so
sign-off gives no extracted netlist
for it, and we did not look further. The settled tolerances raise every worst point,
most where the core runs hardest cold, but no candidate reaches 80 % at its worst
point, and none of these figures includes the drawn resistance of the RF feeds. The
next design choice, the driven bias of the later release, starts from these settled
figures.

