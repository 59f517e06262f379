ptat_bias
=========

``ptat_bias`` is a current reference whose output is proportional to absolute
temperature, 5 nA at 27 C. A gm-C filter biased from it keeps Gm = kappa I / (2 VT)
steady over temperature, because the current follows VT. Two vertical pnp, Q1 of one
``sky130_fd_pr__pnp_05v5_W3p40L3p40`` unit and Q2 of eight, take equal currents from
two pfet sources P1 and P2. R, a chain of ``sky130_fd_pr__res_xhigh_po_0p35`` segments,
sits between P2's drain and Q2's emitter. An nfet-input amplifier drives the pfet gate
line ``pg`` until P1's drain and the top of R sit at one voltage, so R carries the
difference of the two emitter-base voltages:

    I = n VT ln 8 / R

where n is the pnp's emission coefficient (1.03 in the cards). The output mirror is a
base leg and four binary-weighted legs, each switched onto ``iout`` by an nfet under
``trim[3:0]``. A start-up pulls ``pg`` down whenever the core carries no current, at
power-up or at any later time, and draws only a small standing current once the core
runs. The core stays purely PTAT, with no VBE / R' branch (finding R3 below).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - port
     - direction
     - description
   * - ``vdd``
     - supply
     - 1.62 V to 1.98 V
   * - ``vss``
     - supply
     - ground and substrate, also base and collector of every pnp
   * - ``iout``
     - output
     - sources the reference into a diode-connected nfet at ``vss``, as a gm-C
       block's bias input takes it
   * - ``trim0`` to ``trim3``
     - input
     - ``trim[3:0]``, ``trim3`` the most significant; a 1 (``vdd``) adds its leg

