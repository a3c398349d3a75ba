The study and its hand methods
==============================

The study asks how far a hand calculation of a three-state driver's timing can be
trusted. Every kit's characterise session draws points off its own grid, simulates
them directly beside the grid, and sweeps the devices of each cell's output stacks.
``uxtri study`` then sets each method's prediction against the direct run and writes
``reports/study_KIT_CORNER.md``. The written Liberty tables go through the same
comparison as the study's baseline, and that row is an accuracy gate.

This release has the first of the three methods, the closed form for rise and fall
times. The delay-against-load line and the switching-charge model will use the same
points and the same report.

Study points
------------

For every cell, arc (data and enable) and output edge, 20 points are drawn
log-uniformly inside the cell's grid, from the seed of ``cells/KIT.toml``. A point
within 2% of a grid value on both axes is drawn again, up to 100 times, and the
session fails when the grid leaves nothing else to draw. The fixtures of one
transient share one input ramp, so each step draws one slew for every cell and then
one load per cell. When that slew lies within 2% of a grid slew, only the load is
drawn again. A kit therefore gets 80 study transients per corner: 20 for each of
the data rise, data fall, enable rise and enable fall steps.

Each point is simulated as the grid is (the same fixture, ramp and window), and
measures three figures of its own output edge:

===================  ==================================================
figure               definition
===================  ==================================================
delay                input 50% to output 50%, as ``cell_rise`` and ``cell_fall``
table slew           the library's slew thresholds (20% to 80%), as the tables
transition           10% to 90% of VDD, which the closed form predicts
===================  ==================================================

An enable point must start at the precharge rail and every point must settle at
the end of its window, as at the grid points, or the cell is refused. The transition
must also lie between 1.2 and 2.38 times the table slew, because a linear edge gives
0.8 / 0.6 = 1.33 and an RC edge ln 9 / ln 4 = 1.58 between the two pairs of
thresholds. That catches a factor of 2 or a wrong sign in either figure.

Errors are predicted less direct, in ps and relative to the larger of the direct
figure and 2 ps. A point whose direct delay is under a tenth of its input slew is
counted apart and shown in ps only, because near-zero delays at slow slews have no
useful relative error. The report gives, for each method, the count, the median and
90th percentile of the absolute relative error, the worst error, the share within
20% and a histogram in 5% bins, then the same by cell, arc and edge and by input
slew. The histograms gate nothing.

The baseline gate
-----------------

At every study point the written table is looked up as OpenSTA does (bilinear,
extrapolated from the end interval) for both the delay and the table slew, and must
lie within 5% or 2 ps of the direct run. ``uxtri characterise`` leaves a cell that
misses out of the written library and names it with its worst point, and ``uxtri
study`` then fails. The grids were given more points where the probes of R27 and R28
in the design review found misses, until the probes there held the bound.

Output stacks and device sweeps
-------------------------------

The kit reader follows the netlist from Z to each rail. Every position of the stack
is the set of devices in parallel between two nets with one gate, and each stack
must have exactly two positions. The gate of one must be the data pin or a net that
a device gated by the data pin drives (the inner inverter of ebufn), and the other
the enable pin or a net that it drives. Anything else is refused with the cell's
name.

The session copies exactly those devices, with the model and every parameter as
the netlist writes them, into a circuit of its own (``decks/device_sweep.sp``),
which it sources after its last transient so that no transient evaluates the
copies. Each stack is copied twice, once with the data gate swept and once with the
enable gate swept, while the other gate is held on and the full supply lies across
the stack. One DC sweep of 41 points from 0 to VDD sets ``|Vgs|`` of every copy.

Before the sweep, the cell itself is driven enabled against Z held at the far rail,
which is the sweep's last point, and both copies of each stack must draw that
current within 1%. That catches a missed parallel device, a wrong width or a swapped
gate in the copies. In the probes of this change the two agreed to better than 0.001%
on every cell (design review R30).

The square law ``I = (beta/2)(|Vgs| - Vt0)^2`` is fitted to each sweep over ``|Vgs|`` from
VDD/2 to VDD, where the square root of the current is a straight line in ``|Vgs|``. A
line by least squares through the 21 points of that window gives Vt0 and beta.
beta is that of the series pair, so it already carries the share of the device that
is held on.

Closed form
-----------

"Operating speed: analysis of delay time and clock frequency", section 6.1.4,
"Calculation of rise and fall time", gives the 10% to 90% times of a stage that
drives C_L from a step input:

.. math::

   t_f = \frac{2 C_L}{\beta_n (V_{DD} - V_{tn0})}
         \left\{ \frac{V_{tn0} - 0.1 V_{DD}}{V_{DD} - V_{tn0}}
         + \frac{1}{2} \ln\frac{1.9 V_{DD} - 2 V_{tn0}}{0.1 V_{DD}} \right\}

   t_r = \frac{2 C_L}{\beta_p (V_{DD} + V_{tp0})}
         \left\{ \frac{-V_{tp0} - 0.1 V_{DD}}{V_{DD} + V_{tp0}}
         + \frac{1}{2} \ln\frac{1.9 V_{DD} + 2 V_{tp0}}{0.1 V_{DD}} \right\}

