gmc_ota
=======

``gmc_ota`` is the five-transistor OTA that ``gmc_lpf`` uses twice. An nfet pair
(M1, M2) steers the tail current of M5 into a pfet mirror (M3, M4), so the output
is a current, Iout = Ib tanh(kappa Vd / 2 VT), with Gm = kappa Ib / 2 VT near
balance. The mirror's diode side faces ``inp``, so ``out`` rises with ``inp``. The
tail's gate is a port, and in the filter it comes from the block's bias diode.

We chose an nfet pair because the input common mode is vdd/2. A pfet pair would
need about 0.75 V of source-gate voltage plus the tail's saturation voltage above
vdd/2 at the slow, cold corner with 1.62 V, and that does not fit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - supply
     - ground and substrate
   * - inp, inn
     - input
     - pair gates
   * - out
     - output
     - current output, high impedance
   * - tail
     - input
     - gate of the tail mirror

Devices
-------

The sizes come from ``design/gmc_lpf/sizing.json``, which ``cowgm size`` writes for the
whole filter ("Sizing gmc_lpf" explains the choices). The schematic, the netlist and
the layout are all written from it.

.. list-table::
   :header-rows: 1

   * - device
     - nets (d g s b)
     - size (W / L, um)
     - chosen for
   * - M1, M2
     - mirror inp common vss, out inn common vss
     - nfet 16 / 8
     - flicker noise and matching, at a gate load under a tenth of C2
   * - M3, M4
     - mirror mirror vdd vdd, out mirror vdd vdd
     - pfet 4 / 6
     - least offset with the mirror pole at 50 fc or more at every corner
   * - M5
     - common tail vss vss
     - nfet 16 / 8
     - their share of 3 sigma of fc under 5 %

First look in ngspice
---------------------

``tests/test_ota_first_look.py`` sweeps the differential input at tt, 1.8 V and
27 C, with the tail mirrored from an ideal 2 nA into a diode of the tail's size and
the output held at vdd/2. It runs on two netlists: the schematic as xschem writes it
for LVS (devices only, without junction areas) and the extraction of the built
layout from ``signoff extract``, with junctions and wiring capacitance. The figures
below are from that test on the committed sizes, run with ``pytest -s`` on
2026-12-24.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
     - hand value
     - limit of the test
   * - tail current
     - 2.044 nA
     - 2.044 nA
     - 2 nA
     - 10 %
   * - Iout / tail at -300 mV and +300 mV
     - 0.9997, 1.0003
     - 0.9996, 1.0003
     - 1
     - 5 %
   * - Gm at balance
     - 28.90 nS
     - 28.90 nS
     - 27.46 nS (kappa 0.695)
     - 15 %
   * - -3 dB point of the mirror node, driven from the inputs
     - 45.43 kHz
     - 31.74 kHz
     - 35.97 kHz
     - 25 %, extracted only

The model card gives Gm = 28.97 nS at this tail (kappa 0.733 at the pair's own
density and Vsb), 0.2 % from the schematic. The hand value of the mirror pole takes
kappa 0.695 and Cgg = (1 - kappa) Cox W L for the pfet, where the card gives kappa
0.508 and Cgg 53 fF for a W 4 L 6 device at 1 nA. The two errors partly cancel, and
the extracted figure lands 12 % under the hand value. The sizer's own figure for
this node is 29.2 kHz at a 2.044 nA tail, with junctions and overlaps but no wiring.
Its comparison with a direct measurement of the node's impedance is in
``tests/test_against_ngspice.py`` (see "Sizing gmc_lpf"). The schematic's 45.43 kHz
is where the mirror node's response to the inputs falls by 3 dB. Without junction
areas in the LVS netlist it sits well above the extracted figure.

Layout
------

