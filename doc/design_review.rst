Design review
=============

This table follows each fault that the reviews of the plan found, from the fix to
the test or run that shows it. The first review, of the plan before any design work,
found DR-1 to DR-10, and a schematic probe of the fixed first cut found DR-11. A
second review of the plan, from reading only, gave the cases S-1 to S-4. The review
of the first landing found DR-12 to DR-16, the review of the driven-bias change
DR-17 to DR-22, and the reviews of the second landing and of the RF-feed change DR-23
to DR-33. The review of the floorplan change found DR-34 to DR-38, and a
measurement of the built cell over temperature found DR-39. A row whose test
comes with later work says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 22 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Test exists
   * - DR-1
     - R3 = m R4 cancels the base drops only if Q1 and Q3 have the same beta, and an
       uncascoded Q1 sits at a higher Vce, where weak avalanche raises beta several
       times cold. The mirror erred by -58 to -6 %.
     - blocks the release
     - Q1 cascoded by Q1c at VB4, the core built from Nx = 1 units that copy Q1, Q1
       inside the Q3 array. All three are drawn in this release.
     - mirror bench at typ, hbt_bcs and hbt_wcs at -40, 25 and 125 C, schematic
       and extracted
     - no, the mirror bench comes with the mirror sizing
   * - DR-2
     - A VB4 chosen to balance self-heating holds at one temperature only.
     - breaks a row at some corner
     - dropped; equal units at equal Vce match the temperature rise everywhere
     - mirror bench printing the temperature rise of Q1 and a Q3 unit at -40 and
       125 C
     - no, as DR-1
   * - DR-3
     - The self-bias equation subtracted the quiescent base current twice.
     - breaks i3_prediction
     - VB = Vnb - R4 Ib,drive with the large-signal base current under drive
     - harmonic bench at typ, 25 C, 26.5 GHz with predicted and measured base
       voltage
     - yes, at the specification's 25 and 28 GHz, where the bench runs:
       ``hone-harmonic pick`` finds VB from the rectified base current of its
       driven grid, and the bench prints base_dc_v. At typ, 25 C and 25 GHz the
       prediction gives 0.4111 V and the bench 0.4039 V, and over the 66 points the
       prediction is 4 to 13 mV high (``make predict`` and ``signoff run
       signoff/tripler.toml`` on the picker's release)
   * - DR-4
     - The clipped-cosine prediction of I3 erred by -38 %.
     - blocks the release
     - predict from the device's own Ic(Vbe) law along the driven base waveform
     - harmonic bench at typ, 25 C, 25 and 28 GHz against the prediction
     - yes: the prediction drives copies of the core in an ngspice transient, so it
       keeps the device's charge, and the bench's i3_dev_pct is -4.16 % at 25 GHz and
       -3.71 % at 28 GHz at typ and 25 C, and -5.13 to -1.03 % over the 66 points
       (same runs as DR-3)
   * - DR-5
     - i3_opt_pct fell to 76.5 to 77.8 % at 125 C with an Nx = 8 core.
     - breaks a row at some corner
     - core size, CIN and R4 chosen against the bench at 125 C and 28 GHz; the first
       cut has four Nx = 1 units
     - harmonic bench at typ and hbt_bcs, 125 C, 28 GHz, extracted
     - the bench exists; the first cut gives 76.5 % (typ) and 76.9 % (hbt_bcs) at
       125 C and 28 GHz, and the core study goes on
   * - DR-6
     - Transients settled only after 25 to 50 ns, and the runs did not fit CI.
     - blocks the release
     - start from the predicted driven point; the angle fault caught by the tool's
       own test, not by a transient
     - timed CI run on a clean clone, one harmonic run timed at slow and -40 C
     - yes: the bench starts at the picker's driven point, and one run at slow,
       -40 C and 25 GHz takes 10.7 to 11.1 s on one core (medians of two sets of five).
       ``taskset -c 0,1 bash .ci/run`` on a clean clone of the picker's release took
       23.1 minutes (1386 s). The angle fault is the command fault angle_doubled
   * - DR-7
     - Two neighbouring windows agreed within 0.5 % while i3 was still 9 % off.
     - costs a rework
     - windows at least one settling time constant apart; a slow exponential must
       fail the check
     - unit cases in tests/measure_harmonic.rs (a decaying exponential fails both
       when the windows are neighbours and when they are one time constant apart);
       the bench stopped at 40 and 300 ns
     - yes: the unit cases, and the bench run to 300 ns at 25 GHz. At typ i3 settles
       with a time constant of about 5.6 ns, and a 50 ns run read 2.8906, 2.4049 and
       1.8801 mA against 2.8909, 2.4046 and 1.8801 mA at 300 ns (-40, 25, 125 C). At
       hbt_bcs and -40 C it settles with about 7 ns and was still 1.5 % off between
       windows ending at 40 and 50 ns. The bench now starts at the predicted driven
       point, where i3 settles with about 6 ns, and its windows lie 7 ns apart
   * - DR-8
     - As a spec fault, a doubled angle broke the build and a halved one passed.
     - costs a rework
     - a command fault that runs the optimum-angle test against a brute-force scan
     - ``signoff run --only faults``, entry angle_doubled
     - yes, caught in this release's sign-off run
   * - DR-9
     - Vce3 reached 1.86 to 2.11 V under drive and nothing checked it.
     - costs a rework
     - rows on the largest Vce of every HBT, 1.6 V with no drive and 2.0 V under
       drive
     - op bench at every corner and -40, 25, 125 C (row vce_quiescent); harmonic
       bench at hbt_bcs, 125 C, 28 GHz
     - yes: with no drive 1.545 V worst (Q4, fast, 125 C); under drive the row
       vce_driven gives 2.18 V at fast and -40 C, and stays open with the core study
   * - DR-10
     - A 1 MOhm R4 and two 10 pF MIMs would not fit the 150 um outline.
     - breaks width and height
     - MIMs of 2 pF over the device and resistor fields, R4 = 115 kOhm, m = 4
     - rows width and height on the drawn GDS
     - yes, 109.4 um by 67.4 um in this release's sign-off run
   * - DR-11
     - The first cut gave i3_opt_pct of 47.7 % (typ) and 33.3 % (hbt_bcs) at -40 C
       and 25 GHz, because the self-bias shift collapses when beta rises cold.
     - blocks the release
     - a core study that starts at the cold end and compares self-bias mechanisms
       whose shift holds as beta changes
     - harmonic bench at hbt_bcs, -40 C, 25 GHz and hbt_wcs, 125 C, 28 GHz,
       extracted
     - the bench exists and runs at all 66 points; on the first cut it gives 75.6 %
       at hbt_bcs, -40 C, 25 GHz and 78.4 % at hbt_wcs, 125 C, 28 GHz, so the row stays
       open; the core study so far is in the design notes

Second review
-------------

Each case below held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 24 10

   * - Id
     - Case
     - What we did
     - Test or run
     - Status
   * - S-1
     - A self-biased reference also has a zero-current state, and the DC benches
       and the harmonic bench, which starts from .ic values, cannot show that it
       fails to start.
     - The first cut feeds I_R from a resistor, which has no such state. The
       compensated reference must come with a transient bench that ramps VCC from
       0 V, fast and slow, with every node discharged and no .ic, and binds the
       final core current at every corner and at -40, 25 and 125 C. The rule
       stands in the drift row of the open items.
     - start-up bench, with the reference
     - not built yet
   * - S-2
     - The beta-helper loop (helper node, Q2, R3, Q1, Q1c) has no compensation and
       no stability check.
     - The loop gain at the helper node, taken from the impedance there with the
       loop closed and with NB held at AC ground, shows the loop stable at every
       corner and temperature of the first cut. The worst point is hbt_bcs_res_wcs
       at -40 C, with 98.3 degrees of phase margin at 66.6 MHz and a least distance
       of the loop gain from -1 of 0.880. The reviewer's 20 degrees assumed a
       high-impedance helper node; here RREF (830 Ohm) loads it, so the low-frequency
       loop gain is between -9.0 and +8.8 dB. A what-if with an ideal 0.632 mA
       reference and 100 kOhm in its place went unstable (worst -50 degrees), and a
       2 to 5 fF capacitor from the helper node to B1 restored 46 to 70 degrees, so
       the compensated reference needs a drawn capacitor there. The project row
       helper_loop_margin (at least 0.77, which keeps any phase margin above
       45 degrees) now guards it.
     - benches/helper_loop.sp, row helper_loop_margin, 0.880 worst
     - held, row added
   * - S-3
     - A mirror bench that takes I_R as Ic(Q1) + Ib(Q2) hides Q1c's base current,
       which grows when Q1c saturates hot.
     - The mirror bench must take I_R as the current that the reference delivers
       into the helper node, Ic(Q1c) + Ib(Q2), and print the least Vce of Q1c over
       temperature. The rule stands in the mirror row of the open items.
     - mirror bench
     - not built yet
   * - S-4
     - The Vce rows covered Q1, Q1c, Q3 and Q4 only, so Q2 and the reference HBTs
       could pass 1.6 V at fast.
     - The op bench prints the largest Vce over every HBT of the cell (Q1, Q1c, Q2,
       the Q3 array, Q4 and the VB4 stack), and the project row vce_quiescent binds
       it at every corner and at -40, 25 and 125 C. Q2 reaches 1.520 V at fast and
       -40 C, under the reviewer's estimate of 1.7 V, because R4's base-current drop
       lifts the shared node. The reference HBTs join the row when they are built.
     - ``signoff run``, row vce_quiescent, 1.545 V worst
     - fixed

Review of the first landing
---------------------------

The first landed cell was reviewed by rerunning its benches with a second method, by
an ideal-bias probe of its core, by the kit's own KLayout decks and by a newcomer's
run of the README. DR-12 to DR-16 are repairs of how the cell is verified, and this
release builds the test or run of each.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 22 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Test exists
   * - DR-12
     - With ngspice's default reltol a finer step made the harmonic bench worse, not
       better (79.8 % at T/64, 39.5 % at T/512 at typ, 25 C, 25 GHz), because Newton's
       current error on the base node behind R4 builds up into a false DC shift.
     - breaks every harmonic row silently
     - the bench sets reltol = 1e-5 with abstol, vntol and trtol written out, and the
       tool's DC and AC decks set the same reltol
     - ``make convergence``, the bench against a quarter of its step at reltol = 1e-5
       at three points, within 1 % in i3 and Imax and 2 mV in the base DC
     - yes: on the drawn feeds' layout the worst differences are -0.28 % in i3,
       -0.21 % in Imax and -0.25 mV from the driven start (``make convergence`` on the
       RF-feed repair), table in the design notes. The first cut's worst point moved
       from 67.9 to 72.6 % when the tolerances were set, and read 72.8 % from the
       driven start
   * - DR-13
     - The base feed R4 from a flat mirror keeps the mean core current under drive at or
       above the quiescent current, so no R4 meets i3_optimum hot at slow and hbt_wcs,
       and cold at fast and hbt_bcs the shift falls short.
     - blocks the release
     - a driven bias that sets the base under drive by a CTAT law, chosen by a study
       and reviewed before layout
     - drive-step bench and rows i3_optimum and vce_driven at 66 points, extracted
     - no, comes with the driven bias
   * - DR-14
     - The bench probes the core by the instance name XQ3, which extraction keeps only
       for this layout.
     - costs a rework
     - the core current taken where extraction cannot rename it, or the units found
       by the tool
     - harmonic bench on a changed layout
     - in part: the op and harmonic benches name no device, and the tool finds the
       units as every npn13G2 whose collector is the emitter of the npn13G2 on RFOUT.
       The op bench's iq, now the sum of the units' collector currents, reads
       2.517327 mA at typ and 25 C, as the cascode's emitter current read before. A unit case
       finds them in a netlist with the units unnamed (X10 to X13), the form that a
       study copy's extraction gave. No bench has run on a changed layout, but every
       bench now runs on the own extraction, where the units are apart behind their
       feeds and are found through them
   * - DR-15
     - The specification asks for RC extraction; the configuration extracted
       capacitance only.
     - breaks the post-layout figures at 84 GHz
     - parasitics = "rc", or a tool row with the smallest own check
     - tool row ``tripler:pex:hh_tripler``: Magic's rc joins each HBT terminal at one
       point, which put R4's feed in series with the drive. The wires bench stands in
       with the drawn resistance and estimated inductance of the RF feeds. On the first
       cut it agreed with Magic on RFIN (18.4 against 18.47 Ohm), and in this release
       ``tests/wires.rs`` holds one unit's base feed to a count of its cuts and squares
     - yes. The tool row stood until the own extraction, which carries the drawn
       resistance of each RF feed at each device terminal and which sign-off's pex now
       passes, so the row is gone. Sign-off's pex takes no inductor, so the harmonic and
       op benches add each feed's estimated inductance in series. On the first cut, with
       the feeds in series, the bench read 64.0 % at typ, 25 C, 25 GHz
   * - DR-16
     - The kit's KLayout LVS deck read an empty schematic from the cell's netlist.
     - costs a rework
     - an LVS view, ``cells/hh_tripler.cdl``, in the kit's LVS form, read by both LVS
       decks; what remains of the kit's deck recorded
     - the kit's deck run directly on the GDS and the LVS view
     - yes: every device and net pairs, and only the lengths of the four bent rppd
       differ, as the deck measures the kit's own PCell

Review of the driven-bias change
--------------------------------

DR-17 to DR-21 come from the review of the driven bias, and DR-22 from the same
review. Their tests come with later work, as the table says.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Id
     - Failing case
     - Test or run
     - Comes with
   * - DR-17
     - With an ideal I_R and R4 = 115 kOhm the helper node must sit above the supply at
       slow and 125 C.
     - op bench printing the reference's margin at every corner and -40, 25, 125 C
     - the compensated reference
   * - DR-18
     - An emitter follower on a CTAT law cannot pull the base below R4's self-bias
       point.
     - harmonic bench at slow, 125 C, 28 GHz and fast, -40 C, 25 GHz
     - the driven bias
   * - DR-19
     - A mean-current loop with no drive detector moves iq by +20 % and -32 %.
     - the study's record
     - the driven bias
   * - DR-20
     - A detector with hysteresis, or one that senses the base DC or the mean current,
       gives two DC solutions with no drive.
     - mode bench from 0 to 2 dBm, off and on, at the worst corners
     - the driven bias
   * - DR-21
     - The helper loop was checked only with RREF and no drive.
     - helper_loop on the reference's own extracted output, and a 1 % I_R step under
       2 dBm at hbt_bcs, -40 C
     - the compensated reference
   * - DR-22
     - Sign-off's extraction writes the four drawn core units as one Nx = 4 device,
       which carries 2.1 % more than four Nx = 1 units.
     - mirror bench, schematic and extracted, at every corner
     - the mirror sizing. The netlist that sign-off simulates now keeps the units
       apart (design notes, The own extraction), and iq reads 2.527 mA on it against
       2.517 mA on the merged device of the release before (``signoff run
       signoff/tripler.toml`` on each release)

Review of the second landing
----------------------------

DR-23 to DR-27 come from the review of the second landing, and DR-28 to DR-33 from
the review of the RF-feed and picker change. The release that drew the feeds answered
DR-23, DR-24 and DR-28 in the drawing, and this release puts the drawn feeds into every
signed-off harmonic figure (DR-29 to DR-31 and DR-33). The picker's repair answers
DR-25, DR-27 and DR-32, and the bench at any point answers DR-26.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 22 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Test exists
   * - DR-23
     - The RF feeds were drawn on minimum-width wires through single 9 Ohm cuts, 18.4,
       16.2, 24.6 and 38.8 Ohm, and no signed-off figure included them. With all four
       in series the bench read 64.0 % at typ, 25 C, 25 GHz against 80.8 %.
     - blocks the release
     - RF feeds drawn short and wide with a via array at every layer change, on one
       vertical axis, with a budget for each feed
     - wires bench rows; harmonic bench at 66 points on the netlist with the feeds
     - yes: rows rfin_feed, base_feed, collector_feed and rfout_feed are met at
       0.036, 0.73, 0.78 and 0.19 Ohm, and the harmonic bench runs at all 66 points on
       the own extraction with the feeds, worst i3_opt_pct 72.28 % at fast, -40 C,
       28 GHz (``signoff run signoff/tripler.toml`` on this release)
   * - DR-24
     - The four units' own base feeds were 25.2, 26.2, 29.6 and 49.0 Ohm, and the
       extraction merges the units, so no bench saw the imbalance.
     - breaks the i3 rows' margin
     - a balanced base tree, so that every unit's feed has the same length and
       squares; the units kept apart in the simulated netlist
     - wires bench, rows on each unit's base feed
     - yes: rows base_feed_spread and base_length_spread are met at 0.041 % and
       0 % (same run), each unit's feed 2.45 Ohm and 21.64 um, and the own extraction
       keeps the units apart, each behind its own branch of every feed
   * - DR-25
     - With the base held at the picker's upper edge the bench read 76.1 % at fast,
       -40 C, 28 GHz, and the grid's base fundamental was 1.3 % low there. A
       driven-bias law sized from the edges would miss cold.
     - blocks the driven bias
     - each copy of the grid carries the cell's own network around the core and is
       driven from the port, and the picker holds the base at each upper edge in the
       harmonic bench at the worst points
     - held-base check at fast and hbt_bcs at -40 C, slow and hbt_wcs at 125 C and
       typ at 25 C, at 25 and 28 GHz
     - yes: all ten edges hold, the bench reading 79.39 to 79.91 % at them, and the
       bench's i3 and Imax there lie within -0.92 to -0.15 % and -0.69 to +0.55 % of
       the grid's (``hone-harmonic pick`` on this release, runs in
       build/predict/held). The cause of the low fundamental, and the grid against the
       bench at one base, are in the design notes (The grid against the bench)
   * - DR-26
     - The bench stopped off its grid ("no prediction for typ at 60 C and 27 GHz"), also
       at 26.5 GHz, whose grid the picker ran, and started from a neighbouring grid
       point's values it failed its settle check (i3 moved 2.8 %).
     - costs a rework
     - the bench predicts a point that the prediction file lacks for its netlist, in its
       own run folder, by the picker's study at that point alone; the file keeps the
       26.5 GHz points; an unsettled run goes on for two more windows
     - the bench at an off-grid point, and with a prediction file of another netlist
     - yes: tests/bench_anywhere.rs runs the bench at typ, 60 C and 26.5 GHz, and with a
       file whose points are doubled and marked as another netlist's at typ, 25 C and
       25 GHz. Both predict the point themselves, and they read i3_dev_pct -0.84 and
       -0.72 % against the test's limit of 5 %. ``signoff sim
       signoff/tripler.toml harmonic --corner typ --at temp=60 --at fin=26.5e9`` read
       82.84 % and i3_dev_pct -0.84 % with no extension (design notes, The harmonic
       bench). tests/predict_subset.rs checks that ``pick`` on one point prints the whole
       run's digits there
   * - DR-27
     - The picker returned R4 at the corner and temperature but compared it with the
       drawn 115 kOhm, and its landing with another R4 kept the quiescent base fixed.
     - misleads the sizing
     - every R4 printed as drawn, through the drawn R4's own resistance at the corner
       and temperature against typ and 27 C, and a landing with another R4 from the
       mirror's operating point at that R4 and R3 = 4 R4
     - unit test of the conversion against the kit's sheet and temperature values
     - yes: the conversion at slow, 125 C agrees with the hand value from the kit's
       rppd values within 0.5 % (src/sim/resistor.rs), and the landing table prints
       VBq, Vnb and iq at the new R4 with the drawn cell's iq beside them, and where
       the mirror starves
   * - DR-28
     - The first budget (2, 2, 1.5 and 3 Ohm) cost about 1.5 points with the feeds'
       interaction, and a per-unit limit alone lets a shared trunk act lumped.
     - breaks i3_optimum's margin
     - budgets of 1, 1.5 lumped, 1 and 3 Ohm at typical values, and per-unit equality
     - a run with every feed at its budget at the high values, fast, -40 C, 28 GHz
     - yes: the rows hold the budgets, and the wires bench prints the high values
       beside them, 0.042, 1.45, 1.58 and 0.35 Ohm. In a what-if on the
       capacitance-only netlist with the four feeds and the emitter return in series at
       the high values and their estimated inductance, fast, -40 C, 28 GHz read 71.23 %
       against 73.24 % without them, and 71.42 % with the four feeds at their budgets
       (commit 133b2db). The tool's own bench, on the own extraction with every feed
       at its budget scaled by its ratio of high to typical values and the emitter
       return at its high values, reads 70.72 % there (design notes, Figures on the
       drawn feeds)
   * - DR-29
     - A 15 by 5 um collector strap has about 7 pH, 3.7 Ohm at 84 GHz, and base
       branches of equal squares can differ 4 times in inductance.
     - breaks the post-layout figures at 3 fin
     - each feed's estimated inductance in series with its resistance in the
       simulated netlist; base branches equal in length
     - wires bench prints; harmonic bench on the netlist with the feeds
     - yes: the wires bench prints each feed's and each unit's inductance, the base
       branches are 8.59 pH each, and the harmonic bench puts every feed's inductance
       in series at all 66 points (same run)
   * - DR-30
     - Magic joins the units' bases, and their collectors, on one node with no
       terminal resistance, and ``extracted =`` may refuse elements the schematic lacks.
     - blocks the honest figures
     - the tool writes the cell's own extraction with the resistances, and the
       harmonic bench adds the inductances; each step checks that with its inserted
       elements shorted it gives back the netlist it started from node for node
     - the two steps' tests, and a fault that hangs a feed on the wrong unit
     - yes: tests/feeds.rs, and the faults feed_on_wrong_unit and
       inductor_on_wrong_unit are caught (same run). Pex and LVS take the own
       extraction, 266 fF and 23 resistors of wiring
   * - DR-31
     - Extending an unsettled run cannot be done by a deck whose settle figure comes
       from a post step, and extending every run costs every run.
     - costs a rework
     - the bench is the tool's command bench, which runs an unsettled run once more
       with its windows two spacings later
     - settle unit cases: a decay that settles within the extension passes, one that
       does not fails
     - yes: unit cases in the post step and ngspice cases in tests/bench_ngspice.rs.
       No run of this release's sign-off needed the extension, the worst settle_pct
       being 0.60 % (same run)
   * - DR-32
     - A 20 nH choke cancels about 2 fF of base-node capacitance at 25 GHz and raises
       the base amplitude 0.25 to 0.5 %, up to 1.5 points.
     - misleads the check
     - a choke of at least 200 nH that starts with the predicted current, drawn as a
       gyrator so that its current takes an .ic
     - held-base check against the free bench at its own base, within 0.5 points
     - yes: tests/held_base.rs holds the base at the free bench's own mean base at typ,
       25 C, 25 GHz and reads within 0.5 points of it, 83.00 against 83.28 %
       (``cargo test --release --test held_base -- --nocapture`` on this release)
   * - DR-33
     - A fault build that leaves the previous own extraction in place simulates the
       unfaulted cell.
     - breaks a planted-fault gate
     - ``make check`` and the q3_units_halved build write the own extraction from the
       drawing under test, and the benches refuse a list whose fingerprint is not that
       of the GDS in build/gds. The two LVS faults' cells have no extraction to write
     - the faults in CI after the change
     - yes: all six faults are caught (same run)

