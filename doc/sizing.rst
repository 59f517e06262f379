Sizing gmc_lpf
==============

``gmc_lpf`` is two equal OTAs and two grounded MIM capacitors. OTA1 drives C1 on
node ``n1`` from ``vin - vout``, and OTA2 drives C2 on ``vout`` from ``n1 - vout``.
With equal transconductances Gm the filter is::

    H(s) = 1 / (1 + s C1 / Gm + s^2 C1 C2 / Gm^2)
    w0 = Gm / sqrt(C1 C2)          Q = sqrt(C2 / C1)

so the unit counts set Q and the tail current sets fc. ``cowgm size`` picks the
units, the sizes of the pair, mirror, tails and bias diode, and the bias current at
every sizing corner, and predicts the figures the benches will measure. Everything
it predicts comes from the model cards of ``cowgm fit`` ("Device model and model
cards") and from the kit's own mismatch coefficients.

Running it
----------

``make views`` runs::

    cowgm size design/gmc_lpf.toml --out design/gmc_lpf

``design/gmc_lpf.toml`` holds the cutoff, Q, the margins, the MIM unit and its
pitch in Magic's array, the capacitance that extraction adds to each unit, and the
layout allowances. The supply current, fc, noise, offset, Q and area rows and the
THD test point are read from ``signoff/gmc_lpf.limits.toml``. The tool writes three
generated files, which are committed and must come out byte for byte the same on a
rebuild:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - file
     - contents
   * - ``design/gmc_lpf/sizing.json``
     - units, device sizes, every constraint and goal with its bound, worst figure
       and corner, met or missed and whether it binds, and the bias current, tail
       current and both predicted fc (extracted and schematic) at every sizing corner
   * - ``design/gmc_lpf/prediction.json``
     - every predicted figure at every sizing corner, the budgets, the block
       area and the figures of each unit count the search tried
   * - ``design/gmc_lpf/search.svg``
     - the plot of noise and area against the C2 count (below)

``--fc``, ``--q`` and ``--noise`` (uVrms) take the place of the design file's
figures. Without ``--out`` the sizing goes to ``build/sizing``, so a designer's own
run never touches the committed views, which ``make views`` writes by naming them.
The sizer prints the unit counts searched and the candidate designs predicted on
stderr as it goes (``--quiet`` silences them), and ``--verbose`` prints the figures
of every count on stdout. With the committed cards and the 20,000 um2 area it sizes
fc from about 10 Hz to 10 kHz at Q 0.707 (runs of 2026-12-24 at 5, 10, 10k and
15k Hz). Below, the tail currents fall under the cards' fitted windows, and above,
no count meets the supply current, Q and fc spread together.

Paths inside a design file (``limits``, ``models``) and a sizing file
(``targets.design``) are taken from the project's root, the nearest folder above
the file that holds ``pyproject.toml``, or from the file's own folder outside a
project. The generated files name their sources the same way, so every command
gives the same output from any working folder. ``cowgm bias --process P --temp T --vdd V --res R --cap C`` prints the bias
current of the committed sizing at any corner that has a card, with the predicted fc
of the extracted layout (``fc_pred``, which the benches are given) and of the
schematic (``fc_pred_schematic``).

The sizing corners are the specification's tt, ss and ff and the five crossings
that ``signoff/gmc_lpf.toml`` also runs ("Characterisation"): ss -40 C 1.62 V with res
and cap high, ff 85 C 1.62 V with both low, ss 85 C 1.62 V with both low, ff -40 C
1.98 V with both high, and ff 85 C 1.98 V (``ff_hot``), where the systematic offset
peaks. ``make models`` fits all eight cards (``cowgm fit --design
design/gmc_lpf.toml``).

Procedure
---------

The search takes C2 = 1, 2, 3 ... units and stops at the first count that meets
every constraint at every corner. For each count:

1. The pair takes L = 8 um (the longest fitted) and the widest fitted W whose gate
   capacitance stays under a tenth of the smaller capacitor. The pair's gates load
   both integrating nodes, and a small share keeps Q close to the unit ratio.
2. The tails and the bias diode share one size, the narrowest fitted W at
   L = 8 um that keeps their share of the fc spread (below) under 5 % at every
   corner.
3. The mirror is the fitted size with the least offset (the magnitude of the
   systematic part plus 3 sigma, at the worst corner) among those whose pole stays
   at 50 fc or above at every corner, at the tail currents the bias solve gives.
4. C1 is the count whose predicted Q at tt, parasitics and mirror doublet
   included, lies nearest the request. Without the parasitics C1 = C2 / Q^2.
5. At every corner the tail current is solved so that the predicted -3 dB point
   of the extracted layout is the target, the bias current is rounded to four
   digits, and every figure is then predicted at the rounded bias.
6. When this design draws more supply current than its budget, the pair is tried
   again at each shorter fitted L (each at its widest W under the same gate-load
   share), with steps 2 to 5 redone, and the first pair that meets every row and
   rule is kept. A shorter pair loads the capacitors less and so needs less tail
   current, at the cost of offset and flicker noise. When no pair length brings a
   count under its current budget, larger counts are not tried, because more
   capacitance only takes more current.

Each constraint is judged at the corner where its figure is worst:

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - constraint
     - kind
     - bound
   * - supply current
     - row
     - ``supply_current`` over 1.2 (83.3 nA), vdd plus the bias reference
   * - noise
     - row
     - ``noise`` over 1.3 (115.4 uVrms)
   * - area
     - row
     - ``area`` (20,000 um2)
   * - mirror pole
     - rule
     - 50 fc or more
   * - Q
     - rule
     - within 2 % of the request, at tt only
   * - fc mismatch
     - rule
     - 3 sigma of fc from the tails and the bias diode under 5 %
   * - fc spread
     - rule
     - 3 sigma of fc from every device's mismatch under the ``fc`` row's window
       over 1.2 (15 % / 1.2 = 12.5 %)
   * - offset
     - goal
     - the magnitude of the systematic offset plus 3 sigma under ``offset`` over 1.3
       (3.85 mV)
   * - Q range
     - goal
     - Q inside the ``q`` row (0.64 to 0.78) at every corner

Rows and rules bind: a design that misses one is never kept. The offset and Q rows
of the specification are stretch rows, so the sizer treats them as goals, which a
design may miss only where no design that meets every row and rule comes nearer.
When no count meets the goals, the count nearest them (by the sum of each missed
goal's excess over its bound) is taken, ``prediction.json`` says so in its notes,
and the constraint that stops the next larger count binds. A request whose rows and
rules no count inside the area can meet stops the tool with the nearest figure
each one could reach (for example the lowest reachable supply current and its
unit counts).

``sizing.json`` lists every constraint with its kind, its bound, the worst figure
and its corner, whether it is met and whether it binds. ``cowgm size`` prints the
same table.

The prediction
--------------

The filter is solved as two nodes driven by two OTAs. Each OTA is the doublet::

    Gm(s) = Gm (1 + s / 2p) / (1 + s / p)       Gm = kappa Itail / 2 VT

with kappa of the pair at its own current and Vsb (its source is found from the
card with the gates at vdd/2), p = gm of the mirror pfet over the mirror node's
capacitance, and an output conductance go = gds of M2 plus gds of M4 at their
working Vds. The node ``n1`` carries C1, OTA1's output, OTA2's ``inp`` gate and a
wiring allowance of 10 fF, and ``vout`` carries C2, OTA2's output, the two ``inn``
gates and the same allowance. Each unit of C1 and C2 is the card's MIM unit plus
``extracted_added_f`` of the design file, the capacitance that Magic's extraction
adds beside the MIM device (below). The mirror node carries the diode M3 (Cgg + Cdg, since
its gate and drain share the node), M4's gate, the drain junctions of M3 and M1 at
their reverse voltages, and the gate-drain capacitance of M1 and M4. Junctions take
the kit symbol's diffusion geometry (0.29 um past the gate on each side). fc and Q are taken from H(jw) the way the ac bench
measures them: fc where the gain is 3 dB under the gain at 10 Hz, Q as the gain at
the -90 degree point over the gain at 10 Hz.

The output noise is the drain-current noise of the pair and mirror devices of both
OTAs (2 q Ids times the card's white factor, plus gm^2 Kf / (W L f^n)), the M1 and
M3 parts passed through the mirror pole, each OTA's sum injected at its output
node, and the result integrated from 1 Hz to 10 kHz. The tails and the bias diode
only move the common mode and are left out.

HD3 comes from the tanh of each pair at its differential input. HD2 comes from the
common mode, which the tanh does not show. The pair's source follows the common
mode by kappa, and that changes kappa through Vsb and the tail current through the
tail's V0, so Gm follows the input. Both harmonic currents are injected at the
OTA outputs and taken to ``vout`` at 2f and 3f.

The systematic offset comes from the unequal drain voltages of the two halves of
OTA1. M1 and M3 sit at the mirror node, vdd - Vsg, while M2 and M4 sit at the
output near vdd/2, so with the card's V0 of both devices::

    Vos = (VT / kappa) ln[ S_p(vdd - vout) S_n(vm - vs) / (S_p(Vsg) S_n(vout - vs)) ]

where S is the drain factor 1 - exp(-Vds/VT) + Vds/V0. The random part uses the
threshold mismatch of the kit's models (``sw_mm_vth0`` of each device type,
sigma = A / sqrt(W L)), with the mirror's share scaled by its gm over the pair's.
The nfet models multiply their draw by a size factor of 1.00 to 1.03 at the sizes
used here, which the sizer leaves out.

The supply current is the bias current plus both tails. Each tail copies the
diode, differing only in Vds (the pair's source against the diode's own Vgs).

The fc spread from mismatch starts from the ideal biquad. w0 goes as
sqrt(Gm1 Gm2) and Q as sqrt(Gm1 / Gm2), and the -3 dB point over w0 moves with Q by
S = d ln fc / d ln Q, so::

    d ln fc = (1 + S) / 2 d ln Gm1 + (1 - S) / 2 d ln Gm2

S is 1 at Q = 0.707, so there fc follows OTA1's Gm alone. Each tail copies the
one diode, so ln Gm of each OTA moves by (kappa / VT)(dVt of the diode - dVt of
its tail), with the diode's part common to both. A mirror whose ratio is off by e
leaves the pair unbalanced and moves its OTA's Gm by e / 2, where e has a sigma of
sqrt(2) (kappa_p / VT) A_p / sqrt(W L). The tails' and diode's share sizes them
(step 2), and the whole spread is the ``fc spread`` rule and the figure
``fc_mismatch_3sigma_pct`` of ``prediction.json``.

Extracted unit capacitance
--------------------------

Magic's extraction adds capacitance to every MIM unit beside the MIM device
itself: the met4 top plate over the unit's met3 plate, and its fringe. We measure
it on a small fixture rather than on the block, with::

    cowgm unitcap design/gmc_lpf.toml        (make unit-capacitance)

The command draws a 3 x 3 array of the design file's unit with the block's own
array code (columns C1 C2 C1, so the middle unit is surrounded and the outer
columns are edges), flattens it and extracts it with the steps of signoff's pex,
and divides the parasitic capacitance on each bank's net by its unit count. The
run of 2026-12-24 gave 38.94 fF a unit for the inner bank and 38.58 fF for the edge
bank, 0.9 % apart, and 38.70 fF over all nine units. Almost all of it is to vss
(the met3 plate), 0.5 to 0.9 fF a unit is to the substrate, and none is between
the banks, because each unit's vss strip shields its neighbour. The design file
stores ``extracted_added_f = 3.87e-14`` with the command in ``extracted_by``, and
``tests/test_extraction.py`` repeats the measurement and compares it with the
stored value within 2 %. The same test estimates the figure from the unit's
geometry and the coefficients of the kit's Magic tech file (met4 over met3 area
and fringe, and the fringe to the substrate), 40.7 fF, 5 % above Magic.

The bias is solved with the extracted unit, so ``fc_hz`` of ``prediction.json`` is
the target on the extracted layout. At the same bias the card's unit alone gives
``fc_schematic_hz``, the fc that a schematic simulation should show. The two differ
by the stored capacitance on each unit and by nothing else, about 4.7 % in fc.

Note that most of the 38.7 fF is Magic's met4-to-met3 area term under the whole top
plate. In silicon the capm plate lies between the two and is tied to the met4, so
that term is mostly shielded. Sign-off judges the extraction, so the sizer aims at
it, but a part on the bench may show fc up to about 4 % above the extracted figure,
inside the ``fc`` row's 15 %.

The area is the capacitor array of Magic's generator (box 21.86 x 20.40 um, pitch
23.06 x 22.00 um, read from ``magic::gencell`` arrays of 1 x 1, 2 x 1, 6 x 4 and 4 x 6
units of 20 um) in the shape that gives the smallest block, plus a row 30 um high
and at least 140 um wide for the two OTAs and the bias diode. In that shape each
column holds units of one bank, so a bank of n units takes ceil(n / rows) columns,
because the layout interleaves the banks by column. The drawn block is smaller than
the estimate (18,816 against 19,380 um2, "gmc_lpf").

