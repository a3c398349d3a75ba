The three_state_disable arc
===========================

Definition
----------

A disabled output floats, so its voltage does not move by itself. Any voltage
criterion ends up timing whatever pulls the net, not the cell. We therefore time
the disable arc by what matters on a shared bus: the moment the cell stops
driving.

In the disable fixture, Z is held by an ideal source at the output threshold
voltage (0.9 V at tt_025C_1v80). That keeps the output stage conducting at mid
rail, as it would be when another driver takes the bus. The delay runs from the
enable pin crossing its input threshold to the moment the current into Z falls to
10% of its value before the edge.

========================  =====================================  ===================
Liberty table             case                                   held current
========================  =====================================  ===================
``cell_rise``             0 to Z, the pull-down lets go          sunk through VGND
``cell_fall``             1 to Z, the pull-up lets go            sourced from VPWR
========================  =====================================  ===================

The value does not depend on the load, because Z is held, so the arc is
simulated at one load and every column of a disable table is the same. A released
output makes no transition of its own, so ``rise_transition`` and
``fall_transition`` of the disable arc are scalar zeros. The Liberty file says so
in a comment inside the timing group. OpenSTA warns when the two tables are
missing, which is why they are written at all.

Why not a voltage criterion
---------------------------

Data sheets give tPLZ and tPHZ with a pull resistor to the other rail and a
capacitor, and time the output moving by 10% of VDD. That figure is mostly the
RC of the test load. With a 10 kohm pull it came out 20 to 46 ps for the cells
below, against 24 to 72 ps for the current criterion, and it would change with
every choice of resistor. We report it beside the definition for comparison, and
it gates nothing.

Cross-check
-----------

The same quantity is simulated a second way at the fastest slew, for both edges
of every cell. Z is held at the output threshold through a resistor of 3% of the
cell's drive resistance, and the delay is taken from the voltage across that
resistor falling to 10% of its value at the edge. It must agree with the written
delay within 5% or 2 ps, or the cell is not written.

A swapped edge is caught before the edge. The rail named by the edge (VGND for 0
to Z, VPWR for 1 to Z) must carry the held current within 10%, the other rail
must carry under 10% of it, and the current must flow in the edge's direction.

The plan first took the cross-check delay from the rail current itself. That
measures a different quantity, and it failed on a correct model: in ebufn_1 the
enable device of the pull-up sits at VPWR, turns off first, and the inner node of
the stack keeps feeding Z until it drains (21.6 ps at the rail against 31.6 ps
into Z). The rail-current delay is still printed, for comparison only.

Figures
-------

From ``build/uxtri characterise --kit sky130hd --corner tt_025C_1v80`` at
commit 5359c40 (``build/runs/sky130hd/tt_025C_1v80/checks.txt``), fastest slew
(10 ps), in ps.

======================  ======  ===========  ==============  ============  ===============
cell                    case    written      through         rail          10 kohm pull,
                                (current)    resistor        current       10% of VDD
======================  ======  ===========  ==============  ============  ===============
ebufn_1                 0 to Z  24.08        25.92           24.07         20.67
ebufn_1                 1 to Z  31.56        33.25           21.61         20.18
einvp_2                 0 to Z  10.80        11.61           -3.48         9.61
einvp_2                 1 to Z  71.63        72.57           71.76         45.55
======================  ======  ===========  ==============  ============  ===============

Every case passes the 5% or 2 ps bound against the resistor-held figure. The
steady currents before the edge were 156.3 and 54.7 uA for ebufn_1 (0 and 1 to
Z) and 312.6 and 106.0 uA for einvp_2, each carried by the rail the edge names.
signoff does not simulate three_state_disable arcs (its arcs check says so), so
this cross-check is the only simulation that judges them.
