Design review
=============

Before any design work, the micqo architecture was held against the micqo
requirements. Every finding below has a case in which the plan fails,
worked by hand or with short ngspice probes on the npn13G2 models, and the
micqo architecture carries every fix. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With the cores biased only through base resistors and no tail source,
       no R_B works at the typical corner (100 kOhm never starts, 15 to
       30 kOhm squegs with bursts to 1.65 V, 10 kOhm settles at 1.45 V
       differential and 10.1 mA). Beta spans 276 to 2937 over the corners,
       so the base bias drop moves tenfold.
     - high
     - A tail mirror of IREF at the coupling coil's centre tap sets the total
       current, R_E bypassed by C_E holds the split between the cores, and
       R_B (C1+C2) is kept well below 2Q/w0.
     - Partly. The sizer keeps R_B (C1 + C2 + Cbe) under half of 2Q/w0 at
       every corner (doc/sizing.md). The amplitude, vce and tune benches
       print amplitude 0 and error 90 degrees for a tank that never starts,
       decays or squegs (per-cycle peaks spread over 5 %), and
       ``tests/test_bench_measure.py`` feeds them a decaying, a squegging
       and a dead waveform. signoff holds the schematic to the amplitude,
       vce and tune rows at every corner (doc/benches.md gives the
       figures). The 500 ns envelope run at the crossed corners is not
       built yet (``micqo:crossings``).
   * - DR-2
     - With the centre tap of the coupling coil grounded, in-phase
       second-harmonic currents see L(1-k) and anti-phase ones L(1+k), so the
       in-phase mode wins. Probes locked at 0 or 180 degrees from four start
       phases.
     - high
     - The centre tap feeds the tail, which gives in-phase current no path.
     - The iq bench prints the error from quadrature whichever sense the
       cores lock in, so a lock near 0 or 180 degrees reads about 90, and
       the own rows ``lock_mode`` (five starts, every corner, both VCTRL
       ends) and ``lock_over_range`` (a slow VCTRL ramp at every corner)
       hold it under 10 degrees on the schematic. The tail blocks in-phase
       current only while its node's capacitance leaves it the higher
       impedance: the pass-2 design locked at 0 or 180 degrees at fast from
       VCTRL 0.9 V up (doc/sizing.md), so the sizer now holds the in-phase
       over the anti-phase impedance at 2 f0 at least 1.25
       (``tests/test_coupling_paths.py``). That bound was fitted on coupling
       coils near 275 um; a 144 um one locked at 180 degrees with 1.27, so
       the own rows, not the bound, are the check. They fail on the chosen
       design: from an in-phase start the cores stay at 0 or 180 degrees at
       every corner and both VCTRL ends, also with an ideal tail source, so
       the in-phase mode is stable there (doc/benches.md). It stays in
       ``signoff/pending``.
   * - DR-3
     - The kit's LVS deck takes the coil parameter d as the inner opening,
       not the outer diameter. A 200 um coil with two turns (w = 10 um,
       s = 2.1 um) extracts as d = 155.8 um, and reading d as the outer
       diameter gives 0.95 nH instead of 1.40 nH, which moves the tank from
       4.17 to about 5.06 GHz.
     - high
     - The kit's meaning of d is used in the design JSON, the netlist and the
       model.
     - ``tests/test_coil_lvs.py`` draws each coil, runs the kit's KLayout LVS
       extraction on it and compares w, s, d and nr_r with the design values
       within 1 %. The lvs check of signoff covers both coil cells.
   * - DR-4
     - The kit deck merges TopMetal1 and TopMetal2 in two dimensions and
       never checks that a winding is continuous. A cut in a cross-under is
       bridged by the crossing above it and changes nothing, and a cut that
       isolates LB removes the whole device, so signoff voids the run instead
       of failing the quadrature row.
     - high
     - Our extraction traces every winding through TopMetal2, TopVia2 and
       TopMetal1 and leaves a broken winding open. Benches gate their
       measurements on an amplitude floor and print failing values. The
       planted cut sits next to LB.
     - Our winding trace (``micqo/coil/trace.py``) finds a cut next to LB
       and a cut in the TopMetal1 cross-under, which the kit deck bridges
       (``tests/test_trace.py``). ``tests/test_extract_breaks.py`` extracts
       both cuts: the netlist keeps the device with ``open_b=1``, and an AC
       run reads -18 nH instead of 1.0 nH without an ngspice error. In
       signoff the cut next to LB fails lvs of couple_coil and, through our
       extraction, the coupling coil's inductance row; the cross-under cut
       passes lvs and fails the same row. In qvco the same cut reaches the
       quadrature row through the extracted coupling coil's ``open_b=1``
       (fault entry ``secondary_opened_quadrature``), and
       ``tests/test_broken_half.py`` runs the iq deck on the extracted qvco
       with half B open: ngspice finishes, tank Q is dead and the error
       prints 90 degrees, against 0.60 degree with the coil whole.
   * - DR-5
     - The superharmonic phase error is e = asin(df/f_L)/2, so a lock range
       of twice the mismatch still gives 15 degrees. The 2 degree row needs
       f_L of 14.3 times the I/Q mismatch (1 fF of wiring asymmetry on a
       1.46 pF tank is 1.4 MHz, so at least 20 MHz), while the area search
       drives the coupling to the weakest value allowed.
     - high
     - The coupling equation requires f_L of at least the worst mismatch
       divided by sin(2 e_max), with the extracted asymmetry and the worst of
       the 40 Monte Carlo samples. The winner's lock range is measured by
       detuning one tank by a known capacitance.
     - Partly. ``tests/test_equations.py`` checks e = asin(df/f_L)/2 at one
       point (15 degrees at f_L of twice the mismatch) and the 14.3 times
       for 2 degrees. The sizer holds the typical row with 1 fF of
       asymmetry and the Monte Carlo row with the probe's mismatch scaled
       by the lock range (doc/sizing.md); it predicts 1.60 and 3.25
       degrees. ``micqo winner qvco`` measures the winner's lock range by
       detuning either tank by 10 and 20 fF and fitting sin(2e) against the
       mismatch (``tests/test_bench_winner.py`` holds the fit to hand-made
       points in both senses); pass 1 measured 157.4 MHz against the
       equation's 80.8 MHz, and the sizer now takes the ratio in
       (doc/sizing.md). signoff holds the schematic to both quadrature rows.
   * - DR-6
     - The current-sheet expression of Mohan et al. reads 5 to 9 % above a
       partial-inductance sum (1.396 against 1.303 nH on a 200 um two-turn
       coil) and gives no half-coil L or k. A 5 % error in L moves the tank
       by 104 MHz, more than half the 200 MHz span.
     - medium
     - The model is a Greenhouse sum with Grover's closed forms, held within
       2 % for L and 0.02 for k against a numerical Neumann integral over
       filaments read back from the drawn GDS. The span is centred with 2 %
       of L as margin.
     - ``tests/test_neumann.py`` sums the Neumann integral numerically over
       filaments of the winding read back from the drawn GDS
       (``micqo/coil/neumann.py``) for nine geometries in
       ``tests/cases/coils/coils.toml``. The model's half and total
       inductance lie 0.1 to 1.4 % above that sum and k within 0.002. The
       tune rows wait for the QVCO.
   * - DR-7
     - About 70 transients per signoff run and about 15 more under the
       planted faults, at 3 minutes each, need 255 core-minutes (128 minutes
       on 2 cores) before DRC, LVS and extraction, against 60 minutes for the
       whole CI. The trnoise comparison adds 5 to 10 minutes on one core.
     - medium
     - Every transient is at most 200 ns with a 2 ps maximum step, set by
       cycle counts, and its run time is recorded. The trnoise run is a CI
       step of its own, and the whole CI run is measured on two cores
       (``taskset -c 0,1``) from a cold install.
     - Met with the schematic benches; the extraction is still to come.
       Every QVCO transient is set by cycle
       counts from a settling study (207 for iq, 93 for tune and amplitude,
       113 for vce, 710 for the ramp, at most 170 ns), with a 5 ps largest
       step from a time-step study, KLU and save lists (doc/benches.md). The
       whole CI on a clean clone under ``taskset -c 0,1`` took 2041 s with
       138 transients in the signoff run and 12 under the faults, against
       3680 s before (doc/benchmarks.md). The trnoise run is not built yet
       (``micqo:phase_noise``).
   * - DR-8
     - The plan dropped the tail source only so that halving the core
       emitters would fail the amplitude row, and even then the voltage-biased
       core did not fail (current 20 % lower, amplitude 1.92 to 1.61 V). The
       requirements forbid weakening a design to catch a fault.
     - medium
     - The tail source stays. The fault is planted as half the stripes of the
       core transistors, because the npn13G2 model ignores le, and it stays a
       listed miss with its analysis unless high injection fails the
       amplitude row.
     - The fault entry ``emitter_halved`` plants half the stripes of every
       core HBT in the design file and writes the netlists again, and the
       own row ``collector_current`` holds every core HBT's peak collector
       current per stripe within the kit model's 3 mA. Whether the amplitude
       row catches the fault is in ``signoff/pending`` (doc/benches.md).
   * - DR-9
     - The kit grades the npn13G2 emitter-base junction with me = 0.12 and
       pe = 0.92 plus a fixed cbeo. Nx = 10 gives 22.5 fF at 0 V and 20.6 fF
       at 1.2 V reverse, a ratio of 1.095 at every corner, while 200 MHz at
       4.17 GHz needs 1.101 even with no fixed capacitance.
     - medium
     - The varactor equation reads cje, pe, me and cbeo from the kit model,
       and the MOS varactor is chosen when the junction cannot tune.
     - ``tests/test_equations.py`` reproduces the rejection from the kit's
       parameters (22.5 and 20.6 fF, ratio 1.095 against 1.101) and shows
       that a textbook grading of 0.33 would have picked the junction.
       ``tests/test_size.py`` repeats it on the characterised tables at
       every corner, and the design file records the choice.
   * - DR-10
     - The noise factor from one .noise run at the operating point misses
       the noise of a switching pair, whose currents swing far from the DC
       point. A trnoise run sized from the same data agrees with the Leeson
       figure by construction, so the 2 dB comparison cannot catch the error.
     - medium
     - The trnoise run takes its shot noise from the simulated instantaneous
       collector currents (behavioural sources scaled by the square root of
       each current), plus the thermal noise of the tank loss and the base
       resistances.
     - Not covered yet. The trnoise comparison at 10 MHz offset and the
       static case against .noise will cover it.

