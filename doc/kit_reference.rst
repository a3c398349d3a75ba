Our tables against the kits' own
================================

signoff's reference check compares every entry of our delay and slew tables with the
kit's shipped table of the same arc, at our own grid points that lie inside the kit's
slews and loads. The kit's table is interpolated there, and the median of the relative
errors must be at most 25% per corner. Both kits index their tables by
``total_output_net_capacitance`` as we do, so no load offset enters the comparison
(*Uxtri architecture*, "Stimulus and thresholds"). The disable arc is not compared.

The gate holds on both kits:

==============  ===============  ========  ===========  ==========================
kit             corner           entries   median       by cell
==============  ===============  ========  ===========  ==========================
sky130_fd_sc_hd tt_025C_1v80     3200      14.1%        ebufn_1 6.7%, einvp_2
                                                        10.8%, einvn_4 13.8%,
                                                        ebufn_8 30.5%
sg13g2_stdcell  typ_1p20V_25C    2002      5.2%         ebufn_2 3.4%, einvn_4 7.2%
==============  ===============  ========  ===========  ==========================

The sky130_fd_sc_hd figures come from the four-cell signoff run of the design review
(commit a25b845). The sg13g2_stdcell figures come from ``signoff run
signoff/sg13g2.toml`` at commit 42df47a, and the
per-cell medians and the offsets below are computed from its
``build/signoff/sg13g2/models/reference.typ_1p20V_25C.csv``.

sg13g2_stdcell offsets
----------------------

Our IHP tables are faster than the kit's almost everywhere. The offset (ours less the
kit's, in ps) per arc and edge over the session's grid of 11 slews by 13 loads is given
below as the median with the 10th and 90th percentiles. Only entries inside the kit's
range are counted, and the kit ships no enable fall table for einvn_4.

=========  =========  ===============  ==============  ==================  =============
cell       arc        table            median (ps)     10% to 90% (ps)     median error
=========  =========  ===============  ==============  ==================  =============
ebufn_2    A to Z     cell_rise        -10.2           -13.3 to 0.9        2.0%
ebufn_2    A to Z     cell_fall        -3.4            -22.9 to 3.2        2.2%
ebufn_2    A to Z     rise_transition  -9.6            -14.5 to -7.2       6.6%
ebufn_2    A to Z     fall_transition  -2.3            -16.0 to 0.7        1.7%
ebufn_2    TE_B to Z  cell_rise        -12.3           -73.7 to 7.4        4.8%
ebufn_2    TE_B to Z  cell_fall        -48.3           -511.8 to -14.6     20.3%
ebufn_2    TE_B to Z  rise_transition  -7.8            -41.8 to 35.4       6.3%
ebufn_2    TE_B to Z  fall_transition  3.3             -16.9 to 11.0       4.6%
einvn_4    A to Z     cell_rise        -4.4            -61.5 to 30.6       6.4%
einvn_4    A to Z     cell_fall        5.9             -61.6 to 56.2       9.2%
einvn_4    A to Z     rise_transition  -7.8            -64.0 to 23.8       7.1%
einvn_4    A to Z     fall_transition  1.7             -69.4 to 44.7       12.2%
einvn_4    TE_B to Z  cell_rise        -13.6           -73.1 to 7.6        5.2%
einvn_4    TE_B to Z  rise_transition  -6.8            -41.6 to 42.1       7.1%
=========  =========  ===============  ==============  ==================  =============

ebufn_2's A to Z rise is the offset that was first seen: a nearly constant 10 ps below
the kit, with 90% of the entries between -13.3 and 0.9 ps. The wide spreads of einvn_4
and of the enable arcs come from the slowest slews, where the inverting and enabling
edges start to move Z before the input reaches 50% and the delay crosses zero.

One offset is not a small shift. The kit's ebufn_2 enable fall is 2175 ps at its
heaviest load (607 fF) and fastest slew, against 1314 ps for its own A to Z fall at the
same point, although both edges end with the same pull-down stack driving Z. Our two
figures at 600 fF are 1258 ps and 1267 ps. How the kit made that table was not found.

What was tried
--------------

A set of standalone ngspice probes (one transient per point, the models loaded as in the
session, ramps as in the session) repeated the kit's first two slews (18.6 and 96.6 ps)
and three of its loads for the A to Z arcs of both cells, and then changed one thing at
a time. The offset is not particular to ebufn_2 or to one edge. Every delay and
transition of both cells came out below the kit, by 2 to 22 ps.

==============================================  ==========================================
change                                          mean move of the ebufn_2 rise offset
==============================================  ==========================================
input through two sg13g2 inverters, A rise      +4.4 ps, 3 to 7 ps left
20 to 80% matched
ramp slew taken 30 to 70% (10 to 90%)           +10.2 ps, overshoots at 96.6 ps (-5.8 ps)
psp103 NQS switched on alone                    +0.1 ps
RF model cards (``rfmode=1``)                   +29.6 ps, overshoots by 14 to 26 ps
27 C, or tnom 25 C                              +0.2 ps, 0.0 ps
VDD 1.15 V (1.25 V)                             +19.9 ps (-16.9 ps), grows with load
load taken as the whole index, Z not taken off  +13.8 ps, grows with load
1 fF on the inner net that drives the output    +4.5 ps
solver tolerance, gear, explicit junction       0.0 ps
geometry
==============================================  ==========================================

None of these closes the gap at both slews, and none is shown to be its cause. A driver
cell, a 30 to 70% ramp and extra capacitance on the output stage's gate have the right
shape (a shift that does not depend on the load and grows with the input slew), but about
2 fF of wiring on that net would be needed, and none of them explains why our output
transitions are also short, or why einvn_4, whose A drives the output devices directly,
shows the same offset. The kit's release notes only say that the tables were made again
with newer versions of the characteriser and simulator, and the kit ships no extracted
netlist. Not tried: another simulator, an older model release, combinations of the
changes, plain inverters and buffers of the kit, and the enable arcs.

The reference gate passes with these offsets, so nothing is shifted or eased. The
offsets are reported, and the corner is written.
