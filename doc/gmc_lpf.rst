gmc_lpf
=======

``gmc_lpf`` is a second-order gm-C low-pass for sky130A: 1 kHz, Q 0.707, from a
1.62 V to 1.98 V supply, with its input biased at vdd/2. Two ``gmc_ota`` cells and
two banks of MIM capacitors form the biquad. OTA1 drives C1 on node ``n1`` from
``vin - vout``, and OTA2 drives C2 on ``vout`` from ``n1 - vout``. Both tails are
mirrored 1:1 from one diode-connected nfet that sinks ``ibias``, so the bias
current sets fc and the unit counts set Q. "Sizing gmc_lpf" gives the transfer
function and how ``cowgm size`` chose the sizes, and "gmc_ota" describes the OTA.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - description
   * - vdd
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - supply
     - ground and substrate
   * - vin
     - input
     - signal, dc at vdd/2
   * - vout
     - output
     - filtered signal, high impedance (it is the C2 node)
   * - ibias
     - input
     - bias current into the diode, from ``cowgm bias`` for the corner (5.436 nA at tt)

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - instance
     - nets
     - size
   * - X1
     - vdd vss vin vout n1 ibias
     - ``gmc_ota`` (pair nfet 16 / 8, mirror pfet 4 / 6, tail nfet 16 / 8)
   * - X2
     - vdd vss n1 vout vout ibias
     - ``gmc_ota``
   * - XM1
     - ibias ibias vss vss
     - nfet 16 / 8, the bias diode
   * - XC1_1 to XC1_20
     - n1 vss
     - ``cap_mim_m3_1`` 20 x 20 um, 20 units
   * - XC2_1 to XC2_9
     - vout vss
     - ``cap_mim_m3_1`` 20 x 20 um, 9 units

The capacitor units are repeated instances, not one instance with a multiplier,
because the kit's MIM subcircuit leaves ``mult`` out of its capacitance.

Benches
-------

