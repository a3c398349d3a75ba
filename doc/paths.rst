Timed paths and the Yosys mapping
=================================

A Liberty file is worth what a timer makes of it on a real netlist, so every written
library is also used the way the team will use it. ``uxtri paths`` times short paths of the
kit's three-state cells in OpenSTA and in ngspice and compares the two, and ``uxtri map``
maps a small three-state bus onto the library with Yosys. Both run as benches of the
signoff configuration on the committed libraries: the paths at every corner with that
corner's models, and the mapping once a kit onto the library of every corner, because it
reads no models and signoff refuses a command whose figures do not depend on the corner.

The paths
---------

Each kit has its paths in ``paths/KIT.v``, a flat structural netlist with one input port
per path group and one output port per path end. Every enable pin on a data path is tied
active, and every library cell lies on some path (``uxtri paths`` refuses a netlist where
one does not).

=========  ==========================================  ==========================================
group      sky130_fd_sc_hd                             sg13g2_stdcell
=========  ==========================================  ==========================================
buf        ebufn_1, ebufn_8, ebufn_1                   ebufn_2, ebufn_2, ebufn_2
inv        einvp_2, einvn_4, einvp_2, einvn_4          einvn_4 four times
mix        ebufn_1, einvn_4, ebufn_8, einvp_2          ebufn_2, einvn_4, ebufn_2, einvn_4
fan        einvn_4 into ebufn_1, einvp_2 and einvn_4   ebufn_2 into einvn_4, ebufn_2 and einvn_4
ebuf       ebufn_1 TE_B, then einvn_4                  ebufn_2 TE_B, then einvn_4
einv       einvp_2 TE, then ebufn_8                    einvn_4 TE_B, then einvn_4
=========  ==========================================  ==========================================

The fanout group gives three paths, one to each sink's output. The two enable groups
drive the enable pin of two cells, one with A tied high and one with A tied low, so each
enable path is timed for both output edges. A data path is timed for a rising and a
falling input, and an enable path for its enabling edge only (TE_B falling, TE rising).
Every path is timed at each input slew of ``paths/KIT.toml``, 0.05 ns and 0.4 ns in the
library's 20% to 80% slew for both kits, so 32 edges a corner.

Wires are lumped. A net driven by a cell carries a fixed capacitance at the driver and
one more for each sink, 2 fF and 1 fF on sky130_fd_sc_hd, and 4 fF and 2 fF on
sg13g2_stdcell. The larger sg13g2 values keep an einvn_4 that drives one output port at
or above its first load index (15.69 fF at fast_1p32V_m40C). ``uxtri paths`` writes
these capacitors as SPEF, each on its own pin node, with a 1 mOhm resistor from the
driver to each sink. Given a trial SPEF without the resistors, OpenSTA reported the net
between two cells as partly unannotated and gave it no wire capacitance at all, and the resistors cost it no
time (about 1e-17 s). The ngspice deck places the same capacitors on the same net.

How the two sides are timed
---------------------------

OpenSTA (``sta/paths.tcl``) reads the corner's library, the netlist and the SPEF, sets the
input ramp on every input port, and reports each path and edge with
``report_checks -rise_from``/``-fall_from`` at the input and ``-rise_to``/``-fall_to``
at the output. The output edge must be given, because OpenSTA does not prune an enable
arc by the tied A pin. Without it, a run of the bench before commit b1afb00 timed the path
from ``ebuf_en`` to ``ebuf_out_low`` through Z rising, 218 ps of ebufn_1 at
tt_025C_1v80, where Z really falls in 121 ps.
Every stage's input slew and load must lie inside its table, so no figure rests on
extrapolation.

The ngspice deck (``decks/paths.sp``) loads the models and cell netlists that signoff
gives the bench (``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST``), drives each input with the
library's driver waveform at the same slew, and measures every net along every path at
its 50% point. Constants are tied to the rails. The three-state net of each enable path is
held at the other rail until 0.2 ns before the edge by the same behavioural switch as in
characterisation, because a disabled output drifts to no defined level. The deck checks
that the net still stands within 10% of VDD of that rail at the edge. The largest time
step is 2.5 ps. Rerun with a 1 ps step, the deck of sky130_fd_sc_hd at ff_n40C_1v95
(0.05 ns ramp, before commit b1afb00) moved no stage by more than 0.11 ps.

