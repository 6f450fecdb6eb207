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
the core) and R3 = 4 R4 (to Q1) cancel the base-current drops. Q1 and Q1c sit in the
middle column of the Q3 array.

In this first cut the reference current I_R comes from one rppd resistor, RREF,
from VCC into the helper node. The temperature-compensated reference replaces it in
a later release, and until then the drift row stays open.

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
layouts it left the units unnamed (X10 to X13) or merged them under a new name, so a
bench that probes XQ3 breaks, loudly, when the layout changes. A command bench that
finds the units in the extracted netlist would remove that hazard, and is not built
yet.

R3 and R4 use the same width and nearly the same segment length, so their ratio
holds over the resistor corners. The VB4 stack puts two diode-connected units under
RVS and RVB. It gives about 1.92 V at 25 C and falls with temperature, so that the
collector-emitter voltage of Q3 and Q1 stays near 1.05 V. RREF was set to 830 Ohm
to put the quiescent core current at 2.5 mA on the extracted cell.

Layout
------

``pcells/devices.py`` draws each distinct device from the kit's SG13_dev PCells into
one device GDS and marks every terminal. ``hone-harmonic layout`` places the devices
and routes the cell with gds21.

The RF core runs along the bottom edge. RFIN enters on the left at CIN's bottom
plate, the Q3 array follows with Q1 and Q1c in its middle column, and Q4 and RFOUT
are on the right. The resistors and the bias devices form a field above the array,
and CB4 and CDEC lie over that field on Metal5 and TopMetal1. Substrate ties sit
beside the array and in the bias field.

Routing runs on Metal2 to Metal4 on a 0.6 um track grid. The pitch, wire width, cut
and pad sizes come from one rule table in ``src/rules.rs`` that cites the SG13G2
Layout Rules by section, so wires on neighbouring tracks keep their spacing by
construction. Each terminal is lifted to the grid by a stack of its own. A Metal1
strip takes as many Via1 cuts as fit along it, an emitter's Metal2 plate takes a
Via2 on every free track node over it, and each MIM plate gets a feed to a Metal4
node outside the capacitor, through TopVia1 for the top plate. Supplies and the RF
path (VSS, VCC, RFIN, B3, C3, RFOUT) are widened to three tracks wherever the band
is free. Ports are labelled on Metal3 at the cell edges.

Wire resistance
~~~~~~~~~~~~~~~

Sign-off extracts the cell's capacitance only. With wire resistance on
(``parasitics = "rc"``), Magic joins each npn13G2 terminal to its net at one point
and gives the wire to it no resistance. On B3 it put the core's base at R4's far end,
so the 59.5 Ohm of the R4 feed sat in series with the drive, and on C3 and RFOUT,
whose every device terminal is an HBT, it gave none. The harmonic bench on that
netlist read 57.6 % of the optimum at typ, 25 C and 25 GHz, against 80.8 % on the
capacitance-only netlist (``signoff extract`` with a scratch copy of
``signoff/tripler.toml`` set to "rc", then the bench deck at T/64 and T/256 with
reltol = 1e-5). The figure follows where Magic joins the HBT, not the layout, so we
keep "c" and list the extraction in ``signoff/pending`` as a tool item.

``hone-harmonic wires`` gives the drawn resistance of the RF feeds instead. It
rasterises the net's metal in the top cell at 50 nm, joins the metals through each cut
with the cut's resistance shared over its cells, holds one end at 1 V and the other at
0 V, and solves for the current. Sheet and cut values are the typical ones of the
kit's Magic rules. Metal inside the device cells is left out, and a figure is the
resistance between the ends with every unit's terminal of an end joined as one.

.. list-table:: Drawn resistance of the RF feeds (``hone-harmonic wires``, typical)
   :header-rows: 1

   * - Net
     - From
     - To
     - Drawn
   * - RFIN
     - pin
     - CIN bottom plate
     - 18.4 Ohm
   * - B3
     - CIN top plate
     - Q3 bases, four units
     - 16.2 Ohm
   * - B3
     - CIN top plate
     - R4
     - 44.6 Ohm
   * - C3
     - Q3 collectors, four units
     - Q4 emitter
     - 24.6 Ohm
   * - RFOUT
     - Q4 collector
     - pin
     - 38.8 Ohm