Each bench is an ngspice deck in ``benches/``. signoff runs them through
``benches/run BENCH`` at every corner and mismatch sample of
``signoff/gmc_lpf.toml``:

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - bench
     - analysis
     - figures
   * - op
     - operating point at vin = vdd/2
     - ``itotal_na``, the vdd current plus the bias current
   * - ac
     - 1 Hz to 100 kHz, 50 points per decade
     - ``fc_hz`` (3 dB under the gain at 10 Hz), ``q`` (the gain where the phase
       crosses -90 degrees over the gain at 10 Hz), ``fc_error_pct`` (against
       ``cowgm bias``'s fc for the corner)
   * - thd
     - transient, 10 mV peak at 100 Hz, 70 ms at a 10 us step, then the same
       transient at up to 13 more amplitudes
     - ``thd_db`` (harmonics 2 to 10), ``hd2_db``, ``hd3_db`` of the 10 mV tone;
       ``thd_limit_mvpk``, the peak amplitude where THD reaches 1 %
   * - noise
     - output noise, 1 Hz to 10 kHz, 20 points per decade
     - ``onoise_uvrms``
   * - offset
     - operating point at vin = vdd/2
     - ``vos_mv``, vout - vin, signed

``benches/run`` asks ``cowgm bias`` for the bias current and predicted fc at the
corner that signoff names in ``SIGNOFF_PROCESS``, ``_TEMP``, ``_VDD``, ``_RES``
and ``_CAP``, and writes them to ``bias.spice`` in the run folder. It copies
signoff's header and cells there as ``header.spice`` and ``cells.spice``, which
the decks include, and runs ngspice with one thread. Only the figures on the
deck's ``* figures:`` line are printed, each exactly once. An ngspice error, a
failed measure, a missing vector or file, or a corner with no model card stops the
bench with a message and a non-zero exit, and no figure is printed. The bias
reference hangs from a supply of its own, so the op bench measures both currents.

The thd deck uses ngspice's ``fourier`` with a 20 Hz fundamental. Its last period
is then 20 ms to 70 ms, which is the five periods of the tone after two periods of
settling, and the tone's harmonics are its multiples of 5.

The largest tone the block takes is found by bisection in the same deck. The tone's
amplitude is a parameter that ``alterparam`` changes between runs. The 10 mV test
tone is the bottom of the bracket and vdd/2 its top, where the input already spans
the whole supply. The bench fails when THD reaches 1 % at the bottom or stays under
it at the top, so a figure outside the bracket is never printed. Twelve halvings of
the bracket in log amplitude follow, which leave even the widest one (10 mV to 990 mV
at 1.98 V) 0.11 % wide, and ``thd_limit_mvpk`` is its middle. The search adds
about 6 s to the bench at each corner. Row ``thd_limit`` of
``signoff/gmc_lpf.toml`` (our own, at least 10 mV) holds it to the thd row's own
tone.

The ac and noise benches also write their curves for the datasheet into their run
folders with ``wrdata``. Each deck removes the old file first and fails when no new
one appears, because ``wrdata`` only complains on stderr when it cannot write.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - file
     - bench
     - columns
   * - ``ac_gain.txt``
     - ac
     - frequency (Hz), ``gain_db``, ``phase_deg``, 1 Hz to 100 kHz
   * - ``noise_density.txt``
     - noise
     - frequency (Hz), ``onoise_spectrum`` (V/sqrt(Hz)), 1 Hz to 10 kHz

To run one bench while designing::

    signoff sim signoff/gmc_lpf.toml ac --corner ss --schematic
    signoff sim signoff/gmc_lpf.toml offset --corner tt --schematic --samples 40

and ``make benches`` runs signoff's spec check alone, every bench at every corner.
Each run folder that signoff leaves under ``build/signoff/`` holds the deck,
``bias.spice``, the header and the cells, so ``ngspice ac.sp`` there repeats the run.

The same launcher runs a bench on a sizing of your own, at any corner that has a
model card. After ``cowgm size --fc 2000 --q 1 --out build/f2k`` the ac bench at ss
is run with::

    benches/run ac --sizing build/f2k/sizing.json --corner ss

The launcher writes the sizing's netlist (as ``cowgm netlist`` writes it) to
``cells.spice``, the corner's models and ``.param vdd`` to ``header.spice``, and the
bias that ``cowgm bias`` gives for that sizing to ``bias.spice``. It then runs the
deck and prints its figures as it does for signoff. The run folder is
``build/f2k/benches/ac_ss_85C_1v62_res-high_cap-high/``, and nothing is written
outside it. A sizing that lies in the project outside ``build/``, such as the
committed one, has its runs in ``build/benches/``.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - option
     - meaning
   * - ``--sizing FILE``
     - the sizing to simulate; with it the SIGNOFF_ variables are ignored
   * - ``--corner LABEL``
     - a corner of the design file's limits file (tt, ss, ff) or of its own
       [[corner]] tables (the five crossings, such as ff_hot)
   * - ``--process P --temp T --vdd V``
     - any other corner, with ``--res`` and ``--cap`` (typ by default)
   * - ``--out FOLDER``
     - the folder that holds the run folders

Relative paths are taken from the folder the command is given in. A missing or
garbled sizing file, an unknown corner label or bench, a corner with no card and an
``--out`` that is a file are each refused with one line and exit 1, before anything
is written. The netlist is the schematic, so ``fc_error_pct`` reads about 5 % there
against the fc predicted for the extracted layout, and ``bias.txt`` holds the
schematic prediction as ``fc_pred_schematic``. Note that the decks keep the 1 kHz
block's test points (the gain at 10 Hz, a 100 Hz tone, noise up to 10 kHz) at every
cutoff. The schematics of a sizing are netlisted with a third argument that names
their folder::

    cowgm schematic build/f2k/sizing.json --out build/f2k/xschem
    xschem/netlist.sh gmc_lpf build/f2k/schematic build/f2k/xschem

Every bench runs on one block, named by its sizing, and takes its test points from
that sizing's design file and limits file. ``benches/run`` writes them beside
``bias.spice`` in ``points.spice`` as ``.param`` lines. The ac sweep runs from
fc/1000 to 100 fc at 50 points per decade, and fc and Q are read against the gain
at fc/100. The THD tone is fc/10 at 10 mV peak, with two periods to settle and five
analysed at 1000 steps a period. Noise is integrated from 1 Hz to 10 fc. For the
1 kHz block this gives 1 Hz to 100 kHz, a 100 Hz tone and a 1 Hz to 10 kHz band,
the same figures as before to the last digit. The launcher also writes
``dut.spice``, a subcircuit ``dut`` with the ports ``vdd vss vin vout ibias`` that
places the block, so the decks never name a cell. signoff runs a block's committed
sizing with ``--cell`` (``benches/run ac --cell gmc_lpf_100hz`` runs
``design/gmc_lpf_100hz/sizing.json``), and without it the cell is ``gmc_lpf``. A
cell with no committed sizing is refused, and so is a THD tone outside the ac sweep.

On 2026-12-24 a sizing at 2 kHz and Q 1 (``cowgm size --fc 2000 --q 1``) gave, with
the ac, noise and thd benches on its schematic:

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 14 16 14

   * - corner
     - fc (Hz)
     - q
     - fc_error_pct
     - noise (uVrms)
     - thd (dB)
   * - tt
     - 2114.5
     - 0.9966
     - 5.73
     - 49.08
     - -85.73
   * - ss
     - 2100.8
     - 0.9911
     - 5.01
     - 51.75
     - -86.16
   * - ff
     - 2132.1
     - 1.0035
     - 6.61
     - 45.09
     - -84.96

The tool's schematic fc for that sizing is 2092.0 Hz at tt, 1.1 % under the bench,
against 0.2 to 0.4 % for the 1 kHz block.

The measurements are checked in ``tests/test_benches.py`` on fixtures of ideal
elements in ``tests/cases/bench_*.spice``, each launched as signoff launches the
benches. The table gives the figures of the run of 2026-12-24:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - fixture
     - bench
     - hand value
     - error
   * - two RC sections of 100 kohm and 1 nF with a buffer between, fc
     - 1022.19 Hz
     - 1024.31 Hz
     - -0.21 %
   * - the same, q
     - 0.49998
     - 0.5
     - 0.00 %
   * - gm-C biquad at Q 0.707, fc / q
     - 998.63 Hz / 0.70700
     - 999.85 Hz / 0.707
     - -0.12 % / 0.00 %
   * - gm-C biquad at Q 2, fc / q
     - 1038.91 Hz / 1.9931
     - 1039.16 Hz / 2
     - -0.02 % / -0.34 %
   * - RC of 1 pF at 100 Hz, noise
     - 63.945 uVrms
     - 64.374 uVrms (sqrt(kT/C))
     - -0.67 %
   * - polynomial with HD2 -50 dB and HD3 -60 dB (thd, HD2, HD3)
     - -49.612, -50.026, -60.025 dB
     - -49.612, -50.026, -60.026 dB
     - under 0.002 dB
   * - polynomial with HD2 -60 dB and HD3 -50 dB
     - -49.667, -60.082, -50.081 dB
     - -49.668, -60.082, -50.082 dB
     - under 0.002 dB
   * - follower of gain 1e6 with +3 mV and -3 mV in its input
     - 2.999097, -3.000897 mV
     - 2.999097, -3.000897 mV
     - 0
   * - 360 Mohm from vdd plus the bias current
     - 10.187 nA
     - 10.187 nA
     - 0

fc reads 0.1 to 0.2 % low on these fixtures because the bench takes 3 dB rather
than 3.01 dB and interpolates between the 50 points per decade. A biquad on
either side of the predicted fc gives the same ``fc_error_pct`` as the hand
formula. A single RC, whose phase never reaches -90 degrees, fails the ac bench,
as do a missing or garbled netlist, a fake ngspice that prints a garbled,
repeated or missing figure, and a corner with no card.

Figures on the schematic
------------------------

The table holds the figures of ``signoff sim signoff/gmc_lpf.toml BENCH --corner C
--schematic`` for every bench at tt, ss and ff on 2026-12-24, on the sizing of
"Sizing gmc_lpf" (mirror W 4 L 6, bias solved on the extracted unit). The margin is
the distance from the worst corner to the limit.

.. list-table::
   :header-rows: 1
   :widths: 26 16 12 12 12 22

   * - row
     - limit
     - tt
     - ss
     - ff
     - margin
   * - supply_current (nA)
     - at most 100
     - 16.46
     - 22.10
     - 11.38
     - 77.9 nA
   * - fc (Hz)
     - 850 to 1150
     - 1050.4
     - 1044.2
     - 1058.1
     - 91.9 Hz
   * - q (stretch)
     - 0.64 to 0.78
     - 0.6985
     - 0.6939
     - 0.7050
     - 0.054
   * - fc_prediction (%)
     - at most 10
     - 5.04
     - 4.42
     - 5.79
     - 4.21 points
   * - thd (dB)
     - at most -40
     - -78.92
     - -79.43
     - -78.03
     - 38.0 dB
   * - HD2, HD3 (dB)
     -
     - -78.92, -108.78
     - -79.43, -112.14
     - -78.04, -104.38
     -
   * - noise (uVrms)
     - at most 150
     - 51.45
     - 54.64
     - 46.98
     - 95.4 uVrms
   * - offset (mV, stretch), mean +- 3 sigma of 40 samples at tt
     - -5 to 5
     - -3.63 to 4.05
     -
     -
     - 0.95 mV

Every row holds on the schematic. ``fc_prediction`` reads 4 to 6 % there, and the
stretch row ``fc_prediction_goal`` (2 %) is missed, because the benches are given
the fc predicted for the extracted layout: the schematic has none of the 38.7 fF
that extraction adds to each MIM unit, so its fc sits above the target by about
that share of the unit. The schematic is held to the tool's schematic prediction
instead ("The benches against the prediction" below).

Two rows of our own tighten the specification on mismatch: every one of 40 samples
at tt must keep fc inside 850 to 1150 Hz (``fc_mismatch``) and Q inside 0.64 to
0.78 (``q_mismatch``). On the schematic the samples give fc from 1011.2 to
1102.1 Hz and Q from 0.685 to 0.715.

The benches against the prediction
----------------------------------

``cowgm size`` predicts each of these figures ("Sizing gmc_lpf"). The schematic
runs above against ``design/gmc_lpf/prediction.json``, as bench / tool, with fc and
Q against the tool's schematic figures:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - tt
     - ss
     - ff
   * - supply current (nA)
     - 16.46 / 16.45
     - 22.10 / 22.09
     - 11.38 / 11.37
   * - fc (Hz)
     - 1050.4 / 1047
     - 1044.2 / 1042
     - 1058.1 / 1054
   * - Q
     - 0.6985 / 0.7046
     - 0.6939 / 0.6995
     - 0.7050 / 0.7116
   * - noise (uVrms)
     - 51.45 / 49.16
     - 54.64 / 53.44
     - 46.98 / 43.58
   * - HD2 (dB)
     - -78.92 / -79.58
     - -79.43 / -80.06
     - -78.04 / -78.65
   * - HD3 (dB)
     - -108.78 / -106.4
     - -112.14 / -109.7
     - -104.38 / -102.0
   * - vout - vin, no mismatch (mV)
     - 0.291 / 0.276
     - 0.307 / 0.290
     - 0.142 / 0.134

fc reads 0.2 to 0.4 % over the schematic prediction and Q 0.8 to 0.9 % under it, as
in the comparisons of "Sizing gmc_lpf". The tool's noise sits 2 to 7 % under the
schematic's, about 2 % of it because the tool takes the extracted unit.

Mismatch
--------

signoff runs the mismatch samples at tt, and the offset's again at ``ff_hot``
(ff 85 C 1.98 V, our own stretch row ``offset_ff_hot``). The same benches were run
at ss, ff and ff 85 C 1.98 V outside CI with ``signoff sim ... --schematic`` (40
samples) on 2026-12-24. Mean and sigma are taken from the 3 sigma limits that
signoff printed.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - figure, 40 samples
     - tt
     - ss
     - ff
     - ff 85 C 1.98 V
   * - fc (Hz), least to greatest
     - 1011.2 to 1102.1
     - 1010.8 to 1089.8
     - 1008.4 to 1123.5
     - 1018.3 to 1098.6
   * - fc sigma (Hz)
     - 21.3
     - 19.1
     - 26.6
     - 19.3
   * - 3 sigma of fc (%), bench / tool
     - 6.08 / 5.62
     - 5.49 / 5.17
     - 7.54 / 6.68
     - 5.50 / 5.22
   * - Q, least to greatest
     - 0.685 to 0.715
     - 0.681 to 0.709
     - 0.689 to 0.725
     - 0.683 to 0.711
   * - offset mean, sigma (mV)
     - 0.21, 1.28
     - 0.22, 1.44
     - 0.07, 1.17
     - 1.14, 1.43
   * - offset mean +- 3 sigma (mV)
     - -3.63 to 4.05
     - -4.10 to 4.53
     - -3.43 to 3.57
     - -3.16 to 5.45

The offset row is a stretch row at the specification's three corners, and it
holds there. At ff 85 C 1.98 V, where the systematic offset peaks (1.23 mV with no
mismatch on the extraction), mean plus 3 sigma reaches 5.45 mV on the schematic
and 5.45 mV on the extraction
(``signoff sim signoff/gmc_lpf.toml offset --corner ff_hot --samples 40``,
mean 1.21 mV, sigma 1.41 mV, and the same figure from row ``offset_ff_hot`` in
every CI run). ``cowgm size`` predicted 5.10 mV there and could not
meet its own 3.85 mV goal inside the area. This stays open as
``miss:offset_ff_hot``. The mirror's mismatch dominates, and a larger mirror would
lower its pole below 50 fc at the cold corner.

A draw of 300 samples on the extraction (``signoff sim signoff/gmc_lpf.toml ac
--corner tt --samples 300`` and the same for the offset, 2026-12-24) gives at tt fc
from 947.4 to 1065.2 Hz with 3 sigma / mean of 6.17 % (95 % interval 5.71 to
6.71 %), Q from 0.682 to 0.723 and an offset of -3.29 to 3.77 mV (mean +- 3 sigma),
so no sample leaves the fc, Q or offset limits. At ff 85 C 1.98 V the same draw
gives mean + 3 sigma of 5.17 mV, and samples 185 and 202 read +5.44 and +5.34 mV,
the only two of 300 outside 5 mV.

3 sigma of fc is 5.5 to 7.5 % against the 15 % that the fc row allows. The tool's
figure counts the tails, the bias diode and both mirrors. A mirror whose ratio is
off by e makes the pair settle unbalanced, which moves the OTA's Gm by e / 2, and
near Q 0.707 the -3 dB point follows the first OTA's Gm whole ("Sizing gmc_lpf").
The tool is 6 to 11 % under the bench at every corner, inside the sampling error of
a 40-sample sigma (about 11 %). Before the mirror was counted the tool gave 2.8 %
at tt, low by a factor of 2.2.

Layout
------

``cowgm layout design/gmc_lpf/sizing.json`` writes ``build/gds/gmc_lpf.gds`` after
``gmc_ota.gds``, from the same sizing, with no other input. The block is
137.16 x 137.19 um (18,816 um2). From the bottom up it holds:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - part
     - contents
   * - lower channel
     - met3 buses for ``vin`` and ``ibias``
   * - row
     - X1 and X2 (two instances of the ``gmc_ota`` cell that is signed off alone)
       and the bias diode (cell ``gmc_lpf_bias``, nfet 16 / 8 in a p-tap ring,
       drawn by the same row writer as the OTA), at least 1.38 um apart with their
       vss rails in line
   * - upper channel
     - met3 buses for ``vdd``, ``n1`` and ``vout``
   * - array
     - a met3 sheet, which is vss, under 6 columns of 5 MIM units (20 x 20 um at a
       pitch of 23.06 x 22.00 um)

The columns are C1 C2 C1 C1 C2 C1 from the left, so both banks have their centroid
on the array's middle and a gradient across the array moves both alike. C1 fills
four columns with 20 units. C2 has 5 units in its left column and 4 in its right,
and the slot left over holds a dummy whose top plate is tied to its own met3 plate.
Every unit's met3 plate lies on the sheet. The top plates of a column are joined in
met4 from unit to unit, and each column's lowest unit drops a met4 strap onto the
n1 or vout bus.

Each port of a child leaves its met1 through a stack of via1, via2 and via3 and
runs vertically in met4 to its bus. Met3 runs only horizontally and met4 only
vertically, so wires cross without touching. The writer places each stack on the
port's met1 where it clears the child's met1, met2 and via1 and every other met4
wire, and draws the met1 out along the port where the label's own spot is crowded.
The rails of the nfet rings rise in met4 to the sheet, so vss is the only net that
taps the substrate. The port labels sit on met3 in the top cell. Before it writes
the GDS the writer checks the spacing of every metal and via from met1 to met4 and
the block's area against the specification's 20,000 um2. A refused build leaves
the earlier GDS in place.

The array's shape comes from ``cowgm size``. It is the shape with the smallest
block in which each column holds one bank, so a bank of n units takes
ceil(n / rows) columns. The columns of the smaller bank are spread evenly among
the others.

Sign-off of the layout
----------------------

``signoff run signoff/gmc_lpf.toml`` on 2026-12-24, on the re-sized block (mirror
W 4 L 6, bias solved on the extracted unit), ended in SIGNOFF PASS with all three
faults caught. DRC (KLayout's deck and Magic's full rules) found no violation in
either cell. LVS matched both cells. ``gmc_ota`` takes 1047.6 um2 and ``gmc_lpf``
18,816 um2. The extraction holds 1315 fF of wiring capacitance, and every row of
the specification passed on it at tt, ss and ff, the stretch rows included. The
same configuration now runs the five crossings as well; "Characterisation" records
the eight corners with their headroom, and the datasheet ("gmc_lpf datasheet")
every row at every corner.

.. list-table:: Capacitance that the extraction adds to each signal node
   :header-rows: 1
   :widths: 20 20 20 40

   * - node
     - total
     - to vss
     - from the MIM units alone
   * - n1
     - 815.5 fF
     - 795.8 fF
     - 774 fF (20 units of 38.7 fF)
   * - vout
     - 391.0 fF
     - 374.7 fF
     - 348 fF (9 units of 38.7 fF)

``cowgm unitcap`` measures 38.7 fF a unit on a 3 x 3 fixture ("Sizing gmc_lpf",
section "Extracted unit capacitance"), and the sizer now counts it. The straps,
bridges, buses and risers add the other 42 fF on n1 and 43 fF on vout, against
the 10 fF a node that the sizer allows for wiring, which moves fc by about 0.4 %.

The figures of the same run on the extraction, next to the schematic runs above
and the tool, as layout / schematic / tool. The tool's fc is the one it hands the
benches, for the extracted layout:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - figure
     - tt
     - ss
     - ff
   * - supply current (nA)
     - 16.46 / 16.46 / 16.45
     - 22.16 / 22.10 / 22.09
     - 11.38 / 11.38 / 11.37
   * - fc (Hz)
     - 1002.5 / 1050.4 / 1000.0
     - 1003.3 / 1044.2 / 1000.0
     - 1003.9 / 1058.1 / 1000.0
   * - fc_prediction (%)
     - 0.25 / 5.04
     - 0.33 / 4.42
     - 0.38 / 5.79
   * - Q
     - 0.7006 / 0.6985 / 0.7029
     - 0.6957 / 0.6939 / 0.6982
     - 0.7073 / 0.7050 / 0.7095
   * - thd (dB)
     - -78.49 / -78.92 / -79.57
     - -79.07 / -79.43 / -80.06
     - -77.56 / -78.03 / -78.65
   * - HD3 (dB)
     - -107.49 / -108.78 / -106.4
     - -111.08 / -112.14 / -109.7
     - -102.92 / -104.38 / -102.0
   * - noise (uVrms)
     - 50.42 / 51.45 / 49.16
     - 53.66 / 54.64 / 53.44
     - 45.91 / 46.98 / 43.58
   * - 1 % THD amplitude (mV peak)
     - 361.8 / 384.8 / 431.6
     - 440.1 / 470.9 /
     - 283.6 / 303.6 /

The 1 % THD amplitude is the thd bench's bisection (``thd_limit_mvpk``), on the
extraction from the signoff run with eight corners and on the schematic from
``signoff sim signoff/gmc_lpf.toml thd --schematic`` of 2026-12-24. The tool gives
no such figure; the 431.6 mV at tt is its HD2 and HD3 at the 10 mV tone grown as A
and A squared to 1 %, the hand figure of ``tests/test_against_ngspice.py``, which
sits 12 % over the schematic because near 1 % the bench also sees higher orders.

On 40 mismatch samples at tt the extraction gives fc from 948.4 to 1045.4 Hz
(sigma 21.0 Hz, 3 sigma 6.27 % against the tool's 5.62 %) and Q from 0.683 to
0.716. The offset's mean +- 3 sigma is -3.48 to 4.00 mV. The samples use the same
seeds as on the schematic, but ngspice draws the mismatch in netlist order and the
extracted netlist lists its devices in another order, so each device gets other
draws.

What the re-sizing moved
------------------------

The sizer now holds the supply current, solves the bias on the extracted unit and
counts the mirrors in the fc spread. On ``gmc_lpf`` the supply current binds
nowhere (22.1 nA against 83.3 nA), so the search still ends on the area at 20 + 9
units with the pair, tails and diode as before. The bias rises by 4.3 to 5.4 % to
charge the extra 38.7 fF a unit, which moves the mirror pole up, and the mirror
with the least offset under the 50 fc pole becomes W 4 L 6 (W 3 L 7 before). Both
runs are ``signoff run signoff/gmc_lpf.toml`` of 2026-12-24, before and after the
change.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure, extraction
     - tt
     - ss
     - ff
   * - bias current (nA), before / after
     - 5.187 / 5.436
     - 7.003 / 7.303
     - 3.570 / 3.764
   * - supply current (nA), before / after
     - 15.71 / 16.46
     - 21.25 / 22.16
     - 10.80 / 11.38
   * - fc (Hz), before / after
     - 957.3 / 1002.5
     - 962.8 / 1003.3
     - 953.0 / 1003.9
   * - fc_prediction (%), before / after
     - 4.27 / 0.25
     - 3.71 / 0.33
     - 4.70 / 0.38
   * - noise (uVrms), before / after
     - 50.51 / 50.42
     - 53.65 / 53.66
     - 46.10 / 45.91

The stretch row ``fc_prediction_goal`` (2 %) is met at every corner. What is left
of the error comes from the wiring beyond the 10 fF allowance and the tool's fc,
which reads 0.2 to 0.4 % under a schematic simulation.

Three sizes
-----------

The same tool, design file and layout writer build two more blocks, each signed off
on its own configuration and limits file. Their design files
(``design/gmc_lpf_100hz.toml`` and ``design/gmc_lpf_10khz.toml``) differ from
``design/gmc_lpf.toml`` only in the cutoff, the limits file and the cell names
(``gmc_lpf_100hz`` with ``gmc_ota_100hz``, ``gmc_lpf_10khz`` with ``gmc_ota_10khz``).
The unit capacitance that extraction adds was measured again on each
(``cowgm unitcap``, 38.70 fF a unit, the same array). Both signoff configurations
carry the eight corners, the 40-sample fc, Q and offset rows, our own
``thd_limit`` and ``offset_ff_hot`` rows, and ``mim_halved`` planted on the block
(LVS and ``spec:fc``). ``inverse_kappa`` is the tool's and runs once, in
``signoff/gmc_lpf.toml``.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - gmc_lpf_100hz
     - gmc_lpf
     - gmc_lpf_10khz
   * - units C1 + C2
     - 19 + 9
     - 20 + 9
     - 7 + 3
   * - pair, mirror (W / L in um)
     - 16 / 8, 4 / 7
     - 16 / 8, 4 / 6
     - 7 / 7, 1.5 / 4
   * - what binds
     - area
     - area
     - supply current (83.15 of 83.33 nA at ss)
   * - bias current at tt (nA)
     - 0.489
     - 5.44
     - 20.65
   * - layout area (um2)
     - 18,830
     - 18,816
     - 9,771
   * - supply current, worst corner (nA)
     - 2.06 (ss), limit 5
     - 22.16 (ss), limit 100
     - 83.17 (ss), limit 100
   * - fc at tt (Hz)
     - 100.31
     - 1002.5
     - 10021
   * - fc_prediction, worst corner (%)
     - 2.77 (ss_hot_rc_low)
     - 0.59 (ff_hot)
     - 0.53 (ff_hot)
   * - noise, worst corner (uVrms)
     - 62.95
     - 59.97
     - 103.11
   * - offset at tt, mean + 3 sigma (mV)
     - 4.67
     - 4.00
     - 7.41
   * - offset at ff_hot, mean + 3 sigma (mV)
     - 6.10
     - 5.45
     - 8.84

The figures are those of ``signoff run`` on each configuration of 2026-12-24 at
commit d08be8c, all three SIGNOFF PASS with every fault caught. Each block's
datasheet ("gmc_lpf_100hz datasheet", "gmc_lpf_10khz datasheet") gives every row at
every corner.

At 100 Hz the bias is under 1 nA, so the capacitors set the area as at 1 kHz and the
noise sits as far under its budget. The stretch goal ``fc_prediction_goal`` misses
at the four 85 C corners (2.20 to 2.77 %, the extracted fc above the prediction),
while the cold and 27 C corners read 0.11 to 0.34 %. At ss the supply current reads
2.9 % over the prediction where tt agrees, so we suspect a current the cards do not
model, such as junction leakage, beside a bias of 0.65 nA. This is open as
``miss:gmc_lpf_100hz_fc_prediction_goal``; no sizer change has been tried yet.

At 10 kHz the supply current binds. The tails run at about 21 nA, and the 50 fc
mirror pole then caps the mirror at W 1.5 L 4, so the offset goal cannot be met:
7.41 mV at tt and 8.84 mV at ff_hot against 5 mV, both stretch rows
(``miss:gmc_lpf_10khz_offset``, ``miss:gmc_lpf_10khz_offset_ff_hot``). Fewer units
would lower the current for the same fc, but the sizer predicts 104.1 uVrms of noise
at 7 + 3 against its 115.4 uVrms budget, which leaves little room. The predicted supply current is held to the op bench on this
block's schematic at tt and ss in ``tests/test_against_ngspice.py`` (61.96 and
83.15 nA, within 0.01 %).

To size and build one more block, copy a design file, change its cutoff, cell names
and limits file, add the cell to ``BLOCKS`` in the Makefile and in
``tests/conftest.py``, and copy a signoff configuration with its cell names, its
bench commands' ``--cell`` and its fc rows. ``make all`` then builds its views,
``signoff run signoff/CELL.toml`` signs it off, and ``cowgm datasheet CELL`` writes
its datasheet.
