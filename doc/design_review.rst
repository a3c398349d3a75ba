Design review findings
======================

The plan went through one review before any design work began. We keep its findings
here, each with the fix it got in this design and the test or run that covers it.
Findings from our own runs and from a second review are added in the later sections.
R1 to R14 follow the findings table of *Design review of the architecture*. The figures
in their failing cases come from the ngspice and OpenSTA probes of that review.

All other figures come from three runs on sky130_fd_sc_hd at tt_025C_1v80. The
*characterise run* is ``build/uxtri characterise --kit sky130hd --corner tt_025C_1v80``
at commit d1e7c1c, and its cross-checks are in ``checks.txt`` of its run folder. The
*signoff run* is ``signoff run signoff/sky130hd.toml`` on that output, and the *recheck
run* is ``uxtri recheck`` on the report of the signoff run.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 30 28

   * - Id
     - Severity
     - Failing case
     - Fix in this design
     - Covered by
   * - R1
     - serious
     - OpenSTA adds the driver's own Z capacitance to the net before the table lookup.
       Had the index meant the external capacitor, an ebufn_1 driving one ebufn_1 input
       would come out 36% slow on rise and 15% on fall.
     - The index is ``total_output_net_capacitance``. The deck places the index less the
       written Z capacitance on Z (1.55 fF for ebufn_1 and 3.08 fF for einvp_2, charge
       over swing in the larger side state).
     - "external load keeps half a femtofarad beside Z" in ``tests/test_checks.cpp``.
       The signoff arcs check puts the whole index on Z, and 18 items fail for that
       reason alone (signoff run). For example, ebufn_1 A to Z rise at 800 ps and 2.8 fF
       is 132.2 ps in the table and 156.9 ps in the signoff ngspice. Each item stands in
       ``signoff/pending`` under a ``tool:`` row and passes ``uxtri recheck`` at the index
       less the Z capacitance (recheck run, 18 of 18). The worst is einvp_2 A to Z rise
       slew between grid points, 43.11 ps against 41.16 ps.
   * - R2
     - serious
     - ngspice logs a measurement that is out of interval and still exits 0. Failing
       the corner on any logged error drops every cell and names the last transient,
       not the one that failed.
     - Every measurement is named ``c<cell>_<arc>_<edge>_<quantity>_s<slew>_l<load>``.
       ``scan_log`` keeps failed measurements apart from other errors, and
       ``failed_cells`` refuses only the cell that lost one, by that name.
     - "measure keys format and parse", "a missing measurement is named", "scan_log
       separates failed measures from other errors" and "failed_cells names the cell
       and point of the first lost measurement" in ``tests/test_results.cpp``.
   * - R3
     - serious
     - The signoff faults check plants its fault in a copy of the project. The CMake
       build tree there points at the original sources, so the copy compiled nothing
       and the unpatched program passed.
     - The enable levels are ``.param`` lines in ``decks/session.sp``, read at run time
       from the project root. The fault patch changes only that template and needs no
       compile.
     - The signoff faults check caught ``enable_polarity`` (signoff run, 1 of 1, 55 s).
       "enable polarity fault is refused at the enable start state" and "enable session
       without the fault passes its start state check" in ``tests/test_fault_patch.cpp``
       apply the patch to a copy of the templates.
   * - R4
     - serious
     - einvp_2 at ff_n40C_1v95, 1.5 ns and 0.5 fF leaves the precharge rail 50 ps before
       the enable reaches its threshold (delay -196 ps), so a start check just before
       the edge refuses a correct cell. The same delay crosses zero between grid loads,
       so a plain relative error has no bound.
     - Z is sampled with ``find ... at=`` when the enable ramp starts and at the end of
       the window, and must lie within 10% of VDD of the expected rail. Study errors are
       taken relative to max(\|direct\|, 2 ps), with slew-dominated points shown apart.
     - "enable state just past 10% is refused at the start", "enable state just past
       10% is refused at the end" and "a negative enable delay at a slow slew is
       accepted" in ``tests/test_checks.cpp``. The study rule will be carried by
       ``uxtri study``, which is not built yet (``uxtri:study``).
   * - R5
     - serious
     - The plan's first disable cross-check (pull resistor and a voltage criterion)
       failed on a correct model, at -58% to +51% of the hand tail at the fastest slew.
     - Replaced by a rail-current check, which failed in turn and was changed again
       (R15). A 10 kohm pull figure of the data-sheet kind is reported for comparison
       only (*The three_state_disable arc*, Why not a voltage criterion).
     - See R15.
   * - R6
     - serious
     - A disable arc with only ``cell_rise`` and ``cell_fall`` makes OpenSTA warn of
       missing transitions, which fails the signoff liberty check.
     - Disable arcs carry scalar zero ``rise_transition`` and ``fall_transition``,
       with a comment in the file saying that a released output makes no transition
       of its own (*The three_state_disable arc*, Definition).
     - "OpenSTA reads the small library without complaint" in
       ``tests/test_writer.cpp``. The signoff liberty check found 0 complaints from
       OpenSTA (signoff run).
   * - R7
     - serious
     - With the characteriser writing to the committed path, CI's rebuild overwrote
       ``liberty/`` and ``[[rebuilt]]`` compared a file with itself. A 3% shift in every
       delay would have passed.
     - The characteriser writes only to ``build/liberty/``, and ``make install-liberty``
       copies the files into ``liberty/``.
     - The signoff ``[[rebuilt]]`` check passed with 0 entries differing (signoff run).
   * - R8
     - serious
     - The hdll header sets ``slew_derate_from_library`` to 0.75. Dividing by it gave a
       1.5 ns index a 2.0 ns ramp between thresholds instead of 1.125 ns (+26% to +44%
       on ``cell_fall``). hdll also ships only ``.lib.gz`` and CDL.
     - ``ramp_threshold_time`` multiplies the index by the derate and measured
       transitions are divided by it. CDL subckts are read. A ``.lib.gz`` is refused
       with a clear error until the hdll configuration is built.
     - "Liberty header ramp times follow the slew derate" (a 0.75 header), "data ramp
       of a derated slew", "Liberty file that is compressed or missing" and "Subckt in
       CDL form". The hdll
       configuration is not built yet (``uxtri:hdll``).
   * - R9
     - serious
     - einvp_2 A rise to Z fall at 2.76 fF drops from 24.7 ps at 1.075 ns to -1.5 ps at
       1.5 ns, so interpolation in the last slew interval is 3.2 ps (13%) off.
     - Ten slews in ``cells/sky130hd.toml``, at most a ratio of 1.4 apart above 0.3 ns
       (0.3, 0.42, 0.58, 0.8, 1.1 and 1.5 ns).
     - The between-point items of the signoff arcs check (signoff run). Those that
       stand under ``tool:`` rows pass the recheck (recheck run, see R1).
   * - R10
     - serious
     - On a timed path through an enable pin, a disabled ebufn_1 sits at 1.34 V (A high)
       or 0.45 V (A low) at the operating point, so Z never crosses 0.9 V upward on a
       rising enable.
     - The path deck will hold the three-state net at the other rail with the
       precharge and release it before the edge.
     - ``uxtri paths``, not built yet (``uxtri:paths`` in ``signoff/pending``).
   * - R11
     - minor
     - C(V) of Z moves between 0.5 and 2.4 fF over the swing, so charge over swing and
       one AC point at mid rail differ by 7% to 21%.
     - AC capacitance is averaged over 11 bias points from 0 to VDD in the same side
       state as the written figure and must agree within 5%.
     - ``checks.txt`` of the characterise run. ebufn_1 gives 1.563 fF against 1.551 fF,
       and einvp_2 3.104 fF against 3.081 fF.
   * - R12
     - minor
     - The budgets were low. The slowest points need 4 to 6 ns windows, and kept plots
       grew a session by about 16 MB a transient.
     - One session per corner with only measured nodes saved and ``destroy all`` after
       each step. Disable arcs use one load and both data edges share a transient.
     - Characterise run. Both cells took 236 transients, 22 AC analyses and 4
       operating points in about 65 s wall time on one core. At commit 25b9e2b, with
       the data-sheet disable figure added, the session held 238 transients with one
       model load and took 74.8 s wall time and 84 MB peak memory (GNU time).
   * - R13
     - minor
     - ``abc -liberty`` skips three-state cells and fails on a library of nothing else.
       ``tribuf`` after ``synth`` fails on conflicting drivers.
     - ``proc; tribuf`` before ``synth``, then an explicit techmap of ``$_TBUF_`` and
       ``$_NOT_`` onto the library, with no ABC.
     - The Yosys mapping is not built yet (``uxtri:mapping``). The signoff liberty check
       does read the file in Yosys (signoff run), but it maps nothing.
   * - R14
     - minor
     - A ``[[spec]]`` row whose bench does not exist fails, and an accuracy gate may
       never stand on the pending list.
     - The paths bench and its ``[[spec]]`` row land together. Until then
       ``uxtri:paths`` stands in ``signoff/pending``, and ``uxtri pending`` fails if an
       accuracy gate is listed there.
     - The signoff spec check is n/a with no ``[[spec]]`` row (signoff run). The row
       itself comes with ``uxtri paths``, which is not built yet.

