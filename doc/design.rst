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

Sign-off extracts the cell's capacitance only. With wire resistance on, Magic joins
each npn13G2 terminal to its net at one point and gives the wire to it no resistance:
on B3 it puts the core's base at R4's end, and on C3 and RFOUT it gives none.
``hone-harmonic wires`` works out the drawn resistance of the RF feeds instead. It
rasterises the net's metal in the top cell at 50 nm, joins the metals through each cut
with the cut's resistance shared over its cells, holds one end at 1 V and the other at
0 V, and solves for the current. Sheet and cut values are the typical ones of the
kit's Magic rules. Metal inside the device cells is left out, and a figure is the
resistance between the ends with every unit's terminal of an end joined as one.

.. list-table:: Drawn resistance of the RF feeds (``hone-harmonic wires``)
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

Most of it is single cuts of 9 Ohm: RFIN and the base feed each pass one Via4 and one
Via3. RFOUT reaches its pin over a Metal4 wire 44.6 um long and one track wide, 19.6
Ohm, with one Via3 at each end. Magic's rc extraction (``signoff extract`` with
``parasitics = "rc"``) gives 18.47 Ohm on RFIN, where no HBT is in the way. From CIN
to R4 it gives 59.5 Ohm. The 15 Ohm more is the single poly contact of R4's head,
which Magic counts at 15 Ohm a contact and which lies inside the rppd cell.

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
run on a known divider to its hand value within 1 %.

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
     - 0.486 V
     - 3.99 mA
     - 4.26 mA
   * - 25 C
     - 0.424 V
     - 0.405 V
     - 3.08 mA
     - 3.23 mA
   * - 125 C
     - 0.326 V
     - 0.307 V
     - 2.47 mA
     - 2.58 mA

The predictions come from ``hone-harmonic bias --netlist
build/extracted/hh_tripler.spice --temp T`` on the netlist that ``signoff extract``
wrote, and the bench figures from ``signoff sim signoff/tripler.toml harmonic
--corner typ --at fin=25e9``, both on this release. At 25 C the quiescent base sits at
0.854 V, so the bench shifts it by 0.449 V and the model by 0.430 V. The model reads
the base about 19 mV high at every temperature, which matches a driven amplitude a
few per cent above the small-signal division that it uses.

The same command also runs the driven base waveform through the unit's DC collector
current and takes i3 and the peak by the bench's coherent DFT. This quasi-static
prediction ignores the charge that the junctions store at 25 to 28 GHz, and it reads
high: 3.00 mA against the bench's 2.40 mA at 25 C (92.9 % against 80.3 % of the
optimum), 3.53 against 2.89 mA at -40 C and 2.47 against 1.88 mA at 125 C, all at
the typical corner and 25 GHz. That is 18 to 24 % above the bench, at or past the
20 % of the i3_prediction row, so the row stays open until the prediction includes
the device's dynamics.

The harmonic bench
------------------

``benches/harmonic.sp`` drives RFIN with 2 dBm from an ideal 50 Ohm port and
loads RFOUT with an ideal tank at 3 fin (150 pH) in parallel with 50 Ohm. It
saves the collector current of the Q3 units, which the netlist writes as one
instance with m = 4 so that its name survives extraction, and writes two windows of
20 periods at 64 points, 12 ns apart, ending near 60 ns. Run to 300 ns, i3 settles
with a time constant of about 5.6 ns at typ, 25 C and about 7 ns at hbt_bcs, -40 C
(both at 25 GHz), so the later window lies within 0.1 % of the settled value. The tool's post step,
``hone-harmonic measure harmonic``, takes the coherent DFT of each window and
prints i3_ma, i3_opt_pct and settle_pct. The deck itself prints vce_peak_v, the
largest Vce of every HBT over the later window, and the mean base voltage and core
current under drive.

On the extracted first cut the bench gives i3_opt_pct from 67.9 % (fast, -40 C,
28 GHz) to 82.6 % (slow, 125 C, 25 GHz) over the 66 points of the specification,
with 16 points at 80 % or more, and vce_peak_v up to 2.18 V (fast, -40 C, 28 GHz).
Cold and at the fast corners the core is overdriven: the mean core current under
drive reaches 5.9 to 6.5 mA against 2.5 mA quiescent. These figures come from
``signoff run signoff/tripler.toml`` on this release. The rows i3_optimum and vce_driven stay open for the core study.

Core study
----------

The row i3_optimum is not met yet. Cold and at the fast corners the core draws too
much mean current under drive, and its pulses flatten. Our own runs and two schematic
probes point the same way: the figure falls as the mean core current under drive
rises, at every corner.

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