The error of a path and edge is OpenSTA's delay from the input's 50% point to the path
end's, less ngspice's, over ngspice's. The bench prints the largest magnitude as
``worst_error_pct``, and the signoff row holds it to 10% at every corner. A signed worst
would pass a library whose paths are all fast, and a largest signed value would fail a
good library whose worst path is 4% fast (design review P1). The worst stage of a path is
the one whose own delay misses by the most time, and ``reports/paths_KIT_CORNER.md``
lists it for every path and edge.

``make libraries`` writes those reports for the libraries it has just built, with
``uxtri paths --kit-models``, which loads the kit's models and netlist as the session did.
On the libraries committed at commit 0a5d5e7 this gave the same report, figure for figure,
as the bench run through ``signoff sim`` with signoff's own header and netlists
(sg13g2_stdcell at typ_1p20V_25C, compared with ``diff`` below the first line), and the libraries run of commit e88a8f8 rewrote all six
reports with the figures unchanged.

The second line of each report names the corner's inputs digest, taken when the bench
runs, in the same form as the study report. ``uxtri provenance`` holds the committed path
reports to today's digest as it holds the study reports. The digest covers the
session's inputs and not ``src/paths``, ``paths/`` or ``sta/``, so a change to the bench
alone leaves the committed reports standing until the next ``make libraries``.

The input edges
---------------

Every input pin of a written library names a rising and a falling
``normalized_driver_waveform`` group, the shape of the kit's smallest buffer, and the
bench drives the primary inputs with that shape. For an edge at slew s we take the
row of the group whose slew lies nearest s and scale its times so that the edge takes s
(times ``slew_derate_from_library``) between the slew thresholds. Each point of the row
becomes a PWL corner, at the edge's start plus its time, at its share of the swing. A
falling edge's share k stands for VDD times 1 - k, as signoff reads the group. The enable
inputs go from their off level to their on level along the same shape, written with the
deck's ``en_*_on`` and ``en_*_off`` parameters, so the planted enable-level fault still
acts on every point of the edge.

As an example, take a rising group whose first row (0.05 ns) reaches 20% at 35 ps and
80% at 75 ps, and ends at 144 ps. At a 0.06 ns slew the row is scaled by 60/40, so the
edge reaches 50% at 82.5 ps after its start and ends at 216 ps, 3.6 slews. A straight
ramp of the same slew ends at 1.67 slews (100 ps). The deck places the second edge of
each input and the end of the run from the longer of the rising and falling edge, not
from the ramp. The start of each path is still measured where the input itself crosses
its threshold, so the slow foot of the edge adds nothing to the path delay.

OpenSTA is not told about the shape. It times the primary inputs with its own ramp of
the same slew (``set_input_transition`` in ``sta/paths.tcl``). A library without driver
waveforms, written before the groups were added, is refused with its file and name before
anything is timed. We do not fall back to a ramp, because the committed figures would then
rest on another input than the one the library describes.

SPEF and SDF
------------

OpenSTA writes SDF of each input slew, and a second OpenSTA run (``sta/sdf.tcl``) reads it
back with the library and netlist but no SPEF and times the same paths. Every path delay
must come back within 0.1% or 0.1 ps of the first run, and any error or warning in
either run fails the bench.

The readback found a gap in OpenSTA 3.1.0. ``write_sdf`` gives a three-state enable
IOPATH two values, and ``read_sdf`` looks for the Z1 and Z0 entries, the fourth and
sixth of six, so it leaves every enable arc with the library's own delay and says
nothing. In a run before commit b1afb00 at tt_025C_1v80, the path from ``ebuf_en`` to ``ebuf_out_high`` read back 45 ps
short (208.3 ps against 253.7 ps), and ``report_annotated_delay`` listed the enable
and disable arcs of all four enable-path cells as not annotated. ``uxtri paths`` therefore writes every
two-value enable IOPATH in the six-value form that the two values stand for in SDF
(01, 10, 0Z, Z1, 1Z, Z0 as rise, fall, rise, rise, fall, fall), so the committed SDF
reads back whole in OpenSTA and means the same to a simulator. A tied enable comes with
one value, which OpenSTA applies to every edge, and is left as it is.

