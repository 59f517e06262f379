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
pitch in Magic's array, and the layout allowances. The noise, offset and area
limits and the THD test point are read from ``signoff/gmc_lpf.limits.toml``. The
tool writes three generated files, which are committed and must come out byte for
byte the same on a rebuild:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - file
     - contents
   * - ``design/gmc_lpf/sizing.json``
     - units, device sizes, the binding constraint, and the bias current, tail
       current and predicted fc at every sizing corner
   * - ``design/gmc_lpf/prediction.json``
     - every predicted figure at every sizing corner, the budgets, the block
       area and the figures of each unit count the search tried
   * - ``design/gmc_lpf/search.svg``
     - the plot of noise and area against the C2 count (below)

``--fc``, ``--q`` and ``--noise`` (uVrms) take the place of the design file's
figures. ``cowgm bias --process P --temp T --vdd V --res R --cap C`` prints the bias
current and the predicted fc of the committed sizing at any corner that has a card.

The sizing corners are the specification's tt, ss and ff and one more, ff at 85 C
and 1.98 V (``ff_hot``), where the systematic offset peaks. ``make models`` fits all
four cards (``cowgm fit --design design/gmc_lpf.toml``).

Procedure
---------

The search takes C2 = 1, 2, 3 ... units and stops at the first count that meets
every constraint at every corner. For each count:

1. The pair takes L = 8 um (the longest fitted) and the widest fitted W whose gate
   capacitance stays under a tenth of the smaller capacitor. The pair's gates load
   both integrating nodes, and a small share keeps Q close to the unit ratio.
2. The tails and the bias diode share one size, the narrowest fitted W at
   L = 8 um that keeps 3 sigma of fc from their threshold mismatch under 5 % at
   every corner. fc follows the geometric mean of the two tail currents, so
   ln fc moves by (kappa / VT)((dVt1 + dVt2) / 2 - dVt_diode).
3. The mirror is the fitted size with the least offset (the magnitude of the
   systematic part plus 3 sigma, at the worst corner) among those whose pole stays
   at 50 fc or above at every corner, at the tail currents the bias solve gives.
4. C1 is the count whose predicted Q at tt, parasitics and mirror doublet
   included, lies nearest the request. Without the parasitics C1 = C2 / Q^2.
5. At every corner the tail current is solved so that the predicted -3 dB point
   is the target, the bias current is rounded to four digits, and every figure is
   then predicted at the rounded bias.

The constraints are the noise under the noise limit over 1.3, the offset under the
offset limit over 1.3, the mirror pole at 50 fc, the realised Q within 2 % of the
request at tt, the 5 % fc spread from tail mismatch, and the area. The offset row
of the specification is a stretch row, so the sizer treats its constraint as a
goal. When no count inside the area meets a goal, the count inside the area that
comes nearest is taken and ``prediction.json`` says so in its notes. Any other
constraint that no count inside the area can meet stops the tool with the nearest
figure it could reach.

The prediction
--------------

The filter is solved as two nodes driven by two OTAs. Each OTA is the doublet::

    Gm(s) = Gm (1 + s / 2p) / (1 + s / p)       Gm = kappa Itail / 2 VT

with kappa of the pair at its own current and Vsb (its source is found from the
card with the gates at vdd/2), p = gm of the mirror pfet over the mirror node's
capacitance, and an output conductance go = gds of M2 plus gds of M4 at their
working Vds. The node ``n1`` carries C1, OTA1's output, OTA2's ``inp`` gate and a
wiring allowance of 10 fF, and ``vout`` carries C2, OTA2's output, the two ``inn``
gates and the same allowance. The mirror node carries the diode M3 (Cgg + Cdg, since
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

The area is the capacitor array of Magic's generator (box 21.86 x 20.40 um, pitch
23.06 x 22.00 um, read from ``magic::gencell`` arrays of 1 x 1, 2 x 1, 6 x 4 and 4 x 6
units of 20 um) in the shape that gives the smallest block, plus a row 30 um high
and at least 140 um wide for the two OTAs and the bias diode. In that shape each
column holds units of one bank, so a bank of n units takes ceil(n / rows) columns,
because the layout interleaves the banks by column. The drawn block is smaller than
the estimate (18,816 against 19,380 um2, "gmc_lpf").

Result
------

The committed sizing (``make views`` on 2026-12-24) is:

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
     - pfet W 3 L 7 um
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
     - 5.187
     - 7.003
     - 3.570
     - 5.990
   * - supply current (nA)
     - 15.7
     - 21.2
     - 10.8
     - 18.4
   * - fc (Hz)
     - 1000.0
     - 999.9
     - 1000.0
     - 1000.0
   * - Q
     - 0.704
     - 0.699
     - 0.710
     - 0.701
   * - output noise (uVrms)
     - 50.2
     - 54.5
     - 44.7
     - 57.0
   * - HD2 (dB)
     - -79.6
     - -80.1
     - -78.6
     - -80.6
   * - HD3 (dB)
     - -106.4
     - -109.7
     - -102.0
     - -109.3
   * - systematic offset (mV)
     - 0.23
     - 0.23
     - 0.10
     - 1.12
   * - offset sigma (mV)
     - 1.21
     - 1.34
     - 1.11
     - 1.34
   * - mirror pole over fc
     - 66.5
     - 82.9
     - 52.9
     - 76.5
   * - OTA gain
     - 222
     - 217
     - 226
     - 221
   * - 3 sigma fc from tail mismatch (%)
     - 2.8
     - 2.4
     - 3.6
     - 2.4