Findings from our runs
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 30 28

   * - Id
     - Severity
     - Failing case
     - Fix in this design
     - Covered by
   * - R15
     - serious
     - The plan's rail-current disable check disagreed on a correct model. For ebufn_1
       1 to Z the VPWR current gave 21.6 ps against 31.6 ps from the current into Z,
       and for einvp_2 0 to Z the VGND current gave -3.5 ps against 10.8 ps. The
       rail-side device of the stack turns off first while the inner node keeps
       feeding Z until it drains, and the enable edge couples into the rail.
     - A second simulation holds Z through a resistor of 3% of the cell's drive
       resistance. Its delay is taken where the voltage across that resistor falls to
       10% of its value at the edge, and must lie within 5% or 2 ps of the written
       delay. A swapped edge is caught on the steady current before the edge, where the
       rail named by the edge (VGND for 0 to Z, VPWR for 1 to Z) must carry the held
       current within 10% in the edge's direction and the other rail less than 10% of
       it. The rail-current delay is reported for comparison only
       (*The three_state_disable arc*, Cross-check).
     - ``checks.txt`` of the characterise run. ebufn_1 gives 33.2 ps against 31.6 ps
       and 25.9 ps against 24.1 ps, and einvp_2 72.6 ps against 71.6 ps and 11.6 ps
       against 10.8 ps. "resistor-held disable delay against the direct one" and
       "steady disable current from the wrong rail is refused" in
       ``tests/test_assemble.cpp``.
   * - R16
     - serious
     - An ideal switch as the precharge stalled the time step when the cell drove
       against it. Before the fix the planted-fault copy spent over six minutes on one
       transient. A Z capacitance measured with the driver on (also in the planted
       fault) made the load capacitor negative, which stalled the session as well.
     - The precharge is a 0.1 S conductance that ramps to zero over 5 ps, and the load
       capacitor has a floor of 1e-18 F. After the run the load check refuses the cell
       when an index is below the Z capacitance plus 0.5 fF.
     - The signoff faults check refuses the planted fault (signoff run), and its
       characterise command now ends in about 25 s. "external load keeps half a
       femtofarad beside Z" covers the load check.
   * - R17
     - minor
     - The fixture's idle paths (a 1e12 ohm switch and the hold resistor) added about
       6.5 pW to enabled states. In the characterise run before the fix, ebufn_1
       ``A&!TE_B`` was written as 19.09 pW against 12.61 pW in the signoff ngspice.
     - No switch, and the idle hold resistor is 1e15 ohm.
     - The signoff leakage items pass (signoff run), for example 12.62 pW against
       12.61 pW.
   * - R18
     - minor
     - The signoff energy check also puts the whole index on Z and books Z's own
       capacitance as internal energy. For ebufn_1 at 10 ps and 2.8 fF, rise plus fall
       is 7.44 fJ in the table against 13.01 fJ (signoff run). The gap is about
       1.55 fF times (1.8 V)², or 5.0 fJ.
     - None, because the index already includes Z and Liberty's switching power
       counts it (R1).
     - Both energy items stand under ``tool:`` rows and ``uxtri recheck`` holds them
       within a factor of 1.35 (recheck run).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 30 28

   * - Id
     - Severity
     - Failing case
     - Fix in this design
     - Covered by
   * - S1
     - not rated
     - Two of the hand methods add the Z capacitance on top of an index that already
       holds it. At ebufn_1's lightest index of 2.8 fF, Z's 1.55 fF would make the load
       55% too large.
     - Not built yet. The methods must take as their load the external capacitor, which
       is the index less the written Z capacitance. The hand-calculation test starts
       from an index of which Z is a large part.
     - The hand methods, not built yet (``uxtri:methods`` in ``signoff/pending``).
   * - S2
     - not rated
     - The library carried no ``internal_power``, so it gave no switching energy.
     - ``internal_power`` is measured in the data and enable transients. Each edge's
       energy from VPWR less half the index times VDD² is written per arc and edge,
       because Liberty books the other half as switching power. The data arc is related
       to A, and the enable arc to the enable pin with ``when`` set by the data level.
     - "data rise energy less the half CV^2 of the load" in ``tests/test_assemble.cpp``
       checks the conversion against a hand calculation (37.8 fJ). Every run also checks
       that rise less fall at the heaviest load and fastest slew lies within 5% of the
       index times VDD², and refuses the cell otherwise ("data energy that misses the
       load's C V^2 by a factor of 2 is refused"). At commit 25b9e2b that gave 243.4
       against 253.4 fJ for ebufn_1, whose inner stage charges on the falling edge, and
       449.9 against 446.8 fJ for einvp_2. The signoff energy items stand under
       ``tool:`` rows for the reason given in R18.