The first term is the time in saturation from 0.9 VDD to VDD - Vt0, the second the
time in the linear region down to 0.1 VDD. We use it as follows:

* The falling output takes the pull-down stack's fit and the rising output the
  pull-up's, with Vtp0 negative.
* The data arc takes the fits with the data gate swept, and the enable arc those
  with the enable gate swept, because the enable arc switches the other device.
* C_L is the load index, which is ``total_output_net_capacitance`` and so already
  holds the Z capacitance (design review S1). Adding Z again would make the load of
  ebufn_1's lightest index 55% too large.
* Nothing corrects for the input slew, so the study shows how the error grows as
  the input slows down.
* The disable arc has no hand method.

The formula holds only for 0.1 VDD < Vt0 < 0.9 VDD, and the prediction fails outside
that range.

Results
-------

The figures below come from the fresh-clone CI run of commit a2bf570. The committed
reports (``reports/study_sky130hd_tt_025C_1v80.md`` and
``reports/study_sg13g2_typ_1p20V_25C.md``) name the commit that wrote them. Apart points
are left out of the relative figures.

===============  =======  =====  ======  ===============  =======  ==========
kit              points   apart  median  90th percentile  worst    within 20%
===============  =======  =====  ======  ===============  =======  ==========
sky130_fd_sc_hd  317      3      11.0%   35.2%            -71.6%   78.5%
sg13g2_stdcell   154      6      5.4%    32.4%            -79.7%   84.4%
===============  =======  =====  ======  ===============  =======  ==========

The closed form is good for a sharp input and falls away as the input slows, because
it assumes a step. Below 0.1 ns of input slew its median error is 9.3% (sky130_fd_sc_hd)
and 3.7% (sg13g2_stdcell), and 94% and 97% of the points lie within 20%. From 1 ns up
the medians are 24.2% and 13.4%, only a third and a half of the points lie within 20%,
and the worst points predict a fifth to a quarter of the real transition, since the
input still moves while the output switches. The enable arc of ebufn_8 is the weakest
case on sky130_fd_sc_hd (falling edge, median 24.2%). There an inner inverter drives the
gates of the eight output devices, so even a sharp input probably reaches them as a
ramp. That was reasoned from the netlist and not simulated apart. For sizing a pad
driver by hand, the closed form can be trusted within about 20% when the input slew is
below about 0.1 ns, and not at slow inputs.

The fits of one stack per kit, the pull-down with its data gate swept:

========================  =========================================  =======  =============
cell                      devices                                    Vt0 (V)  beta (mA/V^2)
========================  =========================================  =======  =============
sky130_fd_sc_hd__ebufn_1  1 x nfet_01v8, w = 0.65 um, l = 0.15 um    0.3238   0.1748
sg13g2_ebufn_2            1 x sg13_lv_nmos, w = 1.48 um, ng = 2      0.3203   0.8472
========================  =========================================  =======  =============

Stacks of the same devices fit nearly the same Vt0 (-0.5886 to -0.5944 V for the data
pull-ups of sky130_fd_sc_hd), and beta grows with the number of devices in parallel
(0.0949 mA/V^2 for ebufn_1's data pull-up, 0.7259 for ebufn_8's eight, whose enable
devices are 0.94 um wide against 1 um). Above VDD/2 velocity saturation makes the
current grow more slowly than the square law, and a line through the square root of
such a curve meets zero below the true threshold. The fitted Vt0 is therefore lower
than the models' own threshold. That follows from the shape of the curve and was not
compared with the models. On sg13g2 the pull-ups fit Vtp0 of -0.22 to -0.23 V.

The baseline gate held on every point: 640 of 640 delays and slews on sky130_fd_sc_hd,
the worst 0.71 of the bound (data rise slew of einvn_4 at 91.6 ps and 7.63 fF, -1.41 ps),
and 320 of 320 on sg13g2_stdcell, the worst 0.57 of the bound (data fall delay of
einvn_4 at 188.7 ps and 20.31 fF, -2.03 ps on 71.55 ps).

The study costs each kit 80 transients, two operating points and one DC sweep of 41
points. The sessions were timed with GNU time, each on one core. All but the first
sg13g2_stdcell figure ran while another session used the second core.

===============  =================  ==================  ======================
kit              before the study   with the study      with the mended grids
===============  =================  ==================  ======================
sky130_fd_sc_hd  332 s (d4e79d1)    412 s (62e9ba8)     590 s (a2bf570)
sg13g2_stdcell   167 s (42df47a)    204 s (62e9ba8)     287 s (a2bf570)
===============  =================  ==================  ======================

The sg13g2_stdcell figure before the study is the one of the design review's
sg13g2_stdcell section. The sky130_fd_sc_hd session's peak memory went from 93 MB to
150 MB, because the sweep circuit loads the models a second time. The fresh-clone CI
runs of a2bf570 and 9a63a77 took 18 min 11 s and 20 min 42 s on two cores, against
13 min 21 s before this change.