What binds
----------

Noise alone would stop the search at C1 = 7 and C2 = 3 units, where the worst
corner gives 96.4 uVrms against the 115.4 uVrms budget. The offset does not follow.
Its random part is set by the mirror, whose threshold mismatch reaches the input
scaled by the mirror's gm over the pair's, and the mirror pole caps the mirror's gate
area at the lowest-current corner (ff, -40 C, 3.6 nA), where the pole sits at
52.9 fc. More units mean more current, a larger mirror and less offset, but at
20 + 9 units the worst corner still gives 5.14 mV (systematic magnitude plus 3 sigma, at ff
85 C 1.98 V) against the 3.85 mV goal, and the next count, 22 + 10, does not fit the
area. So the area binds and the offset goal is unmet. By corner the prediction is
3.84 mV at tt (just inside the goal), 4.26 mV at ss, 3.44 mV at ff and 5.14 mV at ff
85 C 1.98 V. The specification's own offset row is judged on 40 mismatch samples at
tt against 5 mV, without the margin.

The search, from the same run:

.. image:: ../design/gmc_lpf/search.svg
   :alt: worst-corner output noise and block area against the C2 unit count

Asked for Q = 5, the sizer refuses: inside the area the nearest Q is 4.44 and the
lowest noise 139.4 uVrms, both at 1 + 29 units. Each OTA's finite gain (about 220)
damps the resonator, so C2 / C1 has to exceed Q^2 by about a third, and the
resonant peak lifts the noise over the budget. This is kept as two failing cases
(``miss:size_q_5`` and ``miss:against_ngspice_filter_sized_q5``). Q = 0.5 sizes to
18 + 4 units.

Agreement with ngspice
----------------------

``tests/test_against_ngspice.py`` checks each kind of predicted figure once against
ngspice. The filter runs use the xschem netlist of the committed schematic with an
ideal bias source and input, at the bias that ``prediction.json`` gives, and measure
the way the benches will. The figures below are from ``pytest -s -k filter`` on
2026-12-24, on the committed sizing.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - figure
     - tool
     - ngspice
     - difference
     - limit
   * - fc at tt
     - 1000.0 Hz
     - 1004.2 Hz
     - -0.41 %
     - 2 %
   * - fc at ss
     - 999.9 Hz
     - 1003.2 Hz
     - -0.33 %
     - 2 %
   * - Q at tt
     - 0.7038
     - 0.6981
     - +0.81 %
     - 2 %
   * - Q at ss
     - 0.6989
     - 0.6937
     - +0.76 %
     - 2 %
   * - output noise at tt, 1 Hz to 10 kHz
     - 50.22 uVrms
     - 51.57 uVrms
     - -2.62 %
     - 15 %
   * - HD2 at 20 mVpp, 100 Hz, tt
     - -79.57 dB
     - -78.52 dB
     - -1.05 dB
     - 3 dB
   * - HD3 at 20 mVpp, 100 Hz, tt
     - -106.40 dB
     - -107.52 dB
     - +1.12 dB
     - 3 dB
   * - Q of the sizing at Q = 0.5, tt
     - 0.5 asked
     - 0.4943
     - +1.15 %
     - 2 %
   * - Q of the sizing at Q = 0.707, tt
     - 0.707 asked
     - 0.6981
     - +1.27 %
     - 2 %
   * - Q of the sizing at Q = 5
     - refused
     - none
     - (miss)
     - 2 %
   * - supply current at tt (vdd plus bias)
     - 15.70 nA
     - 15.71 nA
     - -0.05 %
     - 5 %
   * - vout - vin at tt
     - 0.228 mV
     - 0.241 mV
     - -0.013 mV
     - 0.3 mV
   * - vout - vin at ff 85 C 1.98 V
     - 1.124 mV
     - 1.177 mV
     - -0.053 mV
     - 0.35 mV
   * - offset sigma at tt, 40 samples
     - 1.205 mV
     - 1.323 mV
     - -8.95 %
     - 30 %
   * - mirror pole at tt, at the tool's tail
     - 66.53 kHz
     - 66.36 kHz
     - +0.25 %
     - 10 %

The harmonics come from an FFT of exactly five periods after two settling
periods, at a 10 us step. Halving the input lowers HD2 by 6.02 dB and HD3 by
11.94 dB, so both are real distortion and not the simulator's floor. The
mirror-pole run gives the netlist the kit symbol's diffusion areas, because the
sizer counts the drain junctions on that node. The offset sigma of 40 samples has
about 11 % of sampling error of its own. The fc and Q of a schematic run sit a few
tenths of a per cent from the prediction, far inside the 10 % ``fc_prediction``
row, and the layout's wiring will move them further (the allowance is 10 fF a
node).

Bad input
---------

A cutoff, Q or noise budget that is not a positive number, a Q outside 0.5 to 5, a
kit the tool does not know (the tests use ``nokit``), a garbled or incomplete
design file, a missing card and a noise budget that no design inside the area can
meet all stop ``cowgm size`` with a message that names the problem and, where
there is one, the nearest feasible value (for example the lowest noise reachable
inside the area). The three files are written through temporary files after the
whole search has passed, so a refused run leaves the earlier ones in place.