Input capacitance for timing
----------------------------

OpenSTA loads a driver with the ``rise_capacitance`` or ``fall_capacitance`` of every
sink pin on the net, by the net's edge, and falls back to ``capacitance`` where they are
missing. Our ``capacitance`` is the charge over a slow rail-to-rail ramp divided by the
swing, which switching power counts and signoff holds to its own charge over the swing. It holds the whole Miller
charge of the receiving gate, most of which flows after the driver's own transition is
over, so a timer that uses it makes the driving stage slow. The rise and fall
capacitances are therefore the charge that a real driver delivers into the pin up to the
far slew threshold (80% of the swing rising, 20% falling), divided by that part of the
swing. A driver's table delay and slew are both taken by the time its output passes that
threshold, so a linear capacitor of that value gives it the same time to finish the
transition that its table measures.

The driver is the kit's smallest buffer (``sky130_fd_sc_hd__buf_1``, ``sg13g2_buf_1``),
driven by a ramp at the cell's first grid slew. Z of the receiving cell drives a real
fanout of one, the data pin of a second copy of the same cell, which is held enabled and
whose own Z carries a linear capacitor of the data pin's ``capacitance``. Each edge
takes the side state that gives it the larger value. The session also reports the figure
for ideal ramps at the buffer's slew and at the grid's first and last slew, and for the
charge up to the input threshold, in ``checks.txt`` of the run folder.

One stage worked through, sg13g2_einvn_4's A pin at typ_1p20V_25C with TE_B low (the
characterise session of commit 78b539b, ``checks.txt`` of the run folder).
``sg13g2_buf_1`` from an 18.6 ps ramp drives the pin up with a 59.1 ps slew. Up to 80% of
1.2 V it delivers 10.33 fC, so the written ``rise_capacitance`` is 10.33 fC / 0.96 V =
10.76 fF. The second simulation drives the real pin and, beside it, linear capacitors from
the same buffer:

==================================  ========  ==========================  =======================
load on the buffer                  value     time to 80% (from the       time to 50%
                                              buffer's input at 50%)
==================================  ========  ==========================  =======================
the pin of sg13g2_einvn_4           --        108.0 ps                    69.0 ps
``rise_capacitance``                10.76 fF  104.3 ps (-3.4%)            74.8 ps (+8.4%)
``capacitance`` (full swing)        12.65 fF  114.0 ps (+5.6%)            80.1 ps (+16.1%)
charge to the input threshold       8.69 fF   93.7 ps (-13.2%)            68.9 ps (-0.2%)
==================================  ========  ==========================  =======================

The check holds the written value to the pin's time to 80% within 5% or 2 ps, for every
input pin and edge of every cell. In the sessions of commit 3433bbb, when Z still carried
a linear capacitor of the data pin's ``capacitance``, it held for all 72 pin edges at the
six corners, -3.7% at worst (sky130_fd_sc_hd__einvn_4 A rising at
tt_025C_1v80, 179.7 against 186.6 ps) and +2.8% at most (sky130_fd_sc_hd__ebufn_8 TE_B
rising at ff_n40C_1v95). The full-swing value misses on at least one edge of each A pin,
by +11.0% and +16.6% on sg13g2_einvn_4 and by -6.1% and +13.5% on sky130_fd_sc_hd__einvn_4
at their typical corners, and the charge to the input threshold misses the rising A edge
of both (-8.6%, -14.0%). The table also shows what no single value can do: the charge to
the input threshold matches the 50% point and the charge to the far threshold matches the
80% point, because the receiver's Miller charge arrives between them.

Two choices of the measurement come from runs of the check while it was built, before
commit 868fc1a (design review P10). An ideal ramp with the buffer's 20% to 80% time
delivers less charge by 80% than the buffer does, since the real edge slows down while
the Miller charge flows. With it as the written value, sky130_fd_sc_hd__einvn_4's A
rising at tt_025C_1v80 took 7.97 fF against the buffer's 8.50 fF and missed the check by
-8.4% (171.0 against 186.6 ps). With Z at the lightest grid load instead of a fanout of
one, Z swings so early that the pin's rising edge is slower than a linear capacitor of
its charge shows, and sg13g2_einvn_4's A rising at typ_1p20V_25C missed by -6.2% (112.3
against 119.7 ps).