Result
------

The committed sizing (``make views`` on 2026-12-24, with the supply current held,
the extracted unit and the mirror in the fc spread) is:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - part
     - size
   * - C1, C2
     - 20 and 9 units of ``cap_mim_m3_1``, 20 x 20 um, in a 6 x 5 array
   * - pair
     - nfet W 16 L 8 um
   * - mirror
     - pfet W 4 L 6 um (W 3 L 7 before the bias was solved on the extracted unit)
   * - tails and bias diode
     - nfet W 16 L 8 um
   * - block
     - 19,380 um2 predicted, against 20,000 um2

Its predicted figures, from ``design/gmc_lpf/prediction.json`` of that run:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - tt
     - ss
     - ff
     - ff 85 C 1.98 V
   * - bias current (nA)
     - 5.436
     - 7.303
     - 3.764
     - 6.278
   * - supply current (nA)
     - 16.45
     - 22.09
     - 11.37
     - 19.24
   * - fc, extracted / schematic (Hz)
     - 1000 / 1047
     - 1000 / 1042
     - 1000 / 1054
     - 1000 / 1047
   * - Q
     - 0.703
     - 0.698
     - 0.710
     - 0.701
   * - output noise (uVrms)
     - 49.2
     - 53.4
     - 43.6
     - 55.8
   * - HD2 (dB)
     - -79.6
     - -80.1
     - -78.7
     - -80.6
   * - HD3 (dB)
     - -106.4
     - -109.7
     - -102.0
     - -109.3
   * - systematic offset (mV)
     - 0.28
     - 0.29
     - 0.13
     - 1.18
   * - offset sigma (mV)
     - 1.17
     - 1.31
     - 1.06
     - 1.31
   * - mirror pole over fc
     - 65.6
     - 81.9
     - 51.7
     - 75.8
   * - OTA gain
     - 222
     - 217
     - 227
     - 221
   * - 3 sigma fc, tails and diode / all (%)
     - 3.3 / 5.6
     - 2.7 / 5.2
     - 4.2 / 6.7
     - 2.7 / 5.2