Second review
-------------

A second reading of the micqo architecture raised four more cases. They were
found by reading the plan, so their numbers are hand estimates. Where the part
exists we worked the case on our own design.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - A closed guard ring is a shorted turn around its coil. A one-turn coil
       of 90 um mean radius inside a closed 10 um Metal1 ring of 125 um radius
       (M about 0.17 nH, ring 0.64 nH and 9 Ohm) loses about 8 % of its
       inductance at 4.17 GHz, and the ring alone limits Q to about 23. The
       oscillator moves up by about 180 MHz.
     - high
     - The ptap guard ring of every coil is drawn with one 10 um break at the
       top, through Activ, Cont and Metal1, so it carries no loop current
       (``micqo/layout/coil.py``).
     - The case holds for our tank coil. A closed ring at our guard ring's
       place (1.91 nH, 90 Ohm, 694 pH to the winding) would pull the sized
       coil's Q at 4.17 GHz from 13.8 to 9.6 and L down by 1.7 %
       (``tests/test_guard_ring.py``; the first-cut coil went from 13.8 to
       10.6 and 1.1 %). The layout check
       (``micqo/layout/check.py``, run on the built cells by ``make test``)
       fails a ring bridged in Metal1, a ring closed through a Metal2 strap
       and Via1, two rings that close a loop round one coil, and a shorted
       turn (``tests/test_layout_check.py``).
   * - SR-2
     - With a shared tail the stronger core takes current from the weaker,
       and nothing sizes R_E against it. At 0.4 V differential and n = 0.5
       the equal split is stable only if R_E drops more than about 80 mV
       (about 45 mV with 2f0 choked), and near that limit 1 mV of Vbe
       mismatch gives about 20 % difference in current.
     - high
     - The sizer's headroom equation will hold a split-stability constraint
       with margin at every corner, and a project row will check the smaller
       tank amplitude with core-to-core Vbe mismatch at every corner.
     - Partly. The sizer holds the R_E drop over the per-corner threshold
       (``micqo/equations/oscillator.py``, ``split_threshold``), taken at
       the simulated amplitude, with 40 % margin, and ``tests/test_size.py``
       fails the chosen design 1 % past the limit and passes it 1 % inside.
       With 25 % at the equations' amplitude the cores traded amplitude with
       an 8 ns period at fast, VCTRL 1.2 V, for the whole bench (passes 3
       and 4 of doc/sizing.md); the amplitude bench fails such a run. The
       Monte Carlo row on the smaller tank amplitude waits for micqo mc.
   * - SR-3
     - The phase-noise figure leaves out tail and bias noise that the MOS
       varactors turn into frequency noise. An nmos mirror at 400 pA/sqrt(Hz)
       with 20 MHz/mA pushing gives -105 dBc/Hz at 1 MHz by itself, and the
       trnoise comparison at 10 MHz without flicker sources cannot see it.
     - high
     - The simulated low-frequency tail and bias noise times the simulated
       frequency pushing will be added to pn.l_1mhz at each corner and VCTRL,
       and checked once with a slow modulation of the tail current.
     - Not covered yet. The phase-noise bench is not built, and the case is
       on the pending list.
   * - SR-4
     - Magnetic coupling between the I and Q tank coils is not modelled while
       the search minimises area. Two 200 um coils 250 um apart have k of
       about 0.01, which in quadrature feeds one tank and loads the other by
       about kQ = 12 % at Q = 12, so 0.33 V becomes 0.29 V.
     - medium
     - The mutual inductances between all placed coils will come from the
       filament sum in both the schematic and the extracted simulations, and
       coil spacing will become a search variable.
     - Partly. ``micqo coupling`` gives the mutual inductance between two
       coils drawn at a given gap from the filament sum; a tank pair drawn
       edge to edge couples with k of 0.017 (doc/coils.md). The gap between
       coil cells is a search variable, and the sizer reads the amplitude
       on the smaller tank, A (1 - k Q), with k at 1.5 times the dipole
       estimate (doc/sizing.md). The schematic benches carry the filament
       sums of all three placed coils as K lines (CR-1); pass 1 measured the
       mismatch they set up at twice f0 k (doc/sizing.md). The K lines now
       come from the coils as the qvco layout places them, and the same
       bench deck runs on the schematic and on the extracted qvco
       (doc/layout.md).