A linear capacitor of the data pin's ``capacitance`` on Z, which the sessions used until
commit 78b539b, still lets Z move faster than a real pin does and hides part of the
receiver's Miller charge. Against the real fanout of one, the 10.03 fF that it gave
sg13g2_einvn_4's A rising at typ_1p20V_25C takes 100.6 ps to 80% where the pin takes
108.0 ps (-6.8%), past the check's 5%. The written value is now 10.76 fF (-3.4%).

Results
-------

These runs drove the inputs with straight ramps, before the bench took the library's
driver waveform. The figures come from ``make paths-reports`` for both kits at commit dc36b22, which runs
the bench through ``signoff sim`` at every corner on the libraries of commit 868fc1a
(``reports/paths_*.md``). The columns before are those of commit c9d0997, whose
libraries wrote the full-swing charge as the rise and fall capacitance. The stage columns
give the stage with the largest time error at that corner.

=================  ================  =============  =============  =============  =============  ====================================  ===================================
kit                corner            worst before   worst after    mean before    mean after     worst stage before                    worst stage after
=================  ================  =============  =============  =============  =============  ====================================  ===================================
sky130_fd_sc_hd    tt_025C_1v80      +7.93%         -6.70%         +1.54%         -1.40%         inv_u1, einvp_2 A to Z, +11.6 ps      buf_u2, ebufn_8 A to Z, -10.5 ps
sky130_fd_sc_hd    ss_100C_1v60      +6.07%         -8.68%         +1.21%         -2.73%         ebuf_u3, ebufn_1 TE_B to Z, +15.9 ps  buf_u2, ebufn_8 A to Z, -20.4 ps
sky130_fd_sc_hd    ff_n40C_1v95      +9.47%         -5.05%         +1.62%         -0.97%         inv_u1, einvp_2 A to Z, +9.1 ps       inv_u1, einvp_2 A to Z, +6.1 ps
sg13g2_stdcell     typ_1p20V_25C     +8.70%         -8.67%         +3.80%         -3.11%         fan_u3, ebufn_2 A to Z, -23.2 ps      fan_u3, ebufn_2 A to Z, -29.8 ps
sg13g2_stdcell     slow_1p08V_125C   +8.33%         -9.63%         +3.57%         -3.84%         fan_u3, ebufn_2 A to Z, -33.5 ps      fan_u3, ebufn_2 A to Z, -47.8 ps
sg13g2_stdcell     fast_1p32V_m40C   +8.37%         -7.57%         +4.05%         -2.65%         fan_u1, ebufn_2 A to Z, +13.5 ps      fan_u3, ebufn_2 A to Z, -17.9 ps
=================  ================  =============  =============  =============  =============  ====================================  ===================================

Every corner meets the 10% bound. The slow bias is gone, and OpenSTA is now fast on
average at every corner. The worst path improved at four corners and grew at two, and
the thinnest margin moved from sky130_fd_sc_hd at ff_n40C_1v95 (0.53 points) to
sg13g2_stdcell at slow_1p08V_125C (0.37 points). The worst paths after the change are
chains of inverting cells at the 0.05 ns ramp and the sg13g2 fanout, where the stage that
receives a Miller-heavy net is now the fast one. We read the cause in the 50% column of
the table above, though we have not followed it stage by stage: with the far-threshold
value the driving stage is a little slow at its 50% point, but the real net then takes
longer from 50% to 80% than the linear ramp that OpenSTA hands the next stage, so the
next stage starts later in ngspice.