What binds
----------

Noise alone would stop the search at C1 = 7 and C2 = 3 units, where the worst
corner gives 94.4 uVrms against the 115.4 uVrms budget. The offset does not follow.
Its random part is set by the mirror, whose threshold mismatch reaches the input
scaled by the mirror's gm over the pair's, and the mirror pole caps the mirror's gate
area at the lowest-current corner (ff, -40 C, 3.8 nA), where the pole sits at
51.7 fc. More units mean more current, a larger mirror and less offset, but at
20 + 9 units the worst corner still gives 5.10 mV (systematic magnitude plus 3 sigma,
at ff 85 C 1.98 V) against the 3.85 mV goal, and the next count, 22 + 10, does not
fit the area. So the area binds and the offset goal is unmet. By corner the
prediction is 3.77 mV at tt, 4.22 mV at ss, 3.32 mV at ff and 5.10 mV at ff 85 C
1.98 V. The specification's own offset row is judged on 40 mismatch samples at tt
against 5 mV, without the margin. The supply current peaks at 22.1 nA (ss), a
quarter of its 83.3 nA budget.

The search, from the same run:

.. image:: ../design/gmc_lpf/search.svg
   :alt: worst-corner output noise and block area against the C2 unit count

At 10 kHz the supply current binds. ``cowgm size --fc 10000`` (2026-12-24) keeps
7 + 3 units, because 9 + 4 units draw 107.8 nA at ss even with the shortest pair
tried. At 7 + 3 units the L 8 pair draws 83.6 nA, just over the 83.3 nA budget,
and the pair steps down to W 7 L 7, which draws 82.9 nA at ss. The offset goal
is missed there by more (7.85 mV at ff 85 C), since the goal takes only what the
current leaves. Before the current was held, the same request kept 20 + 9 units
and predicted 171 nA at tt and 230 nA at ss.