Review of the plan's changes
----------------------------

One more reading, of the parts of the plan that the first two reviews
changed, against the requirements and signoff's help.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - signoff refuses a K element in the schematic and in our extraction,
       and a K line inside a subcircuit cannot reach into an instance, so the
       coupling between coils could live in neither netlist.
     - high
     - All three coils are placed at the qvco level under the same names in
       both netlists, and the QVCO benches include generated top-level K
       lines with full instance paths.
     - ``micqo netlist`` writes the K lines between the three placed coils
       into ``models/qvco_bench.spice``, which every QVCO deck includes, with
       full instance paths (``L.XDUT.XTANK_I.XL1.L_A``).
       ``tests/test_coupling_include.py`` runs an AC of the two tank coils
       through the generated lines and holds their mutual inductance within
       1 % of the filament sum, and a deck whose K line names a missing
       inductor fails the run. The extracted qvco names its coils
       ``XTANK_I.XL1``, ``XTANK_Q.XL1`` and ``XCOUPLE.XL1``, which ngspice
       flattens to the schematic's paths, so the same K lines reach them
       (``tests/test_extract_join.py`` runs them on a joined netlist, and
       fails when one coil loses its dotted name).
   * - CR-2
     - A fixed 80 mV floor for the R_E drop is wrong at the fast corner,
       where the threshold is about 120 mV and an rsil R_E falls to 0.68 of
       its typical value.
     - high
     - A per-corner floor from the amplitude, and R_E in rppd.
     - The split threshold follows the base drive at each corner and
       reproduces the review's 36, 80 and 120 mV within 15 %
       (``tests/test_equations.py``). R_E is rppd, scaled by the table's
       corner values, and the sizer solves it as the least that holds the
       split at every corner and VCTRL end (doc/sizing.md).
   * - CR-3
     - A half left open in our extraction no longer matches the schematic,
       so signoff refuses the netlist and every spec run ends in an error,
       which no fault entry counts as a catch.
     - high
     - The extracted coil keeps its device and terminals and carries the
       break as ``open_a=1`` or ``open_b=1``, which puts 1 GOhm in series
       with that half of the coil model.
     - signoff's pex accepts the netlist with the break, and the fault
       entries ``secondary_opened_coil_row`` and ``crossunder_cut`` fail the
       coupling coil's inductance row at -20.4 nH. ``tests/test_extract_breaks.py``
       runs the broken netlists in ngspice. The qvco extraction carries the
       break the same way when the kit deck loses the coupling coil's device
       (``secondary_opened_quadrature``, ``tests/test_broken_half.py``).
   * - CR-4
     - The tail-noise check tested only the pushing, at the VCTRL ends, while
       the mirror may be in triode at its operating point in oscillation.
     - medium
     - Tail noise at the settled operating point, pushing swept over VCTRL,
       and a trnoise tail source checking the whole term.
     - Not covered yet. It waits for the phase-noise bench.
   * - CR-5
     - The search needs inputs that only later steps measure.
     - medium
     - Stated allowances in the first search, a second sizing with the
       measured values, and a test holding each allowance.
     - ``micqo allowances`` measures each allowance on the extracted qvco
       and its layout, and ``tests/test_allowances.py`` holds each one
       against its measurement. Pass 7's layout measured 54.8 fF of wiring
       per tank node (15 stated), 43.3 fF on the tail (20), under 0.01 fF
       of I/Q asymmetry (1), 0.64 of the dipole coupling (1.5), and a
       bounding box 10.8 % under the area model, because the cores sit in
       the gaps. Pass 8 was sized with the measured wiring and the area of
       the coil row (doc/sizing.md).