Most of it is single cuts of 9 Ohm. RFIN and the base feed each pass one Via4 and one
Via3, and RFOUT reaches its pin over a Metal4 wire 44.6 um long and one track wide
(19.6 Ohm) with one Via3 at each end. Two other methods agree where they can see the
wire. On RFIN, where no HBT is in the way, Magic's rc extraction gives 18.47 Ohm, and
the drawn rectangles and cuts, added up in ``tests/wires.rs``, give 18.33 Ohm. From
CIN to R4 Magic gives 59.5 Ohm, 15 Ohm more than we do, which is the single poly
contact of R4's head inside the rppd cell.

These resistances are in no signed-off figure. To see what they cost, we put them in
series at the four feeds of the capacitance-only netlist and ran the harmonic bench
(``hone-harmonic convergence`` on that netlist). At typ, 25 C and 25 GHz i3 fell from
2.417 to 1.586 mA and i3_opt_pct from 80.8 to 64.2 %. At fast, -40 C and 28 GHz i3
fell to 0.79 mA and did not settle between the windows. As an estimate, the bench's peak
collector current there, 27 mA, would drop 1.7 V across the 63 Ohm of the C3 and
RFOUT feeds, more than the 1.07 V of quiescent Vce that the core has, so we take the
collapse for saturation; we did not probe it. The RF feeds need via arrays and wide
wires before the harmonic rows mean what they say after layout.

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
keeps the names XQ3 and XQ4 that the benches probe.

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
     - 2.517 mA
     - 2.25 to 2.75 mA
     - ``signoff run signoff/tripler.toml``, row iq
   * - Width by height
     - 109.4 um by 67.4 um
     - 150 um each
     - same run, rows width and height
   * - Largest HBT Vce, no drive
     - 1.545 V, Q4 at fast and 125 C
     - 1.6 V
     - same run, project row vce_quiescent
   * - Helper-loop margin, least distance from -1
     - 0.880, hbt_bcs_res_wcs at -40 C
     - at least 0.77
     - same run, project row helper_loop_margin
   * - Largest HBT Vce under drive
     - 2.168 V, fast, -40 C, 25 GHz
     - 2.0 V, open
     - same run, project row vce_driven
   * - i3_opt_pct, worst of 66 points
     - 72.6 %, fast, -40 C, 28 GHz
     - at least 80 %, open
     - same run, row i3_optimum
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

Self-bias under drive
---------------------

Under drive the core's base-emitter junctions rectify, and the base feed R4 carries
the rectified base current, so the DC base voltage falls to VB = Vnb - R4 Ib,drive.
``hone-harmonic bias`` takes Vnb and the quiescent Vce of the core from an operating
point of the cell, the base amplitude from the drive run, and the base and collector
currents of one unit from an ngspice DC sweep at that Vce, held at the unit's quiescent
temperature rise. It averages the base current over one period of VB + A cos(wt) and
finds VB by bisection. The averaged collector current of the units is the predicted
mean core current under drive.

.. list-table:: Self-bias of the extracted first cut at the typical corner, 25 GHz
   :header-rows: 1

   * - Temperature
     - Base DC, predicted
     - Base DC, bench
     - Core DC, predicted
     - Core DC, bench
   * - -40 C
     - 0.502 V
     - 0.483 V
     - 3.99 mA
     - 4.17 mA
   * - 25 C
     - 0.424 V
     - 0.404 V
     - 3.08 mA
     - 3.21 mA
   * - 125 C
     - 0.326 V
     - 0.306 V
     - 2.47 mA
     - 2.56 mA

The predictions come from ``hone-harmonic bias --netlist
build/extracted/hh_tripler.spice --temp T`` on the netlist that ``signoff extract``
wrote, and the bench figures from ``signoff sim signoff/tripler.toml harmonic
--corner typ --at fin=25e9`` with the bench's settled tolerances, both on this release.
At 25 C the quiescent base sits at 0.854 V, so the bench shifts it by 0.450 V and the
model by 0.430 V. The model reads the base about 20 mV high at every temperature, which
matches a driven amplitude a few per cent above the small-signal division that it
uses.

