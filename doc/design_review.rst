=============
Design review
=============

1. Design
=========

mektank-tiles is a library of Magic Tcl layout primitives for LC oscillators
on IHP SG13G2 and a trimmable 10 GHz LC VCO built from them, the clock source
of a half-rate wireline clock-recovery loop. The VCO is an NMOS cross-coupled
oscillator. Its tank holds a centre-tapped spiral over a patterned ground
shield, a 4-bit switched MIM capacitor bank and a varactor pair, and a cascode
CML buffer drives ``outp`` and ``outn``. Layouts are signed off by
``signoff run`` on the extracted netlist against the locked rows of the
specification.

At work-plan step 2 three primitives are built. The xpair tiler draws the
cross-coupled pair, with four test instances (``xpair_2x8``, ``xpair_2x16``,
``xpair_2x8_w2`` and ``xpair_2x8_l20``). The tail mirror is built in two
sizes, ``mirror_1x8`` and ``mirror_2x48``. The guard-ring generator draws a
closed p+ or n+ tap ring around a box, and its test instances
``guardring_w05`` and ``guardring_w10`` each guard one lv NMOS finger whose
terminals are ports. Every instance is signed off in DRC, LVS and extraction
by ``signoff run signoff/primitives.toml``.

At work-plan step 3 the capacitor bank is built, and at step 6.1 it is
redrawn in three instances (``capbank_4b_m35`` and ``capbank_3b_m35`` on the
VCO's 3.5 um unit, ``capbank_4b_m45`` on a 4.5 um unit). Bit k owns 2^k unit
slices in columns around bit 0's slice, each slice's plates are nets of that
slice alone, the off plates are biased at half rail, and the bank's benches
hold its weights, Q, slice ratio, device voltages and off capacitance under
full swing.

At work-plan step 4 the varicap pair is built in two instances
(``varpair_s1_n8``, the unit of the tuning study, and ``varpair_s2_n20``,
the VCO's varactor), and the tuning study fixes the varactor's size and
bias from the measured large-signal C-V at all seven corners. It finds that
the bands cannot cover 9.5 GHz to 10.5 GHz at every corner with the bank as
built, which stays open on the VCO's band rows.

At work-plan step 5 the spiral is built from the kit's inductor3 PCell
over a patterned Metal1 ground shield, in three instances
(``spiral_pgs_vco``, the VCO's coil, ``spiral_pgs_vco_noshield``, the same
coil bare, and ``spiral_pgs_l110``). Each is signed off on its own netlist,
in which the coil is the lumped model of ``models/spiral.tcl``, computed
from the drawn leaf and from what the shield check finds in the drawn
shield. The VCO's coil misses Q 10 at the slow corner, and the shield does
not raise Q on the kit's substrate; both rows stay open with three recorded
attempts each.

The guard-ring check (``checks/guard_ring.py``) derives each ring from the tap
layers that Magic writes and reports a break where a ring has no hole around
the box it guards. It fails when it finds fewer rings than the manifest lists.
The fault ``ring_broken_prim`` leaves one segment out of a ring instance, and
the guard-ring row must fail on it, and in ``signoff run
signoff/primitives.toml`` at commit 87bc0ca it failed with one break. The
unit tests of the symmetry check, the guard-ring check, the Pelgrom estimate
of the mirror and the xpair, mirror and guard-ring tilers run as
``make test``. ``.ci/run`` runs
them and then ``make`` on a clean clone, prints the pending list, and fails on
a failing unit test, a failing own check or a ``signoff`` FAIL or ERROR.

A finding is covered only where a test or run that exists now does its whole
job. A finding covered in part names the tests that cover it and the cases
still open. Any other finding is open until the step of the work plan (the
architecture, section 13) that builds its part, and the test planned for it
is given in parentheses.

The plan and its work orders were read in three reviews. The design review of
the plan worked concrete cases through it and found R1 to R16, and each fix
was folded into the architecture. The second review, raised as a project
issue, read the fixed plan and found S1 to S3 by reading alone, with nothing
simulated. The review of the work orders for steps 2 to 5 found T1 to T5,
whose fixes were folded into the plan and the work orders. The review of
the band plan read the measured study and the work orders for step 6 and
found U1 to U8.

2. Design review of the plan
============================

The table below lists each finding of the design review of the plan
(sections 1 to 3) with its failing case, the fix and the test or run that
covers it. Severity is judged from the consequence of the case, not from the
effort of the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 33 22

   * - ID
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The kit's inductor3 has three pins (LA, LB, LC) but the model was a
       two-port. Bound to the spiral, it drops the centre tap and leaves the
       pair without a DC path to vdd, and Y11 from LA with LB grounded sees
       half the coil.
     - high
     - A three-terminal ``inductor3`` subcircuit with two coupled half-coils,
       given through ``[spice] include``. L and Q are taken on the differential
       port with LC at AC ground, and ``signoff extract`` runs on spiral_pgs
       before the VCO uses it.
     - Covered by ``signoff run signoff/primitives.toml`` at commit 13753f4:
       LVS of ``spiral_pgs_vco``, ``spiral_pgs_vco_noshield`` and
       ``spiral_pgs_l110``, which ``signoff`` makes with the kit's KLayout
       deck, matched the four-terminal ``inductor3`` (LA, LC, LB and the
       substrate) and every port. ``signoff extract`` on spiral_pgs asked
       for the project's own netlist, and no ``tool:`` row was needed. The
       AC bench ``spiral_ac`` takes L and Q on the LA-LB one-port with LC at
       AC ground, and the rows ``l1g_*`` and ``q1g_*`` hold it to the
       model's own elements within 2 % at every corner
       (doc/spiral.md, sections 3 and 6).
   * - R2
     - Magic writes each gate of a drawn varactor as a two-terminal device,
       while the kit's ``sg13_hv_svaricap`` is a four-terminal subcircuit.
       Neither ngspice nor netgen can match the two.
     - high
     - The post-layout netlist groups gates by shared well into G1 and G2,
       counts Nx and ties bn to vss. ``signoff extract`` runs on varpair
       before any tiling, with a ``tool:`` row and the kit's KLayout LVS deck
       where ``signoff`` cannot serve.
     - Covered by ``signoff run signoff/primitives.toml``: the LVS of
       ``varpair_s1_n8`` and ``varpair_s2_n20``, which ``signoff`` makes
       with the kit's KLayout deck, their own netlists from
       ``layout/ownnet.py`` (pex), the C-V benches ``varpair_cv`` and
       ``varpair_lscv``, and the fault ``varpair_no_tab``, all passing at
       commit 9abb33e. ``tests/ownnet.test`` drives the merge. Magic writes
       one two-terminal device per gate comb, not per gate, and no
       ``tool:`` row was needed (doc/varpair.md, section 3).
   * - R3
     - The inductor PCell keeps fill out of an octagon about 30 um beyond the
       coil. A compact VCO tile reaches about 20 % density on Activ and
       Metal2 to Metal5 against 35 % minimums and fails DRC as a finished
       tile.
     - medium
     - The VCO is a macro for the top level, density is judged there, and the
       datasheet says so. A fill study draws fill outside the keep-out and
       measures the frequency shift it causes.
     - Open, step 11 (the fill study's run with its frequency shift).
   * - R4
     - With off bottom plates held at vss, each plate follows about 90 % of
       the tank swing down to -0.4 V to -0.8 V. The off NMOS conducts and its
       junction forward-biases. Off capacitance and Q then depend on
       amplitude.
     - high
     - Off plates are pulled to vdd and on plates to vss, with the code
       complements made inside the block. The worst voltage across an off
       switch at the fast corner is reported. S3 revises this bias.
     - Covered for held codes only, by the capbank_swing rows
       (``off_swing_*``, ``off_switch_*``) of ``signoff/primitives.toml`` at
       every corner. After a code change, newly-off plates go below ground
       until they have recharged (capacitor bank datasheet, section 1).
   * - R5
     - The MSB is eight slices, and a strap in one slice shorts an eighth of
       it. Codes 7 and 8 then become equal and their order depends on wiring,
       and a catch could come from ``signoff`` refusing the netlist instead of
       from the overlap figure.
     - medium
     - All slices of a bit share their bottom-plate nets, and one strap
       shorts the whole MSB. Before the fault lands, its ``report.json`` must show
       an overlap of 0 % at the 7/8 pair.
     - Covered in part. The shared plate nets are withdrawn (U2). The MSB's
       switch is its 2^(B-1) unit switches, and the fault ``msb_short_lvs``
       straps every one of them, so the whole MSB is stuck on. In
       ``signoff run signoff/primitives.toml`` at commit 08bfdda it failed
       LVS on all three banks and nowhere else, on the MSB slices' plate
       nets. Open, step 10 (the same short on the VCO, with an overlap of
       0 % at the 7/8 pair in its ``report.json``).
   * - R6
     - A GDS without the IND layer, an empty ring derivation, a netlist with
       renamed tank nets or a partial band table each gives zero violations
       or zero misses, and the check passes.
     - high
     - Each tiler states what the checks must find, the assembly writes a
       manifest, and each check fails when its findings differ from it. The
       calibration post script needs 16 codes at 5 points.
     - Covered in part. The netlist case is covered by the symmetry-check
       tests symmetry-4.x, 5.x, 6.x, 7.x, 12.x and 15.x (a missing tank net,
       an empty, garbled or missing netlist, zero capacitance and a manifest
       without tank nets). The ring case is covered by the guard-ring tests
       guard_ring-4.1 (a GDS with no ring fails) and guard_ring-4.6 (fewer
       rings found than the manifest lists fails). The IND case is covered
       by the shield-check tests of ``tests/shield.test`` (a GDS without IND,
       a manifest with fewer footprints than the GDS, a listed shield with no
       stripes in the footprint, and Metal1 under a coil that the manifest
       draws without a shield all fail), and the model refuses a missing
       or garbled shield-check output (``tests/spiral_model.test`` 7.4 to
       7.10). The band-table case is open until step 7 (a 15-code table).
   * - R7
     - Holding the tank nets 1 mV apart with ``.ic`` drives about 0.8 mA
       through the 1.3 ohm DC resistance of the spiral. This rings out as a kick of
       about 55 mV, shortens start-up by about four time constants and lets
       the 40 % width fault pass.
     - high
     - A charge impulse of C_tank x 1 mV after a plain operating point. The
       first-cycle amplitude must lie between 0.67 mV and 1.5 mV or a failing
       start-up time is printed.
     - Open, step 6 (linear RLC tank of known Q, growth rate by hand).
   * - R8
     - At the slow corner the coil resistance is about 1.8 times typical
       (14.5 against 11 mOhm/sq and 3800 ppm/K at 125 C), and Q falls from
       about 12 to 7 to 9. Corner ``res`` settings reach only the kit's
       resistors.
     - high
     - The locked corners set ``rs_tm2`` and ``rs_tm1``. The spiral model
       applies tc1 and computes the skin depth at the corner temperature.
     - Covered. ``models/inductor3.spice`` evaluates the half-coil R from
       ``rs_tm2``, ``rs_tm1``, tc1 and the skin depth at the simulated
       temperature. The rows ``q1g_*`` compare the AC Q at 1 GHz with the
       model's own elements at the run's corner within 2 % at tt (27 C),
       slow (125 C) and fast (-40 C) in ``signoff run
       signoff/primitives.toml`` at commit 13753f4, and
       ``tests/spiral_model.test`` 4.1 to 4.3 run the bare subcircuit in
       ngspice at 27 C and 125 C. The coil's Q at slow is 9.5 to 11.8,
       under the row of 10 for the VCO's coil (doc/spiral.md, section 5).
   * - R9
     - A failed measure voids the run and a crash counts as no catch, so the
       width fault goes uncaught. Without a floor, a dead tank reaches 90 % of
       its zero swing at t = 0 and passes start-up.
     - high
     - Each path prints a number on the failing side (``startup_ns = 1000``,
       Kvco 0, overlap 0 %), and no locked figure is listed in ``may_fail``.
     - Open, step 6 (a deck with the pair removed, which must print the
       failing values).
   * - R10
     - One transient per VCTRL point and 16 ns start-up runs cost about
       14,900 simulated ns for 40 samples, about 340 single-core minutes
       against a 60-minute CI.
     - high
     - A 2 ps maximum step checked once against 0.25 ps, one transient per
       code with 1.5 ns plateaus, 12 ns start-up runs checked once per corner
       against 16 ns, and the short form on the four codes the locked rows
       name. Budgets are counts times the measured cost of the real netlist.
     - Open, step 6 (the budget record with the measured cost of the real
       netlist).
   * - R11
     - ``signoff`` gives each fault one core and runs its corners in turn, and
       a run has a 30-minute default time-out that one 512 ns deck could
       exceed.
     - medium
     - One corner's deck takes at most 5 single-core minutes at the slow
       corner, ``minutes`` is twice the measured run, the simulating faults
       are listed first and layout faults rebuild the VCO only.
     - Open, steps 6 and 10 (measured deck times in the budget record, fault
       order in the configuration).
   * - R12
     - Several thousand floating fill nodes made a run 2.8 times slower and 7
       times larger, and ngspice keeps every plot of a control block.
     - medium
     - Decks save only the tank nets, outputs and supply current and run
       ``destroy all`` after each analysis. Fill enters only the fill study,
       with each floating node removed by star-mesh reduction.
     - Open, step 6 (memory and time of one deck in the budget record).
   * - R13
     - The full form, the crossing corners run through ``signoff run`` and a
       step bundling mismatch, noise, faults and crossings each took longer
       than one work session or issue allows.
     - low
     - The full form fits about an hour on 2 cores after R10, the crossings
       run as ``signoff sim`` at each crossing corner with no samples, and the
       bundled step is split in the work plan.
     - Open, steps 8 and 11 (full-form run time, crossing corners run as
       ``signoff sim``).
   * - R14
     - Over every code and corner the bands span about 8.9 GHz to 11.2 GHz, a
       Kvco ratio of about 2.0 from f^3 alone. That leaves 1.5 for the
       varactor slope, not 1.7, and 0.2 V chords can hide ripple from
       segments biased 0.2 V apart.
     - medium
     - The sizing targets use 1.5, segment offsets stay off the 0.2 V grid,
       and the design notes plot f against VCTRL at 0.05 V steps.
     - Covered in part. The band plan (*tuning: band plan of the VCO*,
       section 11, commit b0b2b5e) tabulates f against VCTRL at 0.05 V
       steps for every code at tt, and the study's offset scheme keeps
       every segment 0.03 V off the 0.2 V grid at each corner's vdd. Open,
       step 6 (the full-form tune run on the VCO).
   * - R15
     - The full-form mismatch run gated nothing, so a release could be cut
       while an inner code pair missed overlap under mismatch. ``.ci/run``
       failed only on the ``signoff`` verdict.
     - high
     - A release needs SIGNOFF PASS of the full form with ``--release``.
       ``.ci/run`` fails on any failing unit test, own check or ``signoff``
       FAIL or ERROR.
     - Covered in part. The CI part is covered by ``.ci/run`` as described
       in section 1. The release part is open until steps 8 and 12 (the
       release procedure with the full form).
   * - R16
     - The calibration tests and several second calculations read the tune
       table or the extracted netlist, which a fresh clone does not hold when
       ``make test`` runs.
     - low
     - The measured table is committed as a generated test case that names
       its run, and the netlist-based checks run inside ``make`` after the
       build.
     - Covered by ``make test`` on a fresh clone inside ``.ci/run``, ahead of
       ``make``. The unit tests read only ``tests/cases`` and files they make
       themselves.

One proposal of the design review of the plan was not adopted. It would have
kept the next-release parts off the pending list so that a release could be
cut without them. The pending list holds all rows, cells and faults not built
yet, and the divider, phase detector and CTLE stay on it.

3. Second review
================

Each case of the second review held on reading the plan. None of the parts
it concerns (the buffer, the tank leads and bank bus inside the VCO, the
capacitor bank) is built yet. Each case is therefore recorded as not built
yet, its rule is carried into the work-plan step that builds the part, and a
row stands on the pending list until that step meets it. The table below
lists the three cases.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 31 22

   * - ID
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - No row reads ``outp`` or ``outn``. A VCO with no usable output
       signs off, and a buffer with its tail missing in schematic and layout
       is still LVS clean. At the slow corner a buffer tapped from the tank
       has its input gates and cascode gate at 1.08 V, which holds the input
       drains near 0.55 V. Saturation needs about 0.73 V at balance and
       1.18 V at a 450 mV peak. The input pair works in triode, and gain
       and isolation fall.
     - high
     - Held on reading and recorded as not built yet. The buffer inputs are
       AC-coupled and biased, and a minimum differential swing and a
       common-mode range at ``outp`` and ``outn`` with 20 fF loads are
       measured in tune and tune_mc as project rows that gate CI. Their
       limits are set with the divider input when the buffer is built.
     - Open, step 6 (differential swing and common-mode range at ``outp``
       and ``outn`` with 20 fF loads, in tune and tune_mc). Pending row
       ``vco_own:buffer_swing``.
   * - S2
     - The signed-off netlist holds no inductance or resistance for the tank
       wiring from LA and LB to the pair and along the 15-slice bank. Two
       5 um leads 20 um apart have about 1 pH/um of loop inductance. A run
       of 50 um adds 50 pH to a 1.1 nH coil (4.5 %) and lowers the frequency
       by about 2.2 %. A
       slow-corner band_high of 10.6 GHz then passes in simulation while
       silicon reaches about 10.37 GHz. Thin-metal leads also add resistance
       to a coil of about 7 ohm (Q of 10). The handcalc row uses the same L
       and agrees with the wrong frequency.
     - high
     - Held on reading and recorded as not built yet. The series L and R of
       the drawn tank leads and the bank bus are computed from the layout
       and folded into the ``inductor3`` element values of both the
       schematic and the extracted netlist. Handcalc then sees them too.
     - Covered in part. ``models/spiral.tcl`` adds the series R and half the
       two-wire loop inductance of every lead pair that a manifest lists to
       each half-coil, checked against a hand calculation of one lead pair
       (``tests/spiral_model.test`` 1.15, 1.16 and 6.3). The spiral_pgs
       instances list no lead. The bank's manifest lists its bus as tank
       leads, the TopMetal2 bar and the TopMetal1 strip with their length,
       width and spacing (doc/capbank.md, section 2.3). Open, step 6 (the
       VCO's manifest with its drawn leads and bank bus). Pending row
       ``vco_own:tank_lead_lr``.
   * - S3
     - At the fast corner (vdd 1.32 V) an off switch has its gate at 0 V and
       its plates at vdd, following 90 % of the tank swing. A 450 mV swing
       takes the plate to 1.73 V, and the lower coil resistance makes a
       swing near 0.8 V likely, which gives 2.04 V drain to gate on an
       sg13_lv_nmos with 1.2 V oxide. A PMOS pull-up would forward-bias its
       drain junction above vdd. Amplitude has no upper limit and ngspice
       does not model oxide wear.
     - high
     - Held on reading and recorded as not built yet. Off plates are biased
       through rppd near vdd/2 instead of vdd, and the peak terminal voltages
       of the switches, the cross-coupled pair and the buffer inputs are
       gated against the kit's device ratings at the fast corner. The new
       bias must still keep the plates from going below ground (R4), and the
       step 3 capbank bench checks both.
     - Covered in part. Off plates are biased at vmid through rppd, and the
       ``device_voltage_*`` rows of ``signoff/primitives.toml`` hold every lv
       device of the three bank instances at 1.65 V at every corner, with
       0.95 V zero-to-peak on each tank node, the fast amplitude of U6 plus
       10 % (1.341 V at most at commit 08bfdda). Open, step 6 (the pair and the buffer
       inputs on the VCO's tune bench). Pending row
       ``vco_own:device_voltage``.

4. Review of the work orders
============================

The review of the work orders (the design review of the plan, section 5) read
the orders for the mirror and guard ring, the capacitor bank, the varicap pair
with its tuning study, and the spiral with its shield and model. The table
below lists its five findings with the failing case, its severity, the fix
and the test or run that covers each. T1 and T2 concern the guard ring of work-plan step 2,
T3 and T4 are covered by the varicap pair and the tuning study of step 4,
and T5 is covered in part by the spiral of step 5.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 33 22

   * - ID
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - The kit's ptap1 and ntap1 are wires to LVS, so the schematic of a ring
       around an empty box holds no device. ``signoff`` fails an analog cell
       whose schematic holds none, and such a ring instance cannot pass LVS.
     - medium
     - Every ring test instance guards a real device, one lv NMOS finger
       whose terminals are ports and are not shorted.
     - Covered by the LVS of the ring test instances ``guardring_w05`` and
       ``guardring_w10`` in ``signoff run signoff/primitives.toml``, which
       passed at commit 87bc0ca.
   * - T2
     - The check would look for nSD on n+ taps, but this kit permits nSD only
       within rhigh resistors and Magic writes it nowhere else. A correct n+
       ring would never be found and the check would fail, and test cases
       drawn with nSD would hide this. A vss strap from the ring into the
       guarded box also merges with the ring's Metal1 and removes the hole.
     - high
     - An n+ tap is Activ inside NWell outside pSD. Both tap layers and
       Metal1 are clipped to the ring band of the manifest before they are
       merged, and the test cases use the layers Magic writes.
     - Covered by the unit tests of the guard-ring check in ``make test``,
       guard_ring-2.1 (a closed ring with a vss strap into the box, 0 breaks)
       and guard_ring-2.2 (an n+ ring in an n-well with no nSD, 0 breaks).
       Beside them, guard_ring-2.3 (an n+ ring that carries pSD) must find no
       ring and fail.
   * - T3
     - The tuning study would use the small-signal C-V. At the VCO's swing
       the svaricap's slope is much flatter. The ratio of the steepest to the
       shallowest 0.2 V segment is about 2.95 in small signal, 2.2 at 0.45 V,
       1.5 at 0.8 V and 1.25 at 1.1 V zero-to-peak (Nx 10, w 3.74 um,
       l 0.3 um, tt). A bias scheme chosen on the wrong curve is fixed into
       the VCO. The planned cross-check used a lossless inductor, whose swing
       is set by the supply, and had no failing tolerance.
     - high
     - The study works from the large-signal capacitance at the swing of
       each corner. Its cross-check oscillator has the planned tail current
       and a loss resistor for the target tank Q, and it fails beyond 3 % in
       frequency, beyond 15 % in Kvco or on a wrong sign of Kvco.
     - Covered by the tuning study, ``tclsh sizing/tune_study.tcl study``
       on the large-signal tables of ``varpair_lscv`` at all seven corners,
       and its check against the study oscillator (``tune_osc`` at tt:
       -0.2 % in frequency, -1.0 % in Kvco), both at commit 9abb33e. The
       joint band plan re-ran the check on its chosen parts (-0.31 % in
       frequency, -0.74 % in Kvco, commit a295836, *tuning: band plan of
       the VCO*, section 10). ``tests/tune_study.test`` holds the
       comparison just past each tolerance.
   * - T4
     - The worst Kvco sits at a crossing corner. fast_hot_low has fast
       devices and best-case capacitors with a hot coil (about 1.84 times the
       DC resistance) at 1.08 V. Its swing is about 0.6 to 0.75 of the fast
       corner's and the peak slope rises by about 20 %. A scheme chosen on
       three corners could miss kvco_max there and show the miss only after
       the VCO is drawn.
     - medium
     - The C-V bench and the tuning study run at all seven corners.
     - Covered by the band plan at all seven corners at commit b0b2b5e,
       with the coil's Q of each corner from the spiral model: the
       greatest Kvco sits at fast_mos_slow_rc (456.1 MHz/V) and the least
       at slow (200.1 MHz/V) (*tuning: band plan of the VCO*, section 5).
   * - T5
     - A 1,000 um by 10 um TopMetal2 coil has about 95 fF in Magic's
       extraction. With the coil as a black box the own netlist holds a few
       fF and ``signoff`` refuses it for holding under half of Magic's. An
       area-only Cox gives about 32 fF, and Magic's coil capacitance beside
       the model's Cox counts it twice.
     - high
     - Cox has area and edge terms and is written with Rsi and Csi as plain
       elements in place of Magic's coil capacitance. ``inductor3`` holds
       only the coupled half-coils with their R and Cs.
     - Covered in part. ``tests/spiral_cox.test`` compares the model's Cox
       with Magic's capacitance of the same coil, stripped of the leaf's
       no-fill layers, which read into Magic as obstruction types and leave
       only the area terms. Over a Metal1 plate the two agree within 9.9 %
       and 9.8 % (vco, l110). Over the substrate Magic gives 11.1 % less on
       both coils, because it screens the fringe of edges that face the next
       turn, and the cases spiral_cox-2.1 and 2.3 stay as listed misses
       (doc/spiral.md, section 6). ``signoff`` took the own netlists in pex
       at commit 13753f4.

5. Review of the band plan
==========================

The review of the band plan and the VCO's first steps (the design review
of the plan, section 6) found U1 to U8 in the measured tuning study, the
bank and the work orders for steps 6.1 to 6.3. The table below lists the
findings that the redrawn bank and the joint band plan take up. U3
stands on the VCO's ``tool:`` rows, and U7 on the pair-width fault of
step 10.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 33 22

   * - ID
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - U1
     - On measured tables the study's best design misses 9.5 GHz to
       10.5 GHz at five of seven corners. The bank's slice has an on-to-off
       ratio of 1.64 (18.9 fF of MIM, 29.6 fF of plate).
     - high
     - The bank is redrawn for a higher ratio, and the band plan is closed
       again on it with a 50 MHz edge margin at every corner before the VCO
       is drawn.
     - Covered in part. The ``on_off_ratio_*`` rows hold the slice ratio at
       1.8 or more on every bank instance at tt, slow and fast, and at
       commit 08bfdda the three instances gave 1.806 (``capbank_4b_m35`` at
       slow_mos_fast_rc, run outside CI) to 2.007 at the seven corners
       (doc/capbank.md, section 4). ``sizing/tune/CELL_CORNER.txt`` holds the three
       instances' tables. The joint band plan on them (*tuning: band plan of
       the VCO*, section 5, commit b0b2b5e) covers 9.45 GHz to 10.55 GHz at every
       corner with 63 % overlap or more, but its allowances exceed the
       50 MHz edge margin (section 8), so the band rows stay open.
   * - U2
     - Plate tracks and shields shared by the slices of a bit, drawn so that
       one strap would short the whole MSB, add to every plate's
       capacitance and lower the ratio of every bit.
     - high
     - Slice-local plate nets, and the MSB-short patch straps each of the
       MSB's unit switches.
     - Covered. The plate breakdown of doc/capbank.md, section 4, gives
       29.5 fF before (commit 090afd9) and 21.0 fF after (commit 08bfdda),
       with the tracks and shields at 5.1 fF before.
       ``tests/capbank.test`` 2.1 holds every plate net of the written
       schematic to one slice, and the fault ``msb_short_lvs`` failed LVS
       on the MSB slices' plate nets of all three banks at commit 08bfdda.
   * - U4
     - The start-up target was the bare threshold, and xpair_2x16 at
       2.75 mA has a margin of about 1.07 at slow.
     - high
     - Margin defined as -Re(Y_pair)/Re(Y_tank) at 10 GHz, from an AC
       bench of the whole tank with the real mirror, 1.5 or more at slow
       and the worst code.
     - Covered in part. ``benches/tune/startup.sp`` (``tune_startup``)
       gives 1.198 at slow on the chosen parts at commit a295836, and
       ``tclsh sizing/tune_study.tcl startup`` holds the study within
       10 % of it at all seven corners (within 4 %, *tuning: band plan of the
       VCO*, section 6; ``tests/tune_study.test`` 10.2, 10.9, 10.10, 13.1 to
       13.4). The target is unmet and stays on ``vco:spec:startup``.
   * - U5
     - A pair with real margin holds enough capacitance to break the
       band.
     - high
     - One joint search over coil, pair width, tail, bank and varactor,
       with three recorded attempts and the best figure on the band rows
       if it does not close.
     - Covered. ``sizing/tune/study.txt`` (commit b0b2b5e) searched 1748
       candidates over four pairs of 1.5 um or wider fingers, three
       mirrors, two banks, twelve varactors and six coil families, with
       four attempts in *tuning: band plan of the VCO*, section 9. Pairs over 16 um a side
       cover the band only on coils of Q 4.5 to 7 at slow. Best margin
       1.216 at slow, written on ``vco:spec:startup``.
   * - U6
     - No fixed tail may fit between 350 mV at slow and 1.65 V at fast.
     - high
     - The tail sized in the window from a transient at fast, code 0,
       both VCTRL ends, and a tail trimmed by the code tried where it is
       empty.
     - Covered. ``benches/tune/window.sp`` (``tune_window``, commit
       a295836) and ``sizing/window.tcl`` give 1.65 V at 775 mV and
       2.861 mA at fast (``tests/window.test``). The window is empty for
       the fixed tail and for the trimmed one, because the mirror loses
       11 % at slow with a 0.22 V tail node (*tuning: band plan of the VCO*,
       section 7;
       ``tests/tune_study.test`` 10.4, 10.7, 10.8). Open on
       ``vco:spec:amplitude`` and ``vco_own:device_voltage``.
   * - U8
     - The buffer's input-capacitance limit exceeded the band's edge
       margin.
     - medium
     - The band plan closed on each undrawn part's row limit, the buffer
       at 10 fF, and every other estimate with a written allowance inside
       the margin.
     - Covered in part. The buffer enters at 10 fF (``sizing/tune_plan.tcl``)
       and the allowance table of *tuning: band plan of the VCO*,
       section 8, sums
       119.1 MHz and 104.8 MHz at the two edges, over the 50 MHz margin,
       most of it the pair leads' 10 pH (``tests/tune_study.test`` 12.1,
       12.2). Open on the band rows until the VCO's leads are drawn.

6. Review of the band plan's outcome
====================================

The review of the band plan's outcome (the design review of the plan,
section 7) found V1 to V9. The table below lists the findings that the
revised coil model and the band plan's inputs take up. The others are
open in the work orders of steps 6.1 to 6.3.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 33 22

   * - ID
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - The coil's resistance at 10 GHz was never checked against a second
       simulation. The one-face skin expression gives 3.41 times the DC
       resistance of the 10.2 um coil at tt, a filament solution about 2.0.
     - high
     - ``models/filament.py`` solves the coil side's cross-section, and the
       model's resistance is current in both faces times a crowding term,
       held within 10 % of that solution at tt, slow and fast.
     - Covered. ``tests/filament.test`` (DC limit, mesh convergence, round
       wire against its asymptote, worst turn in either order, missing and
       garbled inputs) and ``tests/spiral_resistance.test`` (both signed-off
       coils and the coil table's narrowest and widest geometries at three
       corners, cases just past 10 % either way, the one-face form
       failing). The model lies -5.5 % to +1.9 % from the solution for the
       VCO's coil (*spiral_pgs: spiral over a patterned ground shield*,
       section 4.2). ``signoff run signoff/primitives.toml`` at commit
       6497a8f gives Q 15.62 at slow, so ``q_spiral_pgs_vco`` is met.
   * - V3
     - The allowances were dominated by a guess, 66 MHz of 119 MHz at the
       top edge from 20 pH of pair leads with 10 pH of doubt.
     - high
     - ``layout/blocks/vco_floorplan.tcl`` places the parts from their
       outlines and returns each tank run with its loop L and R from the
       spiral model's lead formula. On the first plan's design the pair
       leads are 3.0 pH, the bank bus 30.8 pH and the varactor bus
       25.9 pH along their drawn paths (*tuning: band plan of the VCO*,
       section 15.3).
     - Partly covered. ``tests/vco_floorplan.test`` (missing and garbled
       outlines, overlaps and a case just clear, one lead's L by hand, the
       bank's orientation picked in either order, the varactor halves'
       L by hand). The study's allowance table on the floorplan is open in
       the next band plan, where the floorplan is evaluated for each
       candidate.
   * - V6
     - The part tables stopped at 2.0 mA, where the trimmed tail starts.
     - high
     - The pair table runs 0.5 mA to 4.0 mA and the mirror table 0.1 V to
       1.0 V at all seven corners (commit 30a658c), and the window bench
       0.5 mA to 4.0 mA at codes 0 and 15 at fast and tt.
     - Covered. ``tests/tune_data.test`` (both kinds on logs of the
       widened benches, a current and a voltage past either end),
       ``tests/tune_study.test`` 11.7 and 11.8 (a pair just inside and
       just outside the new range, a folder missing one corner's table)
       and the study's count of candidates left out, one of 1,752 against
       four (*tuning: band plan of the VCO*, sections 15.1 and 15.5).
   * - V7
     - The floorplan depended on its own search, and the bias and buffer
       work was sized for the first plan.
     - medium
     - The floorplan is a procedure of the parts' outlines, with the
       buffer and bias cells as marked estimates, so the band plan can
       call it for each candidate and the VCO assembly can place from it.
       The study is split by concern for the next plan to extend, with
       its output unchanged (*tuning: band plan of the VCO*, section
       15.4).
     - Partly covered. The floorplan's design command on the first plan's
       design (section 15.3). The check of the chosen design's floorplan
       against the one the search evaluated, and the bias cell's
       amplitude branches, come with the next band plan and the VCO
       schematic step.