Quadrature at the first sized design
------------------------------------

Measurements of the first sized design (commit a8c32d3) reopened the lock
mode and the Monte Carlo row, and a reading of the plan's answer to them
against the requirements, the sized design and the benchmark report
followed.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - QR-1
     - The in-phase state attracts. The mirror's drain (about 0.25 pF)
       passes in-phase second-harmonic current, and starts up to 15 degrees
       from in phase returned to 0 within about 20 ns at typ and fast.
     - high
     - A mode constraint from the 2f impedances, its boundary fitted from
       start maps, the coupling coil as the first lever.
     - The sizer holds ``in_phase_mode``, the phase of the loaded transfer
       impedance between the emitters over a boundary fitted at each corner
       from start maps along seven coupling coils (doc/sizing.md, pass 6).
       ``tests/test_mode_maps.py`` holds the boundary to the committed maps
       and the constraint to the maps on both sides of it, and
       ``tests/test_mode_equation.py`` holds the impedances to an AC run of
       the same network with kit devices. ``micqo size`` runs a start map of
       the winner before it writes the design, and the ``lock_mode`` row
       runs starts 5 degrees either side of in phase.
   * - QR-2
     - The Monte Carlo row looked at one point of the tuning range, and the
       error grows where the tuning is steepest (0 of 80 samples over
       3 degrees at VCTRL 0.6 V, 10 of 40 at 0.9 V).
     - high
     - The locked row holds at 0.6 and 0.9 V.
     - The locked row, which signoff judges at both points, and the sizer's
       estimate at every VCTRL of the rows, held where it is largest
       (``tests/test_size.py``, ``test_monte_carlo_held_at_its_worst_control_voltage``).
   * - QR-3
     - The CI budget does not close once the second Monte Carlo point, pn,
       start-up and longer lock-mode runs join the schematic benches.
     - high
     - The transient-cost issue first, the start maps and the trnoise
       comparison on the merged study view.
     - doc/benchmarks.md at every issue; the start maps run on the merged
       view (``micqo map``).
   * - QR-4
     - The sizer cannot see the levers of the Monte Carlo row at 0.9 V: its
       estimate has no tuning-slope term, and its lock range had no
       coupling-coil term, so shrinking the coil looked free.
     - high
     - The lock range as a function of the coupling network, fitted from
       detuning runs at several coils, and the slope in the Monte Carlo
       equation.
     - The lock range is f0/(2Q) (180 Ohm/R_E)^0.82 (0.333 +
       0.0217 |Z_anti || Z_e|), fitted to detuning runs of seventeen
       coupling networks on two designs, and ``tests/test_mode_maps.py``
       holds it to them within 16 %. Over VCTRL it carries the varactors'
       AM-to-FM factor, held to detuning runs at five VCTRL within 12 %,
       and the Monte Carlo equation carries the slope term and each device
       class, held to the locked samples of two designs and to each class's
       own spread (``tests/test_monte_carlo.py``; doc/sizing.md, pass 7).
       The HBT part at 0.6 V reads 37 % over its class's spread, a listed
       miss.
   * - QR-5
     - From both kicks together the only offset is the schematic's own
       asymmetry, and a 24 ns run cannot tell an unstable but slow in-phase
       state from a stable one.
     - medium
     - Starts a few degrees off as well, the in-phase start as long as its
       escape needs, and a design that leaves the in-phase state within a few
       nanoseconds.
     - The ``lock_mode`` row with starts at 0, 5 and -5 degrees beside the
       four quadrature starts, on the iq deck of 207 cycles, which holds the
       measured escape with margin (doc/benches.md).
   * - QR-6
     - The magnitude ratio of the 2f impedances does not separate the modes,
       and it was taken at twice the quadrature frequency while the in-phase
       state runs about 3.5 % higher.
     - medium
     - A discriminant that keeps the real parts, taken at each state's own
       frequency, fitted along every lever, and a start map of the winner.
     - ``in_phase_mode`` takes the in-phase impedance at 2 f0 (1 + 0.034)
       and the anti-phase one at 2 f0, as complex figures. Along the C_E,
       R_E and mirror levers the maps do not follow the angle as they do
       along the coupling coil (doc/sizing.md, pass 6), which the winner's
       start map stands in for.
   * - QR-7
     - The kit's npn13G2 mismatch is one area factor per instance whatever
       its stripes, while the Monte Carlo estimate scales it by the square
       root of 4/Nx.
     - medium
     - No stripe scaling in the Monte Carlo equation, and several instances
       as a lever.
     - The HBT part of the Monte Carlo equation takes 10 % per instance
       over the square root of the instances, with no stripe scaling, and the
       specification draws each core HBT as one instance per stripe; the
       split is held to a spread of pass 6's design as five instances
       (``tests/test_monte_carlo.py``, ``test_hbt_split_into_one_instance_per_stripe``).
       The layout that places the instances waits for the layout issue.
   * - QR-8
     - The extracted pair stays in phase from starts near in phase at slow,
       with slow transistors and fast passives, and at typ with the coupling
       leads' estimated inductance.
     - high
     - None yet; the circuit is unchanged.
     - Listed: ``lock_mode``, ``micqo:crossings``, ``micqo:extract``.

