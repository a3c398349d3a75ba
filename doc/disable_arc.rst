The three_state_disable arc
===========================

Definition
----------

A disabled output floats, so its voltage does not move by itself. Any voltage
criterion ends up timing whatever pulls the net, not the cell. We therefore time
the disable arc by what matters on a shared bus: the moment the cell stops
driving.

In the disable fixture, Z is held by an ideal source at the output threshold
voltage (0.9 V at tt_025C_1v80, 0.6 V at typ_1p20V_25C). That keeps the output stage conducting at mid
rail, as it would be when another driver takes the bus. The delay runs from the
enable pin crossing its input threshold to the moment the current into Z falls to
10% of its value before the edge.

========================  =====================================  ===================
Liberty table             case                                   held current
========================  =====================================  ===================
``cell_rise``             0 to Z, the pull-down lets go          sunk through ground
``cell_fall``             1 to Z, the pull-up lets go            sourced from the supply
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
RC of the test load. With a 10 kohm pull it came out 10 to 59 ps for the cells
below, against 11 to 72 ps for the current criterion, and it would change with
every choice of resistor. We report it beside the definition for comparison, and
it gates nothing.

Cross-check
-----------

The same quantity is simulated a second way at the fastest slew, for both edges
of every cell. Z is held at the output threshold through a resistor of 3% of the
resistance the driver showed to the ideal source, that is the threshold voltage over
the current held at the fastest slew, for that cell and edge. The session works it
out from the first run and sets it before the second. The delay is taken from the
voltage across that resistor falling to 10% of its value at the edge. It must agree with the written
delay within 5% or 2 ps, or the cell is not written.

A swapped edge is caught before the edge. The rail named by the edge (ground, VGND or
VSS, for 0 to Z, and the supply, VPWR or VDD, for 1 to Z) must carry the held current within 10%, the other rail
must carry under 10% of it, and the current must flow in the edge's direction.

The plan first took the cross-check delay from the rail current itself. That
measures a different quantity, and it failed on a correct model: in ebufn_1 the
enable device of the pull-up sits at VPWR, turns off first, and the inner node of
the stack keeps feeding Z until it drains (21.6 ps at the rail against 31.6 ps
into Z). The rail-current delay is still printed, for comparison only.

Figures
-------

From ``build/uxtri characterise --kit sky130hd --corner tt_025C_1v80`` at
commit a25b845 (``build/runs/sky130hd/tt_025C_1v80/checks.txt``), fastest slew
(10 ps), in ps. The holding resistor of the cross-check is given in ohms.

======================  ======  ===========  ==============  ========  ============  ===============
cell                    case    written      through         resistor  rail          10 kohm pull,
                                (current)    resistor                  current       10% of VDD
======================  ======  ===========  ==============  ========  ============  ===============
ebufn_1                 0 to Z  24.08        24.53           169.6     23.95         20.67
ebufn_1                 1 to Z  31.56        32.91           488.9     22.33         20.18
ebufn_8                 0 to Z  43.63        43.92           21.2      41.53         59.49
ebufn_8                 1 to Z  32.44        33.26           63.2      17.32         44.36
einvp_2                 0 to Z  10.82        11.02           84.8      -3.40         9.61
einvp_2                 1 to Z  71.62        72.42           252.7     71.71         45.55
einvn_4                 0 to Z  32.33        32.53           42.4      33.26         37.43
einvn_4                 1 to Z  32.87        33.58           126.4     27.46         26.89
======================  ======  ===========  ==============  ========  ============  ===============

Every case passes the 5% or 2 ps bound against the resistor-held figure, the
largest gap being 1.35 ps (ebufn_1, 1 to Z). The steady currents before the edge
(0 and 1 to Z) were 158.5 and 54.8 uA for ebufn_1, 1267.6 and 424.4 uA for
ebufn_8, 316.9 and 106.1 uA for einvp_2 and 633.8 and 212.2 uA for einvn_4, each
carried by the rail the edge names. signoff does not simulate three_state_disable
arcs (its arcs check says so), so this cross-check is the only simulation that
judges them.

Before the resistor followed the held current it was 3% of the cell's
``drive_kohm``, the slower edge's resistance, which is about three times the
pull-down's. In a probe on a grid cut to 10 ps and 1.5 ns and two loads, with
ebufn_1 at its measured 22 kohm, 0 to Z came to 26.15 ps against 24.08 ps and missed
the 2 ps bound.

sg13g2_stdcell
--------------

The IHP cells run through the same fixture and the same checks. From
``build/uxtri characterise --kit sg13g2 --corner typ_1p20V_25C`` at commit 42df47a
(``build/runs/sg13g2/typ_1p20V_25C/checks.txt``), fastest slew (18.6 ps), in ps:

======================  ======  ===========  ==============  ========  ============  ===============
cell                    case    written      through         resistor  rail          10 kohm pull,
                                (current)    resistor                  current       10% of VDD
======================  ======  ===========  ==============  ========  ============  ===============
ebufn_2                 0 to Z  39.18        39.70           64.4      38.51         38.55
ebufn_2                 1 to Z  25.53        26.39           93.1      29.04         21.87
einvn_4                 0 to Z  42.09        42.52           32.2      43.31         56.06
einvn_4                 1 to Z  25.12        25.70           46.5      20.20         41.25
======================  ======  ===========  ==============  ========  ============  ===============

Every case passes the 5% or 2 ps bound, the largest gap being 0.86 ps (ebufn_2, 1 to
Z). The steady currents before the edge (0 and 1 to Z) were 277.9 and 191.7 uA for
ebufn_2 and 555.8 and 383.4 uA for einvn_4, each carried by the rail the edge names.

The output stacks are built as in sky130_fd_sc_hd, with the data device next to Z and
the enable device at the rail. In ebufn_2 the pull-up's enable device is driven by
TE_B itself and the pull-down's by an inner inverter, and einvn_4 does the same through
its inner net ``TE``. One figure behaves differently. In ebufn_2's 1 to Z case the supply
current falls to 10% 3.5 ps after the current into Z does, where sky130_fd_sc_hd's
ebufn_1 has the rail 9.2 ps ahead of Z (22.33 against 31.56 ps in the first table). The held current of ebufn_2 is small (192 uA),
so any current the enable inverter draws from VDD while TE_B ramps is a large share of
it at the rail. The two currents were not separated here, and the rail figure gates
nothing.