The same command also runs the driven base waveform through the unit's DC collector
current and takes i3 and the peak by the bench's coherent DFT. This quasi-static
prediction ignores the charge that the junctions store at 25 to 28 GHz, and it reads
high: 3.00 mA against the bench's 2.42 mA at 25 C (92.9 % against 80.8 % of the
optimum), 3.53 against 2.89 mA at -40 C and 2.47 against 1.89 mA at 125 C, all at
the typical corner and 25 GHz. As the row i3_prediction takes it, 100 (i3 / predicted
i3 - 1), the bench reads -19.4, -18.0 and -23.5 %, at or past the row's 20 %, so the
row stays open until the prediction includes the device's dynamics.

The harmonic bench
------------------

``benches/harmonic.sp`` drives RFIN with 2 dBm from an ideal 50 Ohm port and
loads RFOUT with an ideal tank at 3 fin (150 pH) in parallel with 50 Ohm. It
saves the collector current of the Q3 units, which the netlist writes as one
instance with m = 4 so that its name survives extraction, and writes two windows of
20 periods at 64 points, 12 ns apart, ending near 60 ns. Runs of the first release to
300 ns found i3 settling with a time constant of about 5.6 ns at typ, 25 C and about
7 ns at hbt_bcs, -40 C (both at 25 GHz), so the later window lies within 0.1 % of the
settled value. The tool's post step, ``hone-harmonic measure harmonic``, takes the
coherent DFT of each window and prints i3_ma, imax_ma, i3_opt_pct and settle_pct. The
deck itself prints vce_peak_v, the largest Vce of every HBT over the later window,
and the mean base voltage and core current under drive.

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

``make convergence`` keeps the record. It takes the netlist of ``signoff extract``,
runs the bench deck as written and a reference copy with a quarter of its step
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
     - 2.4169 mA
     - 2.4221 mA (-0.22 %)
     - 16.442 mA
     - 16.448 mA (-0.03 %)
     - 0.40422 V
     - 0.40426 V (-0.03 mV)
   * - fast, -40 C, 28 GHz
     - 3.5644 mA
     - 3.5692 mA (-0.13 %)
     - 26.964 mA
     - 26.989 mA (-0.09 %)
     - 0.50687 V
     - 0.50705 V (-0.18 mV)
   * - fast, 125 C, 28 GHz
     - 2.5815 mA
     - 2.5876 mA (-0.24 %)
     - 18.822 mA
     - 18.886 mA (-0.34 %)
     - 0.33816 V
     - 0.33816 V (+0.01 mV)

The bench's runs in the record give the same i3_opt_pct as sign-off's runs of the
same points to every printed digit. Sign-off's header also loads the kit's MOS and
diode libraries, which the cell does not use. The tighter tolerance costs time. One run at slow, -40 C and
25 GHz, one after another on one core of this release's machine, took 39.0 s (31.2 to
40.0 s) against 15.1 s (14.7 to 18.2 s) with the default options, median of three
each. The 20 s budget of one run waits for the start from the predicted driven point.

Figures of the first cut
~~~~~~~~~~~~~~~~~~~~~~~~

On the extracted first cut the settled bench gives i3_opt_pct from 72.6 % (fast,
-40 C, 28 GHz) to 83.0 % (slow, 25 C, 25 GHz) over the 66 points of the
specification, with 20 points at 80 % or more, and vce_peak_v up to 2.168 V (fast,
-40 C, 25 GHz). With the default options the same release had read 67.9 % at worst,
16 points at 80 % or more and 2.18 V. Cold and at the fast corners the core is
overdriven: at fast, -40 C and 28 GHz the mean core current under drive is 6.04 mA
against 2.5 mA quiescent (convergence record). These figures come from ``signoff run
signoff/tripler.toml`` on this release, and they are on the capacitance-only
extraction (Wire resistance, above). The rows i3_optimum and vce_driven stay open for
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
--only spec``, each in a scratch copy of this release with only design/tripler.toml
changed. Candidate 4 needed two more changes in its copy: with its CIN the core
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
in a scratch copy of this release with the candidate's design file, through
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