Review of the floorplan change
------------------------------

Drawing the RF feeds moved the core onto one vertical axis with Q1 in the middle of a
single row and Q1c at its right end, where the plan had put Q1 and Q1c in the middle
column of a two-row array. One reviewer who had only the specification and the changed
plan reviewed it by reading and hand calculation. The reviewer found the thermal and
Vce tracking of the new places sound, about 0.1 % on the mirror ratio from Q4's heat at
Q1 and 0.003 % from the difference in self-heating between Q1c and Q4, and the feeds
within their budgets. The faults found are DR-34 to DR-38.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 22 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Test exists
   * - DR-34
     - The core's emitter return went through the grid router with no budget, and
       extraction sees only its capacitance. By hand, each 10 pH shared by the four
       units is 1.7 Ohm at 27 GHz and 5.1 Ohm at 81 GHz against an emitter resistance
       of 28.5 Ohm a unit, and one unmatched 9 Ohm cut moves the mirror ratio by about
       2 %.
     - blocks the release
     - the emitter return drawn from Metal2 to TopMetal1 along the row, the four units
       and Q1 alike, under a ground sheet on TopMetal1 over the core that carries the
       VSS pin, where the chip's ground lands
     - wires bench figures of the emitter return; the harmonic bench and the mirror
       bench with it in the netlist
     - in part: 0.10 Ohm and 0.51 pH lumped, each unit 0.19 to 0.34 Ohm and 2.1 pH
       (``hone-harmonic wires`` on this release). A first version, a bar along the
       emitters to a pin at the row's left end, gave 0.48 Ohm and 9.1 pH lumped and 3.2
       to 33.9 pH a unit, and in a what-if it cost 12.3 % of i3 at fast, -40 C, 28 GHz
       beyond the four RF feeds (commit 787e514). With the ground sheet the return
       costs 1.1 % of i3 there at typical values (commit 133b2db, design notes, Figures
       on the drawn feeds). The mirror bench comes with the mirror sizing
   * - DR-35
     - Q4's base has no local RF ground. CB4 sits at least 30 um away on grid wire,
       so by a hand estimate the base sees 30 to 60 pH, the bypass resonates at 16 to 21 GHz, and
       Q4's emitter may show a negative resistance above about 120 GHz with the 3 fin
       tank.
     - blocks the release until stability is shown
     - a local MIM of 0.3 to 0.5 pF at Q4's base, a device added to the schematic
     - stability from 1 to 300 GHz with the base inductance included, and a kicked
       transient at every corner
     - no: it adds a device to the cell, which comes with its own change and review
   * - DR-36
     - RF metal crosses the mirror's nodes. The TopMetal1 bar of the base tree passes
       over Q1's base B1, which sits behind 460 kOhm, and the collector trunk over C1.
       Extraction gives 1.07 fF from B3 to B1 against 10.7 fF on B1 in all, and
       1.29 fF from C3 to C1 (``signoff extract`` on this release).
     - costs a rework
     - a VSS shield or a small bypass on B1, and C1 routed away from the trunk
     - NB, B1 and i3 at 2 dBm with and without the coupling capacitors
     - no
   * - DR-37
     - The wire from the base tree to R4 carries B3's swing into the bias field and
       loads Q3D's side of the tree alone.
     - minor
     - R4's B3 end at the tree and its quiet NB end run out to the field
     - the coupling capacitors of B3 in the extraction
     - no
   * - DR-38
     - The collector feed is 0.78 Ohm at typical values but 1.58 Ohm at the high ones,
       and the inner and outer units differ in inductance, 4.7 against 10.1 pH.
     - minor
     - larger Via1 and Via2 arrays at each collector
     - corner runs with the feeds in the netlist
     - no, the figures stand in the wires bench

Measurement of the built cell
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 22 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Test exists
   * - DR-39
     - The first cut fails the drift row at most corners, since I_R from RREF follows
       the Vbe drops under it.
     - breaks a row at some corner
     - the compensated reference
     - drift bench at every corner
     - no, with the reference