Asked for Q = 5, the sizer refuses: inside the area the nearest Q is 4.23 and the
lowest noise 138.4 uVrms, both at 1 + 25 units (the largest count whose banks fit
whole columns inside the area). Each OTA's finite gain (about 220) damps the
resonator, so C2 / C1 has to exceed Q^2 by about a third, and the resonant peak
lifts the noise over the budget. This is kept as two failing cases
(``miss:size_q_5`` and ``miss:against_ngspice_filter_sized_q5``). Q = 0.5 sizes to
18 + 4 units.

Agreement with ngspice
----------------------

``tests/test_against_ngspice.py`` checks each kind of predicted figure once against
ngspice. The filter runs use the xschem netlist of the committed schematic with an
ideal bias source and input, at the bias that ``prediction.json`` gives, and measure
the way the benches will. A schematic has no extracted capacitance, so fc and Q are
held to the tool's schematic figures (``fc_schematic_hz``, ``q_schematic``). The
figures below are from ``pytest -s -k filter`` on 2026-12-24, on the committed
sizing.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - figure
     - tool
     - ngspice
     - difference
     - limit
   * - fc at tt, schematic
     - 1047 Hz
     - 1051.7 Hz
     - -0.45 %
     - 2 %
   * - fc at ss, schematic
     - 1042 Hz
     - 1045.5 Hz
     - -0.34 %
     - 2 %
   * - Q at tt, schematic
     - 0.7046
     - 0.6989
     - +0.82 %
     - 2 %
   * - Q at ss, schematic
     - 0.6995
     - 0.6942
     - +0.76 %
     - 2 %
   * - output noise at tt, 1 Hz to 10 kHz
     - 49.16 uVrms
     - 51.48 uVrms
     - -4.51 %
     - 15 %
   * - HD2 at 20 mVpp, 100 Hz, tt
     - -79.58 dB
     - -78.92 dB
     - -0.66 dB
     - 3 dB
   * - HD3 at 20 mVpp, 100 Hz, tt
     - -106.40 dB
     - -108.76 dB
     - +2.36 dB
     - 3 dB
   * - Q of the sizing at Q = 0.5, tt
     - 0.5 asked
     - 0.4951
     - +0.99 %
     - 2 %
   * - Q of the sizing at Q = 0.707, tt
     - 0.707 asked
     - 0.6989
     - +1.16 %
     - 2 %
   * - Q of the sizing at Q = 5
     - refused
     - none
     - (miss)
     - 2 %
   * - supply current at tt (vdd plus bias)
     - 16.45 nA
     - 16.458 nA
     - -0.05 %
     - 5 %
   * - supply current from the op bench at tt
     - 16.45 nA
     - 16.458 nA
     - -0.05 %
     - 5 %
   * - supply current from the op bench at ss
     - 22.09 nA
     - 22.102 nA
     - -0.05 %
     - 5 %
   * - vout - vin at tt
     - 0.276 mV
     - 0.291 mV
     - -0.015 mV
     - 0.3 mV
   * - vout - vin at ff 85 C 1.98 V
     - 1.176 mV
     - 1.232 mV
     - -0.056 mV
     - 0.37 mV
   * - offset sigma at tt, 40 samples
     - 1.166 mV
     - 1.280 mV
     - -8.91 %
     - 30 %
   * - 3 sigma of fc at tt, 40 samples
     - 5.62 %
     - 6.09 %
     - -7.72 %
     - 25 %
   * - mirror pole at tt, at the tool's tail
     - 65.63 kHz
     - 65.45 kHz
     - +0.27 %
     - 10 %