The inner nets ``pg`` (the pfet gate line), ``tail`` (the amplifier's tail line) and the
start-up's ``sense`` and ``kick`` carry labels in the layout's top cell, so that the
start-up bench reaches them on the extracted netlist and under a layout fault.

Circuit
-------

Every pfet of the mirror family is one unit, W 4 um and L 8 um: P1 and P2 are 18 units
each, the output's base leg 12 and the trim legs 1, 2, 4 and 8, the amplifier's tail
mirror P4 eight and its load PA, PB four each. Units matter here beyond layout matching.
The kit's pfet threshold carries a term in the instance's total width, so one device of
W 72 um with 18 fingers does not carry 18 times the current of a W 4 um device, and a
first draft with multi-finger legs gave trim steps of 4.2 to 6.8 % where the units give
5.55 %. The extraction keeps each unit as its own device for the same reason.

The amplifier's load runs at the core's current density, so its diode sits at the
voltage of ``pg`` and the pair's drains see the same voltage. That removes the
systematic offset that a load of another density gave (0.65 mV at -40 C, 1.5 % of the
current there), which had pulled the temperature ratio down to 1.45.

The start-up compares two currents on the node ``sense``. U1, a small pfet on the gate
line, copies the core's current onto ``sense``, and U2, a native nfet
(``nfet_05v0_nvt``, W 0.8 L 16) with its gate at ``vss``, draws its own small current
from it all the time. While the core runs, U1's copy is the larger, so ``sense`` sits
within 12 mV of ``vdd`` (the most at ff and 85 C), U3 is off and U4, whose gate is on
the amplifier's tail line, holds ``kick`` at ``vss``. Whenever the core carries no current, U1 is off and U2
pulls ``sense`` down. U3 then lifts ``kick`` and U5 pulls ``pg`` down until the pfets
conduct. As the core comes up, the tail line rises, U1 lifts ``sense`` again and U4
pulls ``kick`` down, so U5 lets go. U6, a large gate capacitor (W 10 L 10), lifts
``kick`` with ``vdd`` while the supply rises, so that every power-up and every return of
the supply kicks the core. A dip needs it: at 0.5 V the core keeps about 0.2 % of its
current, U1's copy of that still beats U2 when cold, and in a crossings run of an earlier
draft with a kick hold of W 4 L 4 the core at ss and -40 C came back only 13.8 ms after
the supply on the extraction.

The pull-down on ``sense`` is a native device because nothing else in the kit still
conducts at zero gate voltage when cold. At ss and -40 C the native device draws about
2 pA, where a thin-oxide nfet leaks about 10 fA, under the simulator's ``gmin`` and any
real junction leakage. The price is the standing current that the native device draws
through U1 while the core runs, which grows with temperature (see "Sizing" for each
corner). A wide, long device keeps more of its current when cold for its current when
hot: W 0.8 L 16 draws 2.0 pA at ss and -40 C and 2.1 nA at ff and 85 C, where W 0.42 L 8
draws 0.62 pA and 1.6 nA. Its current also sets how soon a dead core is noticed:
``sense`` must fall by about 0.7 V before U3 conducts. That is quick where the device is
warm, and takes about 2 ms at ss and -40 C, where the restart is slowest (see
"Characterisation").

ngspice's operating point lands on the running state: on the
extraction at tt, ss and ff (ngspice ``op`` of the run folders of the sign-off below)
and on the schematic at all eight corners. The benches still power the block up with
a 100 us ramp from every node at 0 and read it after 2 ms, as a part is powered up.
The transients use Gear integration, because trapezoidal integration rings on
nanoampere currents over milliseconds (alternately plus and minus 100 nA on the
supply's current).

Sizing
------

``cowgm size design/ptat_bias.toml`` sizes the block from the model cards, which hold
the pnp's saturation current, emission coefficient and mismatch, and the resistor's
sheet resistance per res corner (see "Device model and model cards"). It works in this
order:

1. The trim table is checked against the window in which both trim rows hold against
   the nominal code (finding R5): a step of 5.0 to 6.0 % of the nominal output and the
   nominal at code 6 or 7. The table of the design file (base 12, legs 1, 2, 4 and 8,
   code 6 nominal) gives 18 source units, a step of 5.56 % and a range of 0.667 to 1.500.
2. R's segment length is set so that the output is 5 nA at tt: 16 segments of 93.88 um.
3. The amplifier's load is the one size it searches. It takes the smallest count of
   units that brings the output's sigma under the iout_mismatch row's limit over its
   margin, with the supply current under its row and every device of the current path
   at least 4 VT in saturation at the limits file's three corners.
4. The start-up is checked at the same corners: U1's copy of the core's current, with
   its gate at the core's source-gate voltage and its drain at half the supply, must
   carry at least ``margins.startup_release`` (3) times U2's current, or ``sense``
   could stay low and the start-up pull the running core's gate line down. U2's current
   comes from the card's ``native`` entry and is added to the supply current.
5. It predicts the output, the supply current, Q1's emitter, the gate line, the
   saturation margins and the start-up's two currents at every corner of the design
   file, and the output's ratio of 85 C over -40 C at the three corners' processes and
   supplies.

The design file's sizing gives R as 16 segments of 93.88 um and an amplifier load of
four units, with a tail mirror of eight. The output's sigma over mean is predicted at
1.48 % against the goal of 1.54 % (the row's 2 % over a margin of 1.3), which binds:
the amplifier's offset (0.66 mV, 1.19 % of the output) and the output leg against P2
(0.76 %) make most of it. The least saturation margin is 6.1 VT, the amplifier's tail
at ss.

The start-up's standing current and U1's margin over it (design/ptat_bias/
prediction.json) show where the native device's temperature dependence lands:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - corner
     - U2, standing (nA)
     - U1's copy (nA)
     - U1 / U2
   * - tt
     - 0.180
     - 5.14
     - 28.5
   * - ss
     - 0.697
     - 5.57
     - 7.99
   * - ff
     - 0.0125
     - 4.56
     - 365
   * - ss_cold (not held)
     - 0.0020
     - 2.87
     - 1400
   * - ff_hot_1v62 (not held)
     - 2.12
     - 8.49
     - 4.01
   * - ff_hot (not held)
     - 2.13
     - 7.47
     - 3.51

The margin is least at ff and 85 C, where the native device draws the most; every
corner of the design file keeps it over 3. The standing current adds 0.18 nA to the
supply at tt and 0.70 nA at ss, and 2.1 nA at ff and 85 C, where the supply reaches
29.2 nA at 1.62 V with res and cap low.

Predictions against ngspice
---------------------------

Each kind of prediction is compared once with ngspice of the block's netlist in
``tests/test_against_ngspice_ptat.py``, powered up as the benches do. The figures below
are from that file's run on 2026-12-24, except the supply current and the start-up's
two currents: those are from its run on 2026-12-25 at
commit abeb508 (the supply current from an ngspice ``op`` of the same netlist, which
lands on the running state).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - figure
     - corner
     - cowgm size
     - ngspice
     - held within
   * - output (nA)
     - tt / ss
     - 5.000 / 5.173
     - 5.017 / 5.185
     - 2 %
   * - supply current (nA)
     - tt / ss
     - 19.62 / 20.82
     - 19.63 / 20.81
     - 3 %
   * - start-up's standing current, U2 (nA)
     - tt / ss
     - 0.1803 / 0.697
     - 0.1802 / 0.6969
     - 5 %
   * - U1's copy, drain at half the supply (nA)
     - tt / ss
     - 5.14 / 5.569
     - 5.137 / 5.563
     - 5 %
   * - Q1's emitter (V)
     - tt / ss
     - 0.5402 / 0.4054
     - 0.5406 / 0.4058
     - 10 mV
   * - gate line ``pg`` (V)
     - tt / ss
     - 1.0654 / 0.9920
     - 1.0654 / 0.9920
     - 30 mV
   * - amplifier's common node (V)
     - tt / ss
     - 0.234 / 0.189
     - 0.236 / 0.191
     - 20 %
   * - output at 85 C over -40 C
     - tt
     - 1.515
     - 1.504
     - 1.5 %
   * - output at codes 0 and 15 over nominal
     - tt
     - 0.6667 / 1.5000
     - 0.6667 / 1.4998
     - 0.5 %
   * - output's sigma over mean, 40 samples
     - tt
     - 1.48 %
     - 1.33 %
     - 25 %

The common node sets the amplifier tail's margin, and with the emitter and the gate
line it is the headroom the sizer checks. The sigma's tolerance allows for the
sampling error of 40 samples (about 11 %) and still catches a factor of 2. Signoff's
own 40 samples on the extraction read 1.57 %, 6 % above the prediction.

Temperature and the resistor
----------------------------

The output is proportional to absolute temperature only as ngspice sees the resistor.
The kit declares tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 (tnom 25 C) for the body
of ``res_xhigh_po``, -2.47e-3 per K at 2000 ohm per square. ngspice applies neither,
because the body's resistance is written as an expression of its own voltage. The deck
``tests/cases/res_xhigh_po_temperature.sp``, run by ``tests/test_kit.py``, reads one
100 um segment at tt as 737.375, 737.381 and 737.365 kohm at -40, 27 and 85 C. With the
declared coefficients the same segment would read 868 kohm at -40 C and 638 kohm at
85 C.

``cowgm size`` predicts the output's ratio of 85 C over -40 C both ways, from the cards
of each process at both temperatures (the emission coefficient moves a little with
temperature, so the ratio with R flat is not exactly the absolute temperatures' 1.536):

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - process and supply
     - R flat, as ngspice
     - declared tc1, tc2
     - ptat bench on the extraction
   * - tt, 1.8 V
     - 1.515
     - 2.061
     - 1.5035
   * - ss, 1.62 V
     - 1.512
     - 2.096
     - 1.4979
   * - ff, 1.98 V
     - 1.520
     - 2.030
     - 1.5091

The signed-off rows are judged in ngspice, where the block holds ``ptat_ratio`` (1.46 to
1.61) with at least 0.038 to spare. With the declared coefficients a pure PTAT current
would leave that row at every corner, which ``miss:ptat_bias_declared_tc_ratio`` keeps
listed. For a filter biased from this block, Gm follows I / VT, so the declared
coefficients would move fc by about +16 % at 85 C and -15 % at -40 C. Centring fc over
temperature, with a trimmed mirror ratio or a second resistor, belongs to
``gmc_lpf_ptat`` and its own limits, so ``ptat_bias`` keeps no VBE / R' branch: a CTAT
share of more than about 3.5 % already takes the ngspice ratio under 1.46.

Layout
------

``cowgm layout design/ptat_bias/sizing.json`` draws every device with the kit's Magic
generators and places and wires them in klayout.db (``cowgm/layout/bias.py`` and its
helpers for the pfet array, the pnp array, the resistor and the risers). The block is
99.59 um x 76.82 um, 7650.5 um2, in three bands:

- the 16 resistor segments, lying horizontally in one guard ring and joined in series
  in met1, along the bottom;
- the 88 unit pfets in an 11 x 8 array (87 units and one dummy, all terminals on
  ``vdd``), in two generator blocks that share their middle ring, because one ring
  around the whole array left diffusion more than 15 um from a well tap. Each group is
  spread evenly along a unit order that snakes through the rows, so every group's
  centroid sits near the middle, and each PA unit stands next to a PB unit;
- the 3 x 3 pnp array with Q1 in the centre (one kit array with shared collector rings),
  the input pair as one two-finger nfet sharing its source, and the small devices on
  shelves. A device no taller than half a shelf stands in a bay beside the shelf's
  taller members, so U1, U2 and U3 sit beside the large U6. The shelves' height is the
  least at which every small device fits, so the outline does not depend on the pnp
  count. The native nfet U2 is the only thick-oxide device, and the layout refuses to
  place its hvi within 0.7 um of a thin-oxide n-well, or its diffusion within 0.825 um
  of one (Magic's hvi.5 rules).

Every net reaches a met4 bus over the pfet array by met3 risers. The ports and the inner
nets ``pg``, ``tail``, ``sense`` and ``kick`` are labelled on met4 in the top cell, and ``vss`` is the only
net that taps the substrate. Magic extracts each unit as its own W 4 L 8 device.

Benches
-------

The benches are command benches (``benches/run BENCH --cell ptat_bias``, decks in
``benches/ptat_bias/``), each a power-up transient with one ngspice thread. The output
sources into a diode-connected ``nfet_01v8`` W 16 L 8 at ``vss``, the bias diode of
``gmc_lpf``, whose size the launcher reads from the design file's ``[load]`` table.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - bench
     - what it runs and prints
   * - op
     - supply current and output at the nominal code (``itotal_na``, ``iout_na``), also
       over the 40 mismatch samples of ``iout_mismatch``
   * - ptat
     - the output at -40, 27 and 85 C in one run and their ratio 85 over -40
   * - line
     - the output at 1.62 and 1.98 V, over the output at 1.8 V
   * - trim
     - all 16 codes, each powered up; the lowest and highest over the nominal, the
       largest step over the nominal and whether every step rises
   * - startup
     - two starts of 5 ms, the supply ramped from 0 in 100 us and the dead state; the
       longer time until the output stays within 5 % of its final value. A start that
       ends under 1 nA has not started and reads 5000 us, and a dead start whose
       ``pg`` or ``tail`` was not held at t = 0 fails the bench. Then two restarts, each
       watched for 100 ms: the dead core with ``sense`` at ``vdd`` and ``kick`` at ``vss``
       as in a running block, and a supply dip to 0.5 V (1 ms fall, 1 ms hold, 1 ms rise)
       after the block has settled, timed from the supply's return. The longer is
       ``restart_us``. A restart whose final output is more than 5 % off the powered-up
       one reads the whole window.

Each measure is checked against a hand figure on a fixture in
``tests/test_benches_bias.py``: a settling of tau ln 20, a ratio of 358.15 / 233.15,
a known supply slope, and trim tables whose largest step comes first or last.

Sign-off
--------

``signoff run signoff/ptat_bias.toml`` on 2026-12-25 at commit abeb508 ended in
``SIGNOFF PASS``: DRC, LVS, extraction, the rebuilt views and every row at tt, ss and ff
on the extraction, with the four planted faults caught. ``startup_removed`` (U5, the
start-up's pull-down on ``pg``, left out of schematic, netlist and layout) fails
``spec:startup`` with 5000 us at all three corners. ``startup_one_shot`` (a start-up
latch that acts only after a power-up from 0 V, in place of U1 to U6) fails
``spec:restart`` with 26,103 to 59,624 us. ``q2_one_unit`` (Q2 drawn with one unit) fails
``lvs`` and ``spec:ptat_ratio`` (1.310 to 2.071, every corner outside the row).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - row
     - tt
     - ss
     - ff
     - limit
   * - supply current (nA)
     - 19.63
     - 20.86
     - 17.92
     - at most 30
   * - output (nA)
     - 5.017
     - 5.183
     - 4.624
     - 3.5 to 6.5
   * - output at 85 C over -40 C
     - 1.5035
     - 1.4979
     - 1.5091
     - 1.46 to 1.61
   * - line (%)
     - 0.0043
     - 0.0017
     - 0.0079
     - at most 3
   * - start-up (us)
     - 301
     - 495
     - 347
     - at most 2000
   * - restart (us)
     - 286
     - 231
     - 768
     - at most 2000
   * - lowest code over nominal
     - 0.6667
     - 0.6667
     - 0.6667
     - at most 0.70
   * - highest code over nominal
     - 1.4998
     - 1.4999
     - 1.4998
     - at least 1.40
   * - largest step (%)
     - 5.554
     - 5.578
     - 5.555
     - at most 6
   * - monotonic
     - 1
     - 1
     - 1
     - at least 1
   * - output's sigma over mean, 40 samples at tt
     - 0.0157
     -
     -
     - at most 0.02
   * - area (um2)
     - 7650.5
     -
     -
     - at most 8000

The crossings, where the untrimmed output leaves its row, are in "Characterisation".
The datasheet ("ptat_bias datasheet") is drawn from the run at abeb508.