Coil model against an electromagnetic simulation
------------------------------------------------

The coil model was held against an electromagnetic simulation of a two-turn
octagon in this kit (the first-cut tank coil, w = 12 um, d = 173.2 um). The
simulation is kept out of the project so that the model cannot be fitted to
it; the figures below are those reported with it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CM-1
     - At 4.17 GHz the inductance agreed within a few per cent, but the
       series resistance was about 40 % above the simulated one (3.24 Ohm)
       and the capacitance across the coil about a quarter of it
       (self-resonance near 42 GHz against about 23 GHz). The skin factor
       put the current on one face of the strip, and the inter-turn
       capacitance had neither fringe nor a path through the silicon.
     - high
     - The resistance of each strip comes from a cross-section solution of
       the current over filaments, which carries the two-sided skin effect,
       the crowding at the edges and the proximity of the neighbouring turn.
       The capacitances come from a finite-difference solution of the
       cross-section in the kit's dielectric stack and are lumped by energy
       onto the terminals and one silicon node under the coil. The same
       coil now reads 2.10 Ohm, Q 18.2 and a self-resonance of 27.9 GHz
       (doc/coils.md).
     - ``tests/test_section.py``: the DC limit equals the sheet resistance
       times the squares, parallel plates against the two-sided formula
       within 2 %, the capacitance solver against exact parallel-plate cases
       and Sakurai and Tamaru's single-line formula, and the terminal matrix
       against hand sums. An isolated strip against the two-sided formula
       stays in as a listed miss (1.373 against 1.107), because the formula
       leaves out the crowding at the edges. The coil rows of
       ``signoff/qvco.toml`` follow the new model.