``cowgm layout design/gmc_lpf/sizing.json`` draws each device with Magic's generator
(``magic::gencell``, ``guard 1``), so every nfet sits in a p-tap ring and every pfet
in an n-well with an n-tap ring. The rings carry met1 on one side (``viagb`` for
nfets, ``viagt`` for pfets). klayout.db then places the devices in one row, M5, M1,
M2 and then M3, M4, with the nfets on a common bottom line and the pfets on a common
top line. The nfet rings' met1 joins into the vss rail below the row and the pfet
rings' into the vdd rail above it, so vss is the only net that taps the substrate.

Every other net runs on a met1 track in a channel above or below the row, on a
0.46 um grid, with wires 0.19 um wide. Each device terminal is reached by a met2
stub from a via placed on the device's own met1 strip. Gates of the nfets and the
pair's common node leave downwards, drains and the mirror's terminals upwards. On a
device shorter than about 0.5 um the gate's via would crowd the source and drain
stubs, so the gate strip is carried out past the source in met1 and the via sits
there. A gate strip that no wire reaches is widened to the met1 area rule. The
writer checks met1, met2 and via1 spacing before it writes the GDS, and a failed
run leaves the earlier GDS in place. Port labels sit on met1 in the top cell. The
same command then draws ``gmc_lpf`` around two instances of this cell ("gmc_lpf").

Sign-off
--------

``signoff run signoff/gmc_lpf.toml`` runs DRC (KLayout's deck and Magic's full
rules), LVS against the xschem netlist and extraction on ``gmc_ota``. A run on the
committed sizes (2026-12-24, mirror W 4 L 6) gave no DRC violation, LVS matched,
an area of 1047.6 um2 and 63.0 fF of wiring capacitance. The first hand-picked
sizes (pair 8 / 8, mirror 4 / 4, tail 4 / 8) gave 587.23 um2 and 45.1 fF.

The writer was also run on edited copies of the first sizing file, each rebuilt with
``make all`` and checked with ``signoff run signoff/gmc_lpf.toml --only drc,lvs``.
DRC and LVS passed for every one of them:

.. list-table::
   :header-rows: 1

   * - change from the first sizes
     - area (um2)
   * - pair W 5
     - 433.25
   * - every W 0.42 and every L 0.15 (the kit's minimum)
     - 83.98
   * - every W 40 and every L 20
     - 5150.8
   * - pair W 1, mirror W 30
     - 1643.1

Single changes of one role to the kit's minimum W or L, and an L of 0.3 um or 0.5 um
for each role, passed as well. These runs are not part of CI.

Review cases on the first sizes
-------------------------------

Each case was checked with the shortest ngspice run that shows it, one block at
one corner where that serves. Every deck reproduces its figures with
``ngspice -b tests/cases/review_<name>.sp`` from the repository root. A deck sets
only its corner and includes a body shared by its case
(``review_ota_offset_body.sp`` or ``review_bias_mismatch_body.sp``). The bodies
define the devices inside, with the sizes of the first OTA (pair nfet W 8 L 8,
mirror pfet W 4 L 4, tail nfet W 4 L 8, bias diode the tail's size). They use one
thread and the kit's combined library, whose ``ss`` and ``ff`` sections carry
nominal passives. That does not matter here, because no deck contains a resistor
or a capacitor. ``tests/test_review_cases.py`` runs every deck in CI and judges the
first OTA sizes against the specification's limits. A case that fails must have a
``miss:`` row in ``signoff/pending``, and a listed case that passes fails the test
until its row is removed.

The kit switches mismatch on with ``MC_MM_SWITCH``, which its ``tt_mm``, ``ss_mm``
and ``ff_mm`` sections set to 1 (``alterparam MC_MM_SWITCH=1`` followed by
``reset`` does the same in a running deck). Every ``nfet_01v8`` and ``pfet_01v8``
then draws a threshold shift of A_VT / sqrt(W L) times ``agauss(0, 1, 1)``, with
A_VT = 3.356 mV um for the nfet and 5.856 mV um for the pfet. The nfet's shift is
also scaled by the model's width and length factors, which come to 1.03 at W 4 L 8.
Note that ``agauss`` is drawn when the deck is parsed, so each sample is
``setseed N`` followed by ``mc_source`` or ``reset``. ``setseed`` refuses 0, so our
decks use seeds 1 to 40.

Bias diode and tail mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The claim was that 3 mV of threshold spread in the bias diode and in each tail
gives 7.7 % current error per device at gm/I of 25 /V. By sqrt(7.7^2 + 7.7^2 / 2)
that makes 3 sigma of fc 28 % against the 15 % window (850 Hz to 1150 Hz), and Q
would span 0.59 to 0.82 against 0.64 to 0.78. The kit's constant gives 0.61 mV for
a W 4 L 8 nfet, a fifth of what the case assumed.

The decks feed a diode-connected nfet from an ideal 2 nA and 4 nA and mirror it into
two tails of the same size, whose drains are held at 0.45 V, near the pair's common
node. Three sizes run side by side over 40 samples. The ratios r1 and r2 are each
tail's current over the reference. 3 sigma of fc is three times the spread of
sqrt(r1 r2), and the Q range is 0.707 (1 +/- 3 sigma) of sqrt(r1 / r2). The table
gives the 2 nA figures, and 4 nA comes within 0.2 points of each.

.. list-table::
   :header-rows: 1
   :widths: 12 12 9 15 13 10 15 24

   * - diode and tails
     - corner
     - gm/I (/V)
     - sigma of r1, r2
     - sigma of r1 / r2
     - 3 sigma fc
     - Q at 3 sigma
     - deck
   * - W 4 L 8
     - tt, 27 C
     - 25.4
     - 2.3 %, 2.2 %
     - 2.0 %
     - 6.1 %
     - 0.686 to 0.728
     - ``review_bias_mismatch.sp``
   * - W 8 L 8
     - tt, 27 C
     - 26.1
     - 1.6 %, 1.6 %
     - 1.6 %
     - 4.1 %
     - 0.690 to 0.724
     - ``review_bias_mismatch.sp``
   * - W 16 L 8
     - tt, 27 C
     - 26.4
     - 1.1 %, 1.2 %
     - 1.2 %
     - 2.9 %
     - 0.694 to 0.720
     - ``review_bias_mismatch.sp``
   * - W 4 L 8
     - ff, -40 C
     - 32.3
     - 2.9 %, 2.8 %
     - 2.5 %
     - 7.7 %
     - 0.681 to 0.733
     - ``review_bias_mismatch_ff_cold.sp``
   * - W 8 L 8
     - ff, -40 C
     - 33.2
     - 2.0 %, 2.1 %
     - 2.0 %
     - 5.3 %
     - 0.685 to 0.729
     - ``review_bias_mismatch_ff_cold.sp``
   * - W 16 L 8
     - ff, -40 C
     - 33.7
     - 1.4 %, 1.6 %
     - 1.6 %
     - 3.7 %
     - 0.690 to 0.724
     - ``review_bias_mismatch_ff_cold.sp``

The case's own formula, fed with a per-device error of sigma(r1 / r2) / sqrt(2),
gives 5.1 % (tt) and 6.5 % (ff, -40 C) for W 4 L 8. That agrees with the direct
figures as far as 40 samples can tell, since a sigma from 40 samples is good to
about 11 %. The mean of r1 and r2 lies between 0.994 and 1.018, depending on size
and corner, because the tails' drains sit at 0.45 V and the diode's at its own Vgs.
That error is common to both OTAs, so it moves fc and leaves Q alone, and the bias
solve must take it from the tail's V0 at its working Vds.

The claim did not hold. With the first sizes, mismatch alone takes 6.1 % (tt) to
7.7 % (ff, -40 C) of the 15 % fc window, and Q stays between 0.681 and 0.733.
Nothing fails, but we want mismatch to keep to about a third of the window (5 %)
and leave the rest for process and prediction. The cold corner sets the size,
because gm/I is highest there. W 16 L 8 meets 5 % with margin (3.7 %), while
W 8 L 8 sits on the edge (5.3 %).

``cowgm size`` now gives the bias diode and both tails one size whose 3 sigma of fc
stays within 5 % at every sizing corner, with gm/I from the card. It picks W 16 L 8
and predicts 3.6 % at ff, -40 C, against 3.7 % from the deck above. The ac bench on
40 samples at each corner is still to come and is on the pending list.

Systematic offset at ff, 85 C, 1.98 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The OTA balances when its output sits at vdd - Vsg of the mirror, so a follower
whose output is at vdd/2 carries a systematic offset of (vdd/2 - Vsg) / gain. The
claim was about 2 mV at the sign-off corners and (0.99 - 0.45) / 120 = 4.5 mV at
ff, 85 C, 1.98 V, a point that no corner or crossing covers, and about 6 mV with
3 sigma against 5 mV.

In the filter the dc output is vin plus OTA1's offset alone, and OTA1's output then
sits near vdd/2, so a unity-gain follower (inn tied to out, inp at vdd/2) is the
right one-block stand-in. Each deck runs the follower at a 2 nA tail from the bias
diode without mismatch, takes the gain from an open-loop copy held at the same
operating point (ac at 0.1 Hz), and then runs 40 mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 14 9 8 13 11 9 9 11 16

   * - corner
     - Vsg mirror
     - gain
     - (vdd/2 - Vsg) / gain
     - systematic offset
     - pair Vsb
     - sigma
     - abs(mean) + 3 sigma
     - deck
   * - tt, 27 C, 1.8 V
     - 0.758 V
     - 218
     - 0.65 mV
     - 0.64 mV
     - 0.47 V
     - 1.66 mV
     - 5.6 mV
     - ``review_ota_offset_tt.sp``
   * - ss, 85 C, 1.62 V
     - 0.648 V
     - 206
     - 0.79 mV
     - 0.77 mV
     - 0.45 V
     - 1.92 mV
     - 6.5 mV
     - ``review_ota_offset_ss_hot.sp``
   * - ff, -40 C, 1.98 V
     - 0.906 V
     - 227
     - 0.37 mV
     - 0.36 mV
     - 0.49 V
     - 1.36 mV
     - 4.4 mV
     - ``review_ota_offset_ff_cold.sp``
   * - ff, 85 C, 1.98 V
     - 0.627 V
     - 211
     - 1.72 mV
     - 1.65 mV
     - 0.62 V
     - 1.90 mV
     - 7.3 mV
     - ``review_ota_offset_ff_hot.sp``

The mechanism held. The systematic part peaks at ff, 85 C, 1.98 V (1.65 mV, twice
the ss figure), and the case's formula predicts it within 5 % at every corner once
the simulated Vsg and gain are used. The figures did not hold, because Vsg there is
0.63 V rather than 0.45 V and the gain is 211 rather than 120. The sign-off corners
give 0.36 mV to 0.77 mV rather than 2 mV.

The random part is larger than the case assumed. With the first sizes sigma is
1.4 mV to 1.9 mV. The pair's share by the kit's constant is 0.59 mV, so most of it
comes from the W 4 L 4 mirror. The first sizes therefore miss 5 mV at tt and ss as
well, and ff, 85 C, 1.98 V is the worst point, 0.8 mV above ss. The pair's sources
also sit at 0.62 V there, above the top of the fit's Vsb sweep (0.6 V), so the card
would have to extrapolate the pair's kappa at that point.

``cowgm fit`` now sweeps Vsb up to 0.8 V, and ``cowgm size`` holds the offset at
ff, 85 C, 1.98 V as well as at the sign-off corners. For the sized filter it
predicts a systematic offset of 1.12 mV there, and ngspice gives 1.18 mV. The
mirror still dominates the random part, and the sizer's goal of 3.85 mV is missed
at that point (5.14 mV, see "Sizing gmc_lpf"). The decks above keep the first
sizes, so their three misses stay listed.