The ebufn_2 behind the sg13g2 fanout net was the largest fast stage before the change
and is so after it (-47.8 ps, -20.1% at slow_1p08V_125C on the rising 0.05 ns input).
Its net carries two einvn_4 A pins, whose outputs drive only the path ends (4 fF of
wire), far less than the fanout of one that their capacitance is taken at, so they take
more Miller charge than written. We have not separated that stage's error further.

The Yosys mapping
-----------------

``synth/bus.v`` is a small three-state bus: three drivers on one line (one with inverted
data, one with an active-low enable), the line read back through an inverter, and a 2:1
select made of two drivers enabled by ``s`` and ``!s``. ``synth/map.ys`` runs ``proc`` and
``tribuf`` before ``synth -noabc`` (ABC skips three-state cells), then maps ``$_TBUF_``
onto ebufn, whose TE_B comes from an inverter of E, and ``$_NOT_`` onto einvn_4 with TE_B
tied low (``synth/cells_KIT.v``). ``check -assert`` must be clean, every instance left
must be a cell of the library, and OpenSTA must read the mapped netlist with the library
with no error or warning. ``uxtri map --every-corner`` prints ``foreign_cells`` over all
the kit's libraries, which the signoff row holds at 0, and the cell count of each.

Each driver of the bus sits in its own ``bus_driver`` instance with an ``inout`` port.
Yosys 0.69's ``check`` counts every output port on a net as a driver, also a three-state
one, so three drivers on one flat net fail ``check -assert`` as conflicting drivers.
A port that is both input and output is not counted. The cost is that ``check`` no
longer sees the drivers of the line together, so a plain driver added onto it at the
top would pass.

In runs of ``uxtri map`` on all six committed libraries before commit b1afb00, every
library mapped the bus onto 14 cells, 5 ebufn (ebufn_1 on sky130_fd_sc_hd, ebufn_2 on
sg13g2_stdcell) and 9 einvn_4, which is the count by hand: one ebufn and one enable
inverter a driver, and the four inverters of ``~b``, ``~en_c_n``, ``~line`` and ``~s``.
A unit test proves the mapped netlist equal to ``synth/bus.v`` with Yosys's ``sat``,
three-state behaviour included, on the typical library of each kit, and shows that a
techmap with the wrong enable sense misses both the count and the proof.

Checks and their tests
----------------------

=============================================  ===================================================================
check                                          test (``tests/test_paths.cpp``, ``tests/test_mapping.cpp``)
=============================================  ===================================================================
path delay against the written tables          "a path's OpenSTA delay is the sum of its stages looked up in the
                                               written tables" (within 0.5%; the swapped edges miss by over 5%)
ngspice stage delay                            "the paths bench without the fault prints its figures": the first
                                               stage of the buffer chain against a deck written by hand with a
                                               1 ps step (within 1% or 0.5 ps)
SPEF against the deck                          "the SPEF and the deck carry the same capacitors on every net", and
                                               "OpenSTA loads each driver with the SPEF's wire as well as the pins"
SDF against OpenSTA                            "the SDF's IOPATH of a stage equals OpenSTA's stage delay" (1%), for
                                               a data stage and an enable stage
worst path error                               "the worst path error is the largest magnitude, whichever sign comes
                                               first"
stage range                                    "a stage outside its table's range is refused"
input edges                                    "the paths deck holds the enable paths' nets at the other rail and
                                               drives every input with the library's waveform" (a two-row group,
                                               PWL corners by hand), "a library without driver waveforms cannot
                                               drive the paths"
inputs digest of the report                    "a path report names its inputs digest where provenance reads it",
                                               and "provenance fails on each stale copy by name"
enable start state                             "the enable-level fault fails the enable paths at their start state",
                                               and the ``paths_enable_level`` fault of both signoff configurations
mapping                                        the ``[mapping]`` cases: counts, leftover gates, foreign cells, empty
                                               and garbled netlists, the proof on both kits
=============================================  ===================================================================
