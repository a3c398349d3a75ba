The study and its hand methods
==============================

The study asks how far a hand calculation of a three-state driver's timing can be
trusted. Every kit's characterise session draws points off its own grid, simulates
them directly beside the grid, and sweeps and ramps the devices of each cell's output
stacks. ``uxtri study`` then fits three hand methods on a few grid points of the same
session, sets each method's prediction against the direct run at every study point,
plays every method back in ngspice, and writes ``reports/study_KIT_CORNER.md`` with a
histogram per method in ``reports/plots/``. The written Liberty tables go through the
same comparison as the study's baseline, and that row is an accuracy gate. The hand
methods themselves are held to no accuracy bound, because their error is what the
study measures.

=============================  =============================================  =====================
method                         reference                                      predicts
=============================  =============================================  =====================
closed form                    "Operating speed", 6.1.4                       10% to 90% transition
closed form, back-fitted       the same, times k ("What's next?")             10% to 90% transition
load line                      "Try to use a BSIM Model ...", "Linear Fit"    50% delay
load line with slew term       ours, not in the references                    50% delay
switching charge               "VLSI Performance Metric ...", section V       50% delay
switching charge, back-fitted  the same, times k                              50% delay
=============================  =============================================  =====================

Study points
------------

For every cell, arc (data and enable) and output edge, 20 points are drawn
log-uniformly inside the cell's grid, from the seed of ``cells/KIT.toml``. A point
within 2% of a grid value on both axes is drawn again, up to 100 times, and the
session fails when the grid leaves nothing else to draw. The fixtures of one
transient share one input edge, so each step draws one slew for every cell and then
one load per cell. When that slew lies within 2% of a grid slew, only the load is
drawn again. A kit therefore gets 80 study transients per corner: 20 for each of
the data rise, data fall, enable rise and enable fall steps.