The harmonics come from an FFT of exactly five periods after two settling
periods, at a 10 us step. Halving the input lowers HD2 by 6.02 dB and HD3 by
12.09 dB, so both are real distortion and not the simulator's floor. HD3 is
2.36 dB off, against 1.12 dB with the earlier W 3 L 7 mirror. The tool takes HD3
from the pair's tanh alone, so it does not follow the change of mirror, and this
comparison has the least room of the set. The op bench runs ``benches/run op`` on the schematic as signoff starts
it, with a header of the corner's models. The mirror-pole run gives the netlist
the kit symbol's diffusion areas, because the sizer counts the drain junctions on
that node. A sigma of 40 samples has about 11 % of sampling error of its own. The
capacitance that extraction adds is checked apart from these runs, against a
fixture's extraction and a geometry estimate in ``tests/test_extraction.py``, and
on the block by the ``fc_prediction_goal`` row of signoff's spec check.

Bad input
---------

A cutoff, Q or noise budget that is not a positive number, a Q outside 0.5 to 5, a
cutoff whose tail current falls outside the cards' fitted windows, a kit the tool
does not know (the tests use ``nokit``), a garbled or incomplete design file (an
unknown key is named as such), a missing card, an output that is a file or cannot
be made, and a budget that no design inside the area can meet all stop
``cowgm size`` with one line that names the problem and, where there is one, the
nearest feasible value (for example the lowest noise reachable inside the area).
The output folder is checked before the search starts. Ctrl-C ends the command
with one line and exit code 130, and SIGTERM with exit code 143. The three files are written through temporary files after the
whole search has passed, so a refused run leaves the earlier ones in place.