Each point is simulated as the grid is (the same fixture, window and input edge, the
row of the library's driver waveform nearest the drawn slew, scaled to it), and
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

Charge runs
-----------

The same circuit holds a second copy of every stack for the charge runs of
"VLSI Performance Metric Based on Minimum TCAD Simulations", Table I. Each copy has
its own sources on the switching gate, on the other gate and on the Z end, and the
charges are the integrals of those sources' currents. For the stack and gate that
switch, one transient of 13 ns with ramps of 1 ns runs, in order:

* run 3a, the switching gate from off to on with Z at the stack's own rail and the
  other gate on (``Q_G,on`` and ``Q_D,on``), and back,
* run 3b, Z from its own rail to the other with the switching gate off
  (``Q_G,off`` and ``Q_D,off``), and back,
* the other gate off as well, then Z from its own rail to the other with both
  gates off.

Runs 1 and 2 are the sweep's last and first points. The session repeats the charge
runs with ramps of 2 ns, and the switching charge of every edge must come out within
1% of the one used, which shows that the ramps are slow enough to be quasi-static.

Fit set
-------

Every method is fitted per cell, arc and output edge on grid points that the session
has already simulated. Each grid step measures the 10% to 90% transition beside the
delay and the table slew, so each method is fitted to the figure it predicts (design
review M2). The fit set is three points: the grid slew nearest the geometric mean of
the first and last slew (0.17 ns on sky130_fd_sc_hd and 0.3 ns on sg13g2_stdcell), at
the lowest load, the load nearest the geometric mean of the lowest and highest, and the
highest. The line with a slew term takes the same three loads at the first and the
last slew. No study point lies within 2% of a grid point on both axes, so none is a
fit point, and every report lists the fit set.

The line and the switching charge take the external capacitor as C_load, the index
less the written Z capacitance, because that is what the session simulated beside the
cell's own Z. The closed form takes the whole index as C_L, since its stage has no
capacitance of its own.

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

The formula needs 0.1 VDD <= Vt0 < 0.9 VDD. A fit with a lower threshold leaves the
device linear already at the 90% point, so there is no saturated part, and we take the
linear region's integral over the whole edge instead:

.. math::

   t_f = \frac{C_L}{\beta_n (V_{DD} - V_{tn0})}
         \ln\frac{0.9 V_{DD} \left(2 (V_{DD} - V_{tn0}) - 0.1 V_{DD}\right)}
                   {0.1 V_{DD} \left(2 (V_{DD} - V_{tn0}) - 0.9 V_{DD}\right)}

It meets the slides' form at Vt0 = 0.1 VDD. The case occurs at the fast corner of
sg13g2_stdcell, where the pull-ups fitted with their enable gate swept give
\|Vtp0\| = 0.114 V against 0.1 VDD = 0.132 V. A threshold at or below zero, or at or
above 0.9 VDD, fails the fit.

The slides fit a constant to simulation before they trust an equation ("What's
next?"), so the back-fitted closed form multiplies the prediction by
``k = sum(p d) / sum(p^2)``, fitted over the three points of the fit set (p predicted,
d the direct transition).

Load line
---------

The "Linear Fit" slide puts a straight line through the delay against the load,
``t = R (C_int + C_load)``. We fit it by least squares to the 50% delays of the fit
set, so R is the slope in kohm and C_int the intercept over R in fF. A fit with R of
zero or below fails that cell's method by name, and so do fewer than three points or a
single load. The line holds the input slew of its fit set in C_int, so it can only be
right near that slew.

Our own variant adds a slew term, ``t = R (C_int + C_load) + s S_in``, fitted by least
squares to six grid points (the fit set's loads at the first and last slew). It is not
in the references and is labelled as ours in every report.

Switching charge
----------------

Section V of "VLSI Performance Metric Based on Minimum TCAD Simulations" gives the
charge that switching one transistor moves, equation (1), an effective load, equation
(2), and a delay:

.. math::

   Q_{sw} = Q_{G,on} - Q_{G,off} + Q_{D,off} - Q_{D,on}, \qquad
   C_L = \frac{Q_{sw}}{V_{DD}} + C_{load}, \qquad
   t_d = \frac{V_{DD} C_L}{I_{on} - I_{off}}

We map the paper's single transistor onto the cell's output stage as follows:

* The switching stack is the one that turns on, the pull-down for a falling output
  and the pull-up for a rising one, and its switching gate is the arc's own (data or
  enable). Its Z end plays the paper's drain. The charges of a p stack are turned to
  the n sense before equation (1).
* The opposite stack swings with Z as well, and its Z-end charge must pass through the
  switching stack. For a data edge it goes from on at its own rail to off at the far
  one (run 3b less run 3a of its data gate), and for an enable edge it is off at both
  ends (its run with both gates off). That charge is added to Q_sw.
* I_on is the switching stack's current with both gates on and VDD across it (run 1),
  and I_off the opposite stack's with its switching gate off (run 2), both from the
  sweeps.
* C_load is the external capacitor, as for the line. The paper's interconnect term
  c_M L_M is that capacitor here.

Note that t_d, as the paper writes it, is the time to move the whole swing at a
constant I_on. The 50% delay sees about half the swing at a current that is falling
as the output moves, so t_d is expected to read high by up to a factor of 2 against it,
and it ignores the input slew altogether. The study reports t_d as defined, and the
back-fitted variant (``k`` as for the closed form, fitted on the 50% delays of the fit
set) shows what one constant recovers. We keep the gate charge of the switching gate in
Q_sw, as equation (1) does, although in a cell it is drawn from the inner driver and not
from the output node. Dropping it would take 34% to 42% off Q_sw on both kits (every cell
and edge in the charge runs of the study runs below) and would no longer be the
paper's model.

Playback in ngspice
-------------------

The fitted methods are models that neither OpenSTA nor Yosys reads, so ``uxtri study``
plays each of them back in ngspice as a second simulation of the figure it reports
(``decks/playback.sp``), one transient per study point and cell. The fits are made from
the session's results, so the playback cannot run inside the session. It runs as a
second ngspice batch of its own (one process, one thread) in
``build/runs/KIT/CORNER/playback/``, beside the session's run folder. The playbacks
keep their steps, where the session's edges take the kit buffer's shape, because each
formula is defined from a step: the load line's R / ln 2 into C crosses 50% after R C
ln 2 from a step, and much later behind a buffer edge (design review D3).

* The closed form is a level-1 device with the fitted Vt0 and KP = beta at W = L, no
  channel-length modulation and TNOM at the session's temperature (level 1 scales KP
  and VTO away from TNOM), discharging or charging C_L from a step on its gate,
  measured from 10% to 90%.
* The load line is a step through R / ln 2 into C_int + C_load, measured at 50%. The
  line with a slew term often has C_int below -C_load, where no capacitor could stand
  for it, so its step comes R C_int + s S_in late and charges C_load alone.
* The switching charge is a constant current I_on - I_off moving C_L across the whole
  swing, measured at the far rail.
* A back-fitted variant multiplies the playback's capacitor by its k.

At every study point the playback must equal the formula within 1%, or the study fails.
The level-1 device's current at ``|Vgs| = |Vds| = VDD`` must also lie within 20% of the
swept stack's own current there, which a halved beta (the other square-law convention)
or the other stack's fit would miss (design review M3). The report sets playback,
formula and transistor run side by side for the point of each method furthest from
its formula.

Checks of the device runs
-------------------------

Two second simulations hold the device runs. The Z-end charge of run 3b of a stack
with its enable gate off and its data gate on, plus that of the opposite stack with
both gates off, over VDD, must lie within 5% of the Z capacitance that the session
measured by charge with the driver off and A at the level that turns the same data
device on (design review M1). The switching charge of ramps twice as long must lie
within 1%, as above. A miss of these checks or of the level-1 current fails the study,
unless it stands in ``signoff/pending`` under its key
(``uxtri:CHECK:KIT/CORNER/CELL/ITEM``) with its measured figure and reason.

Results
-------

The figures below come from the corner runs of this change: ``uxtri characterise``,
``study`` and ``between`` at every corner at commit 921498e (the slow corner of
sky130_fd_sc_hd again after its grid gained two slews), and the committed reports
(``reports/study_KIT_CORNER.md``) name the commit that wrote them. Apart points are left
out of the relative figures. The answer is the input slew below which at least 90% of a
method's points lie within 20%, with the number of points it rests on. An answer that
rests on a handful of the fastest points says only that the method holds at the very
fastest inputs and nowhere above them.

sky130_fd_sc_hd, 317 points and 3 apart per row at tt_025C_1v80 and ss_100C_1v60, 314
and 6 at ff_n40C_1v95:

================  ==============================  =======  ===============  ========  ==========  ================
corner            method                          median   90th percentile  worst     within 20%  answer
================  ==============================  =======  ===============  ========  ==========  ================
tt_025C_1v80      closed form                     11.0%    35.3%            -71.6%    78.5%       385.6 ps (240)
                  closed form, back-fitted        4.2%     32.2%            -71.3%    79.5%       245.0 ps (212)
                  load line                       20.7%    57.6%            +134.0%   49.2%       none
                  load line with slew term        15.1%    75.7%            -410.8%   59.9%       none
                  switching charge                53.5%    89.1%            +162.1%   20.2%       none
                  switching charge, back-fitted   23.5%    73.0%            -94.3%    47.0%       none
ss_100C_1v60      closed form                     9.3%     39.9%            -76.8%    79.5%       585.4 ps (232)
                  closed form, back-fitted        2.9%     31.9%            -77.1%    80.8%       490.7 ps (220)
                  load line                       20.0%    67.5%            +126.4%   50.2%       none
                  load line with slew term        19.7%    152.2%           -875.8%   51.1%       none
                  switching charge                55.2%    89.9%            +150.9%   20.5%       none
                  switching charge, back-fitted   29.8%    75.7%            -97.3%    43.2%       none
ff_n40C_1v95      closed form                     14.3%    39.1%            -80.0%    72.0%       none
                  closed form, back-fitted        3.5%     36.9%            -79.1%    77.4%       139.8 ps (172)
                  load line                       17.9%    58.2%            +137.7%   54.1%       none
                  load line with slew term        14.9%    92.0%            -675.4%   61.1%       none
                  switching charge                50.8%    84.9%            +160.1%   19.7%       none
                  switching charge, back-fitted   18.2%    69.2%            -95.2%    51.3%       none
================  ==============================  =======  ===============  ========  ==========  ================

sg13g2_stdcell, 154 points and 6 apart per row at typ_1p20V_25C, 159 and 1 at
slow_1p08V_125C, 150 and 10 at fast_1p32V_m40C:

================  ==============================  =======  ===============  ========  ==========  ================
corner            method                          median   90th percentile  worst     within 20%  answer
================  ==============================  =======  ===============  ========  ==========  ================
typ_1p20V_25C     closed form                     5.4%     32.4%            -79.7%    84.4%       904.7 ps (130)
                  closed form, back-fitted        1.5%     33.0%            -80.8%    83.8%       904.7 ps (130)
                  load line                       15.5%    52.2%            +136.2%   60.4%       none
                  load line with slew term        18.0%    108.4%           -247.6%   53.9%       28.8 ps (10)
                  switching charge                44.5%    78.5%            +89.7%    18.8%       24.0 ps (2)
                  switching charge, back-fitted   23.8%    64.1%            -87.4%    45.5%       none
slow_1p08V_125C   closed form                     5.6%     26.2%            -84.3%    86.8%       1597.2 ps (142)
                  closed form, back-fitted        1.9%     30.5%            -85.2%    87.4%       1639.4 ps (144)
                  load line                       14.9%    47.9%            +110.0%   62.9%       none
                  load line with slew term        13.3%    68.1%            -152.3%   60.4%       28.8 ps (10)
                  switching charge                50.9%    83.0%            +92.4%    18.2%       24.0 ps (2)
                  switching charge, back-fitted   19.8%    67.9%            -86.1%    50.3%       none
fast_1p32V_m40C   closed form                     6.5%     35.8%            -83.4%    82.7%       238.6 ps (82)
                  closed form, back-fitted        2.3%     37.9%            -84.4%    81.3%       238.6 ps (82)
                  load line                       17.2%    49.5%            +161.2%   56.7%       none
                  load line with slew term        23.6%    163.3%           -371.2%   43.3%       none
                  switching charge                38.1%    77.5%            +87.7%    22.0%       none
                  switching charge, back-fitted   25.5%    62.6%            -84.9%    41.3%       31.9 ps (10)
================  ==============================  =======  ===============  ========  ==========  ================

From the typical corner to the slow one and on to the fast one:

* The closed form keeps its median (11.0%, 9.3% and 14.3% on sky130_fd_sc_hd, 5.4%,
  5.6% and 6.5% on sg13g2_stdcell), but its answer moves with the speed of the cells. A
  slow cell sees a given input slew as sharper, so the answer rises at the slow corners
  (385.6 to 585.4 ps, 904.7 to 1597.2 ps) and falls at the fast ones (none on
  sky130_fd_sc_hd, where even the fastest points stay short of 90%, and 238.6 ps).
  Back-fitting keeps the median at 1.5% to 4.2% at every corner.
* The load line stays between 15% and 21% in median at every corner, and the slew line
  between 13% and 24%, with no answer on either kit. Its worst point grows at the slow
  corner of sky130_fd_sc_hd (-875.8%), whose slews reach 5 ns.
* The switching charge stays between 38% and 55% in median and holds nowhere, at every
  corner. Back-fitting brings it to 18% to 30%.

The breakdowns below by input slew were worked out at the typical corners from the study
runs of the methods change (``make characterise`` at commit c1ded53 and ``make reports``
at 5de85d8), and were not repeated at the other corners.

Each method fails in its own way, and the breakdown by input slew in the reports shows
where:

* The closed form is good for a sharp input and falls away as the input slows,
  because it assumes a step. Below 0.1 ns of input slew its median error is 9.3%
  (sky130_fd_sc_hd) and 3.7% (sg13g2_stdcell), with 94% and 97% of the points within
  20%. From 1 ns up the medians are 24.2% and 13.4%. Back-fitting (k from 0.92 to
  1.22) takes the fast-input median down to 2.6% and 3.0% and does not help slow
  inputs.
* The load line holds near the slew it was fitted at (0.1 to 0.3 ns: median 7.3% and
  6.9%, 84% and 81% within 20%) and nowhere else. Below 0.1 ns it reads 22% and 33% high
  and from 1 ns up 55% and 33% low (signed medians, worked out from the study data of
  the same runs), because C_int carries the fit slew's share of the delay. Our slew
  term does not mend it. A delay that is linear in the slew between 0.01 and 1.5 ns is
  far from the real one, so the six-point fit misses at the fast end by up to -410%,
  and it is best only from 1 ns up (medians 8.5% and 7.2%).
* The switching charge reads high at sharp inputs, as expected of a time that moves the
  whole swing at I_on (+72% and +65% below 0.1 ns, signed medians as above), and it
  cannot see the input slew, so it falls as the input slows (-33% and -8% from 1 ns up).
  Its back-fitted constant comes out at 0.55 to 0.94, and at 0.55 to 0.62 on 18 of the
  24 edges. It puts 76% (sky130_fd_sc_hd) of the points below 0.1 ns within 20%.

For the team sizing a pad-side buffer by hand, the answer of these runs is:

* For the output transition, use the closed form with the fitted Vt0 and beta of the
  cell's own stack at the corner being sized. At the slow corners, where a pad-side
  driver is sized, trust it within about 20% while the input slew stays below 0.59 ns
  (sky130_fd_sc_hd, ss_100C_1v60) or 1.6 ns (sg13g2_stdcell, slow_1p08V_125C). At the
  typical corners the limits are 0.39 and 0.90 ns, and at the fast corners 0.24 ns on
  sg13g2_stdcell and none on sky130_fd_sc_hd. One constant fitted on three points of the
  same cell brings the median to 1.5% to 4.2% at every corner.
* For the delay, none of the three hand methods holds within 20% over the whole slew
  range of the tables on either kit. The load line is the one to use near the input
  slew it was fitted at, and it must be fitted again for another slew. The switching
  charge as the paper defines it overstates the delay at sharp inputs by about two
  thirds, and its own authors call it not very accurate and offer it for following
  tendencies in optimisation ("VLSI Performance Metric ...", section V).
* For anything that is signed off, use the Liberty tables, which held every study point
  within 5% or 2 ps.

The fits of one cell per kit, its data arc's falling edge:

==============================  =========================  =====================
figure                          sky130_fd_sc_hd__ebufn_1   sg13g2_ebufn_2
==============================  =========================  =====================
Vt0, beta (pull-down, data)     0.3238 V, 0.1748 mA/V^2    0.3203 V, 0.8472 mA/V^2
k of the closed form            0.915                      0.946
R, C_int of the load line       5.412 kohm, 23.83 fF       2.035 kohm, 73.18 fF
R, C_int, s of the slew line    5.506 kohm, 9.93 fF, 0.24  2.048 kohm, 26.99 fF, 0.11
Q_sw / VDD against Z            2.500 fF against 1.552 fF  8.180 fF against 5.470 fF
I_on, I_off                     176.0 uA, 3.3 pA           307.1 uA, 92.1 pA
k of the switching charge       0.700                      0.585
==============================  =========================  =====================

Stacks of the same devices fit nearly the same Vt0 (-0.5886 to -0.5944 V for the data
pull-ups of sky130_fd_sc_hd), and beta grows with the number of devices in parallel
(0.0949 mA/V^2 for ebufn_1's data pull-up, 0.7259 for ebufn_8's eight). Above VDD/2
velocity saturation makes the current grow more slowly than the square law, and a line
through the square root of such a curve meets zero below the true threshold (reasoned
from the shape of the curve, as the fitted Vt0 was not compared with the models' own)
and reads high at VDD. The level-1 playback device shows by how much: in the corner runs
every data-swept fit draws 5% to 11% more than its stack at ``|Vgs| = |Vds| = VDD``, and
every enable-swept fit 14% to 22% more. Past the 20% of the playback check are the
enable-swept pull-ups of all four sky130_fd_sc_hd cells at tt_025C_1v80 (21.8% to
22.4%), ff_n40C_1v95 (21.4% to 22.2%) and ss_100C_1v60 (20.2% to 20.9%), and at
ss_100C_1v60 the enable-swept pull-downs too (21.7%). They stand in ``signoff/pending``
by name.

The device runs held their second simulations but three. The Z-end charges matched the
Z capacitance of the same side state within 0.9% to 4.9% at every corner, and the
switching charges of 2 ns ramps those of 1 ns within 0.05% (data edges) and 1.0%
(enable edges). The exceptions stand in ``signoff/pending``. sg13g2_ebufn_2's pull-up at
typ_1p20V_25C gives 5.193 fF against 5.470 fF (-5.1%). The cell's own charge over swing
is 5.72 fF rising and 5.22 fF falling there, because the pull-up's inner node follows Z
down only to about the threshold and then holds, and the run from VDD to 0 matches the
falling figure within 0.6%. The enable edges move most between ramps for a like reason:
their opposite stack is off at both ends, and its inner node floats. At
slow_1p08V_125C the enable rise of both sg13g2_stdcell cells moves by 1.05% and 1.01%.
Several margins are thin: the Z-end charges of sky130_fd_sc_hd__ebufn_1 at ss_100C_1v60
and of sg13g2_ebufn_2 at slow_1p08V_125C lie at -4.9%.

Every playback equalled its formula within 1% at every corner (1920 figures per
sky130_fd_sc_hd corner, 960 per sg13g2_stdcell corner). A slew-line figure at
ss_100C_1v60 of 0.042 ps (sky130_fd_sc_hd__ebufn_1's enable rise at 213.5 ps and 5.89
fF), the sum of a step 109 ps early and a charging time of 109 ps, could not be resolved
to 1% of itself, so the slew line is held to 1% of the longer of
its sum and R C_load. The baseline gate held on every point, with the worst at 0.72,
0.54 and 0.65 of the bound on sky130_fd_sc_hd (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95)
and 0.57, 0.57 and 0.84 on sg13g2_stdcell (typ_1p20V_25C, slow_1p08V_125C,
fast_1p32V_m40C).

The study costs each corner 80 transients, two operating points and one DC sweep of 41
points, and the methods add two charge transients of 13 and 26 ns on the stack copies
and one 10% to 90% measurement per grid edge, with no added transient. ``uxtri study``
with its playback took 8 to 22 s per corner in the corner runs. The sessions' times at
every corner are in the run-time table of ``doc/design_review.rst`` (section "The
corners").
